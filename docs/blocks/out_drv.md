# out_drv: output clock driver

`cells/out_drv.sp`. Ports (docs/blocks.md): `ckd_p ckd_n vbn ten clk_p clk_n VCC VDD VSS`.

## Function

Three stages between dco_buf's ckd and the pins; clk_p follows ckd_p.

| stage | devices and bias | sizing reason |
|---|---|---|
| input followers | Nx=1, one unit (0.5 mA) each | keep the pair's input capacitance off ckd; hold the pair's base-collector junctions one Vbe in reverse |
| CML pair | Nx=1, one unit (0.5 mA) | loads of 800 Ω (one rppd each, +170 ppm/K) give 0.4 V a side; 800 Ω against about 20 fF (estimate) is about 16 ps |
| output followers | Nx=2, two units (1 mA) each, into 150 fF a side | the tail pulls the falling edge at 6.7 V/ns (1 mA / 150 fF): a 0.4 V edge takes 60 ps of the 156 ps half period at 3.2 GHz |

- Every tail is the unit of docs/blocks.md (k units: Nx=k, rppd w=k·1u). The seven units share one switch
  on `ten`, 28 µm wide (4 µm per unit).
- 19 kit devices (`python3 benches/lib/devices.py cells/out_drv.sp`), out_drv's 19 of the loop deck's 600.
- `ten` gates all of them. In standby, clk_p and clk_n float up toward VCC. No sg13_lv device hangs on them.
- Power: 7 units, 3.58 mA from VCC, 8.95 mW at typ (review R14's budget: 10 mW). The VDD pin is unused.

### Why 1 mA in the output followers (review R14)

The first version ran 12 units (15.4 mW): 2 mA a follower and a 1 mA pair. The followers only have to slew
150 fF at 3.2 GHz. At 1 mA the falling edge (the tail alone discharging the load) is 6.9 V/ns and the rising
edge (the follower's emitter) 14 V/ns at typ, with a 3.1 mA peak emitter current (read from the run's clk_p
waveform, typ, commit 42bbc20; a scratch copy of the bench's run deck). The pair drives only the followers'
bases, so one unit with 800 Ω loads keeps the 0.4 V swing.

A trial with one unit (0.5 mA) a follower (5 units, not kept) gave swing_mv 411.3 / 440.3 mV and
drv_power_mw 6.38 / 6.09 mW at typ / slow, duty 49.97 / 49.87%. Its falling edge is then slew-limited
(0.4 V at 3.3 V/ns is 120 ps of the 156 ps half period), and the bias cell gives 0.82 of the unit at slow
(review R18, 411 µA), so the edge would fill the half period. The 2-unit follower keeps that margin for
10 mW; the input followers keep ckd's load and the pair's junctions as they were.

## Figures (drv bench: dco_buf from the ring fixture at 3.2 GHz, 150 fF per side)

Command: `signoff sim signoff/sustep.toml drv --corner C --samples 0`, commit 42bbc20, vbn from the ideal
fixture (benches/lib/bias_ideal.sp).

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| swing_mv (smaller side, single-ended pp) | 433.5 | 485.9 | 387.1 | out_swing ≥ 250 |
| duty_pct (CLK_P − CLK_N) | 49.97 | 49.89 | 49.99 | out_duty 47 to 53 |
| drv_power_mw (VCC and VDD, 10 cycles at 3.2 GHz) | 8.948 | 8.555 | 9.377 | R14 budget 10 (typ) |
| drv_vcc_ma | 3.579 | 3.602 | 3.572 | |
| drv_vdd_ua | 0 | 0 | 0 | (pin unused) |
| drv_vbn_ua (tails' base current, the bias block's) | 4.936 | 15.32 | 1.329 | |
| drv_standby_mw (op, ten = 0, both supplies) | 5.3e-6 | 4.3e-5 | 1.1e-6 | |
| drv_standby_run_mw (last 5 ns of the transient's standby) | 0.0016 | 0.0021 | 0.0012 | |
| clk_delay_ps (p0−p3 crossing to CLK crossing) | 47.1 | 56.7 | 39.6 | |
| drv_lv_max_v (its tail switch) | 1.20 | 1.14 | 1.26 | ≤ 1.32 |

The 12-unit version gave swing_mv 443.2 / 498.9 / 395.5, duty_pct 49.98 / 49.92 / 49.99 and drv_power_mw
15.38 / 14.74 / 16.11 (same command; typ run again here at commit 622d1ff with the same figures, slow and fast
from this page's previous revision).

drv_standby_run_mw is larger than the op's figure: 12.5 ns after ten falls, the outputs are still drifting
up toward VCC through the off followers (µW, not a standing current).

### Why the swing moves with corner

vbn comes from the ideal fixture (benches/lib/bias_ideal.sp), so every tail is exactly 0.5 mA and the swing
follows the load resistors' spread. In the product, vbn comes from a V-to-I on a copy of these loads, which
cancels most of that spread. Not run here: the drv bench on the bias cell.

### Duty under mismatch

By hand, typ, the kit's `*_mismatch` libraries, seeds 1 to 30 (`PDK=ihp-sg13g2 python3 benches/drv.py --mc 30`, with
the kit's `.spiceinit` in the run folder, which the bench now copies there itself; cell of commit 42bbc20):
- mean 50.09%, σ 0.575%, seeds' range 49.09 to 51.05% (the 12-unit version: σ 0.53%), so 3σ is about ±1.7% against the ±2% target of
  architecture.md and the ±3% of row out_duty. The pair at one unit (Nx=1) has the larger offset.
- An earlier revision (rsil + rhigh loads, one switch per tail) had σ 0.71%. There, per stage over seeds 1
  to 12, the duty's σ at each node was e0−e3 0.44%, ckd 0.59%, the out_drv pair's input 0.55%, its output
  0.62% and CLK 0.64%. Most of the spread is the offset of dco_buf's followers and ckd pair, before
  out_drv. Doubling ckd's current moved σ only from 0.71% to 0.67%.
- A duty-cycle correction loop would remove the rest (open item): the output's low-passed differential
  mean, integrated and fed back as an input offset.

The row out_duty is judged at the nominal corners, where the duty is within 0.11% of 50%.

## Known issues

- CLK_P/CLK_N and the phases are plotted by `python3 benches/drv/plot.py RUN_DIR docs/blocks` from a drv run;
  `docs/blocks/dco_buf_waves.png` is that plot from the drv run at typ named in its caption.
- Figures are on the schematic with 5 fF wire estimates and the ideal vbn fixture; not drawn, not run on the
  bias cell.
