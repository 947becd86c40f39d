# retimer: FREF retimed on q0, the logic's clock CKR

Cell `cells/retimer.sp`, 60 kit devices (`python3 benches/lib/devices.py cells/retimer.sp`), ports
`fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS` (docs/blocks.md).
Bench: `signoff sim signoff/sustep.toml retimer --corner CORNER` (benches/retimer.py).

## Signals

| pin | direction | domain | meaning |
|---|---|---|---|
| fref_buf | in | VDD (CMOS) | FREF from the TDC's buffer |
| q0c_p, q0c_n | in | VCC (CML) | q0 = DCO/2 from the counter; the flop samples on its rising edge |
| ckv8 | in | VDD (CMOS) | not used (kept in the port list) |
| bias_ok | in | VDD (CMOS) | enable request from the bias; taken only while fref_buf is low |
| vbn | in | VCC (bias) | unit-tail base bias (docs/blocks.md, Tails) |
| ten | in | VDD (CMOS) | tail enable; low = standby, every tail of the cell off |
| ckr_cml_p, ckr_cml_n | out | VCC (CML) | CKR for the counter's register: high near VCC, swing 0.3 to 0.4 V |
| ckr | out | VDD (CMOS) | CKR for the logic |
| ckrd | out | VDD (CMOS) | CKR delayed 0.8 to 1.5 ns: the logic captures the TDC on its rise |

## Signal path

```
fref_buf, en ─► two switched tails (D = fref AND en) ─► d_p/d_n (CML, 0.35 V)
            ─► CML master-slave flop, one tail, clocked by q0c's rising edge (npn followers shift q0c)
            ─► ckr_cml_p/n (the slave's own loads)
            ─► npn followers ─► hv NMOS pair ─► lv PMOS mirror 3:1 against a sink ─► inverter ─► ckr
ckr ─► two RC sections (rhigh 7.7 kΩ into 58 fF cmim each, the second fed inverted) ─► ckrd
bias_ok ─► CMOS latch transparent while fref_buf is low ─► en
```

- **Tails**: one R_E of the unit's geometry and one switch on `ten` under eleven tied npn13G2 emitters
  (flop Nx = 7, four followers Nx = 1): tied emitters at one vbn share the current by area, about 54 µA an
  emitter at typ. The input stage's two tails have their own R_E, switched at VSS by the data. In
  standby a PMOS holds the shared emitter at VDD, so every tail sits at Vbe = 0 rather than floating.
- **Flop**: under each side of the one clock pair four emitters are tied (x: master latch pair and slave
  data pair; y: master data pair and slave latch pair); the two whose bases are high, both at VCC, share
  the current equally, so each latch always carries half of the 0.38 mA. The input stage's high side has
  no current and sits at VCC, as this needs (input swing 40 µA × 5.8 kΩ = 0.23 V). Loads rppd 1.83 kΩ:
  0.35 V swing.
- **CML to CMOS**: npn followers put ckr_cml at about 1.7 / 1.3 V on an hv pair (Vth near 1 V; only hv
  gates may see the 2 V the followers float to in standby); the pair's current through M_b is mirrored
  3:1 into `zc` against a sink; `ckr = not zc`. The sink's gate is `en`, and a PMOS on `en` holds `zc`
  high while `en` is low.
- **ckrd**: two RC sections; each edge crosses one rising and one falling, so the inverters' threshold
  offsets cancel. rhigh rather than rppd: the slow corner is hot, where rhigh's −2300 ppm/K offsets its
  corner, so the RC spreads less between slow and fast.

## Enable (review case 3)

- `en` = `bias_ok` through a latch transparent while `fref_buf` is low (a PMOS pass, a skewed inverter and
  a keeper): the enable opens and closes only between FREF pulses.
- `en` low: D = 0 (the flop clears on q0c's next edges; q0c must run when bias_ok rises), the converter's
  sink is off and its clear PMOS holds `ckr` low whatever the flop holds. Nothing draws current in
  standby but leakage.
- Standby entry: `ten` falls about 1.5 ns after a CKR rise (toff from the CKR-clocked logic), so CKR and
  FREF are high. Every tail stops at once; the sink (still on through `en`) keeps `zc` low and CKR high
  until `en` closes after FREF falls. The cut pulse is FREF's high time less the FREF-to-CKR delay.

## Figures

Bench `retimer` (benches/retimer.py): bias and retimer, q0c an ideal CML source at 1.62 GHz (20 MHz off
16 × FREF, so FREF's phase steps through the q0 period by a fifth each reference period), 10 fF on each
ckr_cml side (the counter's register and wire); power-up in standby, wake, run, standby entry with toff
1.5 ns after a CKR rise, standby, asynchronous wake, run. Made with
`signoff sim signoff/sustep.toml retimer --corner typ` and `--corner fast` on the bias cell, and
`RETIMER_BIAS=ideal signoff sim signoff/sustep.toml retimer --corner slow --out build/signoff/sustep.sim.retimer_slow`
(the bias cell's operating point failed at slow with the bench's fixture, with or without the retimer,
early on 20 December: benches/lib/bias_ideal.sp and ideal ten, bias_ok). A later run at slow on the bias
cell under redesign (`signoff sim signoff/sustep.toml retimer --corner slow --out
build/signoff/sustep.sim.retimer_slowb`) reached its operating point, but the bench stopped on bias_ok
(three rising edges: a 0.2 ns bounce at the second wake); the column "slow (bias cell)" is that run's
wave read by hand with the bench's own functions (unit current 400 µA there).

| figure | typ | slow (ideal bias) | slow (bias cell) | fast | want |
|---|---|---|---|---|---|
| devices (kit) | 60 | 60 | 60 | 60 | ≤ 60 |
| ckr_delay_ps: q0c rising to ckr_cml rising, least / most | 47.2 / 71.4 | 61.7 / 94.9 | 62.5 / 75.9 | 36.7 / 53.6 | 30 to 80 |
| ckr_fall_ps: q0c rising to ckr_cml falling, least / most | 46.7 / 61.1 | 61.0 / 77.1 | 62.5 / 82.4 | 36.4 / 48.1 | 30 to 80 |
| ckr_cml swing (median low level below VCC) | 0.38 V | 0.45 V | 0.37 V | 0.42 V | 0.3 to 0.5 V |
| ckr_cmos_ps: ckr_cml to ckr, least / most | 277 / 321 | 437 / 455 | 453 / 512 | 196 / 208 | about 300 |
| ckrd_ns: ckr to ckrd, least / most | 1.118 / 1.134 | 1.362 / 1.390 | 1.361 / 1.402 | 0.836 / 0.845 | 0.8 to 1.5 |
| fref_ckr_ns: FREF rising to CKR rising, most (q0 at 1.62 GHz) | 1.025 | 1.203 | | 0.931 | |
| fref_ckrd_ns: FREF rising to CKRD rising, most | 2.158 | 2.591 | 2.732 | 1.774 | ≤ 4.5 at 1.8 GHz |
| ckr_runts: CKR or CKRD pulses under 3 ns, whole sequence | 0 | 0 | 0 | 0 | 0 |
| ckr_early: CKR rises before bias_ok after either wake | 0 | 0 | 0 | 0 | 0 |
| ckr_cut_pulse_ns: the CKR pulse in progress when ten fell | 5.29 | 5.50 | 4.90 | 5.07 | ≥ 3 |
| retimer_mw: running | 1.953 | 1.84 | 1.553 | 2.574 | ≤ 2 at typ |
| standby_rt_uw: retimer in standby | 0.85 | 0.83 | 0.77 | 0.87 | leakage |

The most of ckr_delay_ps comes from the bench's phase where FREF's edge reaches D about 0.2 ns before
q0c's edge (FREF to ckr_cml 0.28 to 0.30 ns): the master is still settling and clk-to-q grows (71 ps at
typ, 95 ps at slow); at the other four phases the rise is 47 to 64 ps (typ) and 62 to 69 ps (slow).
Run time: about 4.5 minutes a corner, two runs sharing the machine (the old cell: 14 to 16 CPU-minutes).
The swing row is read from the same waves by hand (median of ckr_cml_p's low level, 100 to 170 ns).

## Known issues

- FREF arriving at the flop's setup edge lengthens q0c-to-ckr_cml past 80 ps (95 ps at slow, 71 ps at
  typ in the bench's five phases); closer to the edge it grows without bound, as in any flop. How often
  the counter's register window meets this needs the lead's reading.
- ckr follows ckr_cml in 0.28 to 0.32 ns at typ but 0.44 to 0.51 ns at slow: the converter runs on about
  0.13 mA from VDD; more current would pass the 2 mW at typ (1.95 now). A smaller mirror (1u:3u, sink
  0.4u/0.3u) was tried and made the falling edge slower.
- The slow figures are on the ideal bias stand-in (0.5 mA units), checked once by hand on the bias cell
  under redesign (0.40 mA units: flop within a few ps away from the setup edge, converter up to 0.06 ns
  slower); the bench's own slow run on the bias cell stops on the bias cell's bias_ok bounce at the
  second wake (the retimer's latch, which takes bias_ok only while FREF is low, gave no runt there).
- If ten falls while CKR is low and FREF high (not the logic's toff, which follows a CKR rise), CKR rises
  at once and ends when FREF falls: a pulse of FREF's high time less the FREF-to-CKR delay, no runt.
- CKR pulses cut at standby entry end about 1 ns after FREF falls; with CKR up to 2.2 ns after FREF (q0 at
  0.9 GHz) the cut pulse is still about 3.8 ns.
- q0c must run when bias_ok rises: before q0c's first edges the flop's state is random, and ckr_cml may sit
  high for those few ns (ckr and ckrd are held low by en).
- Real standby entry stops q0c as well; the bench keeps q0c running. The converter's hold does not need
  q0c (every tail stops at once), but this is not simulated.
- No stress check in the bench: by construction no sg13_lv device touches a VCC-level node (the shared
  emitter is held at VDD in standby, the followers drive only hv gates and npn collectors).
