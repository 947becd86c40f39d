# retimer: FREF retimed on q0, the logic's clock CKR

Cell `cells/retimer.sp`, 63 kit devices (`python3 benches/lib/devices.py cells/retimer.sp`), ports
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
            ─► CML master-slave flop, a tail each, clocked by q0c's rising edge (npn followers shift q0c)
            ─► ckr_cml_p/n (the slave's own loads)
            ─► npn followers ─► hv NMOS pair ─► lv PMOS mirror 3:1 against a sink ─► inverter ─► ckr
ckr ─► two RC sections (rhigh 7.7 kΩ into 58 fF cmim each, the second fed inverted) ─► ckrd
bias_ok ─► CMOS latch transparent while fref_buf is low ─► en
```

- **Tails**: one R_E of the unit's geometry and one switch on `ten` under eleven tied npn13G2 emitters
  (master Nx = 4, slave Nx = 3, four followers Nx = 1): tied emitters at one vbn share the current by area,
  about 54 µA an emitter at typ. The input stage's two tails have their own R_E, switched at VSS by the data.
  In standby a PMOS holds the shared emitter at VDD, so every tail sits at Vbe = 0 rather than floating.
- **Flop**: the master's clock pair sits on its tail (x: master latch pair, q0c high; y: master data pair,
  q0c low), the slave's clock pair on its own (x2: slave data pair, q0c high; y2: slave latch pair, q0c low).
  The first cut put both latches under one tail (flop Nx = 7, x and y shared by a master and a slave pair):
  the slave's pairs then took more than their half whenever the master's pair was unbalanced, and ckr_cml
  fell to 1.8 V against its 2.15 V low, with the npn13G2's self-heating in step (docs/failures.md). The input
  stage's high side has no current and sits at VCC (input swing 40 µA × 5.8 kΩ = 0.23 V). Loads rppd
  1.83 kΩ.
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
`signoff sim signoff/sustep.toml retimer --corner typ` and `--corner fast` on 3a362e9 (separate tails). At
slow the bench's operating point (bias cell, retimer and the bench's 80-tail fixture, STANDBY high) did not
converge with this cell (docs/failures.md, "The operating point of the large decks converges or fails by
chance"): no slow figures for this cell yet. The first cut's slow figures (one shared tail, 20 December) were
1.2 to 1.4 times typ's delays.

| figure | typ | fast | want |
|---|---|---|---|
| devices (kit) | 63 | 63 | ≤ 63 |
| ckr_delay_ps: q0c rising to ckr_cml rising, least / most | 47.8 / 51.5 | 36.2 / 37.5 | 30 to 80 |
| ckr_fall_ps: q0c rising to ckr_cml falling, least / most | 47.8 / 50.1 | 36.3 / 40.8 | 30 to 80 |
| ckr_cml: its levels (hand run of the bench's deck, typ, 100 to 150 ns) | 2.157 to 2.520 V | | 0.3 to 0.5 V swing below VCC |
| ckr_cmos_ps: ckr_cml to ckr, least / most | 269 / 346 | 189 / 216 | about 300 |
| ckrd_ns: ckr to ckrd, least / most | 1.118 / 1.143 | 0.836 / 0.850 | 0.8 to 1.5 |
| fref_ckr_ns: FREF rising to CKR rising, most (q0 at 1.62 GHz) | 1.019 | 0.926 | |
| fref_ckrd_ns: FREF rising to CKRD rising, most | 2.160 | 1.774 | ≤ 4.5 at 1.8 GHz |
| ckr_runts: CKR or CKRD pulses under 3 ns, whole sequence | 0 | 0 | 0 |
| ckr_early: CKR rises before bias_ok after either wake | 0 | 0 | 0 |
| ckr_cut_pulse_ns: the CKR pulse in progress when ten fell | 5.31 | 5.09 | ≥ 3 |
| retimer_mw: running | 1.968 | 2.602 | ≤ 2 at typ |
| standby_rt_uw: retimer in standby | 0.87 | 0.89 | leakage |

With its own tail the slave no longer waits on the master's balance: the most of ckr_delay_ps at typ is
51.5 ps, where the shared tail gave 71.4 ps at the bench's phase with FREF's edge at D about 0.2 ns before
q0c's edge.
Run time: about 3.5 CPU-minutes a corner.

## Known issues

- No slow figures for this cell: the bench's operating point did not converge at slow (above). The bench
  still starts from an operating point; the whole-loop deck now starts from a power-up instead.
- FREF arriving at the flop's setup edge lengthens q0c-to-ckr_cml (first cut: 95 ps at slow, 71 ps at typ in
  the bench's five phases; this cell: 51.5 ps at typ); closer to the edge it grows without bound, as in any
  flop.
- ckr follows ckr_cml in 0.28 to 0.32 ns at typ but 0.44 to 0.51 ns at slow: the converter runs on about
  0.13 mA from VDD; more current would pass the 2 mW at typ (1.95 now). A smaller mirror (1u:3u, sink
  0.4u/0.3u) was tried and made the falling edge slower.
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
