# out_drv: output clock driver

`cells/out_drv.sp`. Ports (docs/blocks.md): `ckd_p ckd_n vbn ten clk_p clk_n VCC VDD VSS`.

## Function

Three stages between dco_buf's ckd and the pins; clk_p follows ckd_p.

| stage | devices and bias | sizing reason |
|---|---|---|
| input followers | Nx=1, one unit (0.5 mA) each | keep the pair's input capacitance off ckd; hold the pair's base-collector junctions one Vbe in reverse |
| CML pair | Nx=2, two units (1 mA) | loads of 400 Ω (one rppd each, +170 ppm/K) give 0.4 V a side |
| output followers | Nx=2, four units (2 mA) each, into 150 fF a side | slew at 13 V/ns; a 0.35 V edge takes under 30 ps |

- Every tail is the unit of docs/blocks.md (k units: Nx=k, rppd w=k·1u). The twelve units share one switch
  on `ten`, 48 µm wide (4 µm per unit).
- 19 devices against out_drv's 25 in docs/blocks.md's simulation budget.
- `ten` gates all of them. In standby, clk_p and clk_n float up toward VCC. No sg13_lv device hangs on them.
- Power: 12 units, 6 mA from VCC, 15.4 mW at typ.

## Figures (drv bench: dco_buf from the ring fixture at 3.2 GHz, 150 fF per side)

Command: `signoff sim signoff/sustep.toml drv --corner C`.

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| swing_mv (smaller side, single-ended pp) | 443.2 | 498.9 | 395.5 | out_swing ≥ 250 |
| duty_pct (CLK_P − CLK_N) | 49.98 | 49.92 | 49.99 | out_duty 47 to 53 |
| drv_power_mw | 15.38 | 14.74 | 16.11 | plan: about 15 |
| clk_delay_ps (p0−p3 crossing to CLK crossing) | 40.9 | 49.3 | 34.3 | |
| drv_lv_max_v (its tail switch) | 1.20 | 1.14 | 1.26 | ≤ 1.32 |
| drv_standby_mw | 1e-5 | 9e-5 | 2e-6 | |

### Why the swing moves with corner

vbn comes from the ideal fixture (benches/lib/bias_ideal.sp), so every tail is exactly 0.5 mA and the swing
follows the load resistors' spread. In the product, vbn comes from a V-to-I on a copy of these loads, which
cancels most of that spread.

### Duty under mismatch

By hand, typ, the kit's `*_mismatch` libraries, seeds 1 to 30 (`python3 benches/drv.py --mc 30`):
- mean 50.09%, σ 0.53%, so 3σ is about ±1.6% against the ±2% target.
- An earlier revision (rsil + rhigh loads, one switch per tail) had σ 0.71%. There, per stage over seeds 1
  to 12, the duty's σ at each node was e0−e3 0.44%, ckd 0.59%, the out_drv pair's input 0.55%, its output
  0.62% and CLK 0.64%. Most of the spread is the offset of dco_buf's followers and ckd pair, before
  out_drv. Doubling ckd's current moved σ only from 0.71% to 0.67%.
- A duty-cycle correction loop would remove the rest (open item): the output's low-passed differential
  mean, integrated and fed back as an input offset.

The row out_duty is judged at the nominal corners, where the duty is within 0.08% of 50%.
