# SUSTEP: an all-digital PLL on IHP SG13G2

SUSTEP is product IP: a phase-domain all-digital PLL (Staszewski's ADPLL with frequency feed-forward) that makes
the 1.8 to 3.2 GHz clock (N = 18 to 32 times a 100 MHz reference) of a 6.4 Gb/s-per-pin DRAM PHY, and relocks
within a microsecond after a set-point change or a standby. The analog blocks are hand-written SPICE on the
IHP SG13G2 kit (npn13G2 CML ring DCO with digital band and fine banks, CML counter, sense-amplifier TDC, CML
retimer, bandgap bias, CML output driver); the control logic is synthesisable SystemVerilog.

This is the second cut: every block exists as transistors, together within the whole loop's budget of 600 kit
devices (546 MOSFETs, HBTs and resistors; a cap_cmim costs nothing in the transient and is not counted); the
logic learns QOFF, flags a lost reference or an unknown set point, re-aligns after a slip, and
keeps the word and QOFF of each set point, which the register port reads back and restores (a warm start). A
whole transistor lock costs about 75 CPU-minutes a corner, so the loop is shown by the specification's two runs:
the behavioural loop, fitted to the transistor blocks at the corner, settles and locks with the same logic, and
the whole transistor deck, warm-started from the state read back from it, shows the right count and the right
correction after a reference step, and is compared with the model over a microsecond (`benches/loop.py`).
Nothing is drawn yet, and several rows of the specification are still open (below, and `signoff/pending`).

## Block diagram

```
 FREF ─► tdc: FREF buffer ─┬─► 6 SA flops ─► th[5:0], q0s, q0bs, q1s ───────────────┐
 100 MHz                   │      ▲ ph0..ph5, q0, q0b, q1 (level-shifted, 0.6-0.9 V)   ▼
                           └─► retimer (FREF retimed on q0) ─► CKR, CKRD ──► sustep_ctrl (rtl/)
   band[4:0] ─────────────►┐                                                  read-out, PI loop filter,
   fine[7:0] (ΣΔ, ckv8) ──►dco_core (3-stage CML ring) ─► dco_buf ─┬─► tdc     per-set-point gains and
                                                                   ├─► cml_counter ─► cnt[6:1], ckv8 ─►   feed-forward, LOCK/LOL,
                                                                   └─► out_drv ─► CLK_P, CLK_N (150 fF)   watchdog, standby, SPI
 bias: bandgap → vbn for every 2.5 V tail; ten = not(STANDBY and toff) gates the tails at their emitters.
```

## Results

The table below is written by `python3 docs/results.py build/signoff/sustep/report.json` from the last whole
sign-off run (`make test`); each figure names the run that made it.

Outside that run (by hand): `make loop-full`, the whole transistor lock, locked at typ and slow (8da52bb; Known
issues); `make agreement` at typ stopped in the bandgap (ac44ba4; `signoff/pending`, agreement).

<!-- results:begin -->
From the whole sign-off run of commit f4d0626 on a clean clone (`.ci/run` with an empty HOME, 31 minutes; later commits change documents and signoff/pending only) (`make test`, signoff 1.6c): verdict **OPEN**. Regenerate with `python3 docs/results.py build/signoff/sustep/report.json`.

| row | from | result | status |
|---|---|---|---|
| range_low | schematic | 1.5645 GHz (at most 1.8) at fast; 3 values from 1.0358 to 1.5645 | pass |
| range_high | schematic | 4.0851 GHz (at least 3.2) at slow; 3 values from 4.0851 to 5.6437 | pass |
| band_overlap | schematic | 25.98 % (at least 20) at slow; 3 values from 25.98 to 38.38 | pass |
| fine_step | schematic | 1.7333 MHz (at most 2) at slow; 3 values from 1.5354 to 1.7333 | pass |
| tdc_mismatch | schematic | 13.58499 % (at most 15) at typ, 3sigma of 30 samples; 2 values from 0.66367 to 13.585 | pass |
| tdc_corners | schematic | 2.259 % (at most 15) at slow; 3 values from 1.726 to 2.259 | pass |
| readout | schematic | 1 of 3 runs gave no value: at fast, the command of bench readout had not finished after 20 minutes (patience = 3 triples every time-out); see build/signoff/sust | error (pending) |
| out_swing | schematic | 390.4 mV (at least 250) at slow; 3 values from 390.4 to 482 | pass |
| out_duty | schematic | 49.9997 % (at least 47, at most 53) at slow; 3 values from 50 to 50 | pass |
| bandwidth | model (fitted to the schematic) | 4.972 MHz (at least 3, at most 5) at typ; 3 values from 4.5338 to 4.972 | pass |
| phase_margin | model (fitted to the schematic) | 55.794 deg (at least 55) at typ; 3 values from 55.794 to 57.077 | pass |
| relock | model (fitted to the schematic) | 353 ns (at most 600) at typ; 3 values from 133 to 353 | pass |
| switch_ff | model (fitted to the schematic) | 919.5 ns (at most 1000) at fast; 3 values from 619.5 to 919.5 | pass |
| lock_flag | model (fitted to the schematic) | 663 ns (at most 1000) at typ; 3 values from 653.5 to 663 | pass |
| jitter | not built | there is no [[bench]] named noise yet | fail (pending) |
| lock | model and transistor loop (schematic) | 1 of 3 runs gave no value: at fast, the command of bench loop exited with 1: Error: incomplete or empty netlist; see build/signoff/sustep/spec/loop/fast/command | error (pending) |
| agreement | model and transistor loop (schematic) | 3 of 3 runs gave no value: at typ, no line 'agree_pct = number' was printed (only: devices, npn_selft_off, loaded_ratio, band, f_mid_ghz, kdco_mhz, c_mid, dc an | fail (pending) |
| power | model and transistor loop (schematic) | 52.66 mW (at most 60) at typ | pass |
| standby | not built | there is no [[bench]] named standby yet | fail (pending) |
| stress | not built | there is no [[bench]] named standby yet | fail (pending) |
| logic_bench | RTL | 0 count (at most 0) at typ | pass |
| flow_setup | not built | there is no [[bench]] named flow yet | fail (pending) |
| flow_hold | not built | there is no [[bench]] named flow yet | fail (pending) |
| flow_drc | not built | there is no [[bench]] named flow yet | fail (pending) |
| flow_lvs | not built | there is no [[bench]] named flow yet | fail (pending) |
| case3_ckr_runts | model and transistor loop (schematic) | 1 of 3 runs gave no value: at fast, the command of bench loop exited with 1: Error: incomplete or empty netlist; see build/signoff/sustep/spec/loop/fast/command | error (pending) |
| case4_lock_clear | RTL | 0 count (at most 0) at typ | pass |
<!-- results:end -->

## Use

Two commands, from the repository's root:

    make setup loop     # main job: the loop at N = 32, typ, by the two runs, and its plot (about 45 minutes)
    make test           # tests: the unit tests, then signoff run signoff/sustep.toml, every row of the specification

`make test` first runs the unit tests of the project's own measurement code (`python3 -m pytest -q tests`, also
`make unit`: known-answer signals, worst-of choices in both orders, missing and garbled inputs; a few seconds, no
ngspice). `.ci/run` installs what the tests use and runs `make test`, then prints `signoff/pending`.

Two longer loop runs stay outside the sign-off (`benches/loop/full.toml`): `make loop-full` (the whole transistor
lock from the table alone, QOFF learned on transistors, about 75 CPU-minutes at typ) and `make agreement` (the loop
bench with the microsecond of model against transistors after the step, about 95 CPU-minutes at typ).

Tools this project needs, as installed on its machines: `signoff` (the sign-off command: its last line is the
verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is on `signoff/pending`), ngspice 45
with XSPICE and d_cosim, Icarus Verilog 13, OpenVAF, Verilator, Yosys, OpenSTA, OpenROAD-flow-scripts
(`$FLOW_HOME`), KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are pinned in
`requirements.txt`.

## Signal interface

| pin | direction | supply domain | meaning |
|---|---|---|---|
| FREF | in | VDD (1.2 V CMOS) | 100 MHz reference, from a 50 Ω source with 100 ps edges |
| N[5:0] | in | VDD | frequency set point, 18 to 32: f = N × 100 MHz; a new value counts once read alike on three reference periods |
| STANDBY | in | VDD | high: codes, gains and integrator frozen, every 2.5 V tail gated; low: wakes asynchronously |
| RESET_N | in | VDD | low: asynchronous reset of the logic (each clock domain releases on its own clock) |
| SCLK, CSN, MOSI | in | VDD | register port, SPI mode 0, 24-bit frames (`docs/blocks.md`, "Register port") |
| MISO | out | VDD | register port read data; low while CSN is high |
| CLK_P, CLK_N | out | VCC (2.5 V CML) | differential output clock into the PHY's clock tree, 150 fF a side |
| LOCK | out | VDD | \|phase error\| ≤ one TDC step for 32 reference periods; cleared at once by STANDBY or a stopped DCO |
| LOL | out | VDD | loss of lock: phase error over one DCO cycle, fine code pinned 16 periods, or CKR stopped outside standby |
| VCC | supply | | 2.5 V ± 5 %, HBT circuits; ramped from 0 over at least 1 µs after VDD (a faster ramp lifts dco_core's and dco_buf's cap_cmim plates past 1.32 V: review R30, not yet held; the counter's are held for any ramp) |
| VDD | supply | | 1.2 V ± 5 %, CMOS |
| VSS | supply | | ground |

Power-up sequence (review R20; `cells/bias.sp`): VDD first, with STANDBY high and RESET_N low (the logic resets
with toff = 1, so every 2.5 V tail stays off); then VCC ramped from 0 over at least 1 µs (the bandgap starts from
its leak while VCC rises, and bias_ok stays low until the bandgap and VCC are up); RESET_N high; registers over
SPI; then STANDBY low. The `bias` bench runs this ramp (`startup_ok`); the `loop` bench starts where it ends.

## Repository

| folder | what |
|---|---|
| `cells/` | the analog blocks, one SPICE subcircuit a file, sizing reasons beside the devices |
| `rtl/` | the logic (top `sustep_ctrl`; `sustep_cosim` wraps it for ngspice's d_cosim) |
| `model/` | the behavioural loop: Verilog-A DCO, behavioural blocks, the logic by d_cosim |
| `benches/` | the benches that print the specification's figures, one script each, and their deck templates |
| `flow/` | the logic's synthesis, power and OpenROAD flow scripts and constraints |
| `signoff/` | the sign-off configuration (`sustep.toml`), the locked limits (`sustep.limits.toml`, never edited), the cells and benches (`sustep.benches.toml`, also included by `crossings.toml`, the specification's crossings, run by hand outside CI) and `pending` |
| `docs/` | datasheet, block contract (`blocks.md`), review table, design failures, plots |

## Documents

- `docs/datasheet.md`: figures and plots of each block and of the loop.
- `docs/blocks.md`: ports, levels, the tail convention, the co-simulation port and the register map.
- `docs/review.md`: each review finding with the run that shows it fixed and its result.
- `docs/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet, with its reason.

## Known issues

Each is on `signoff/pending` with its reason, or in `docs/failures.md`.

- **Row `lock` is met at typ and slow, not at fast (attempt 7); rows `agreement` and `case3_ckr_runts` wait on
  fast.** The loop bench follows the specification's two runs (`benches/loop.py`, `docs/datasheet.md`, "The loops").
  In the whole sign-off run of f4d0626 the settling run in the model locked at every corner and the warm-started
  transistor deck locked at typ and slow (`locked` = 1). At fast the transistor deck stops ("timestep too small") 8
  to 18 ns after the logic loads the set point. Eleven hand runs of that deck (`docs/failures.md`, "The whole loop
  at fast") lifted dco_buf's ckc and ckd tails onto the ring and put out_drv's pair on ckd; the stop moved to the
  fine lines, the fine bank and the counter's stage-0 tail, still two Vbe under its clock, and with those cells the
  deck at typ stopped in that tail too, so they are not kept. Power at typ: 52.66 mW in the whole sign-off run of
  f4d0626, 12.4 mW of it the logic's (OpenSTA on the 11,708 cells of faf7a6d with the loop's activity; plan 3). The
  agreement's microsecond is `make agreement`, outside the sign-off for CI's time (`docs/loop_cost.md`). The whole
  transistor lock (`make loop-full`, from the table alone, QOFF learned on transistors) locked at typ and slow on
  8da52bb: LOCK 799 / 1139 ns after the wake, held 50 periods within one step, no slip, 53 / 60 CPU-minutes.
- **What stopped the earlier runs, and what changed (docs/failures.md).** The retimer's CML flop shared one tail
  between master and slave, so its slave over-swung: the cell now gives each latch its own tail. The large decks'
  DC operating point converges or fails by chance whatever ngspice's options, so the whole-loop and read-out decks
  (and the model's retimer fit) start from a power-up transient; the bias's start-up switch (cb3114e) brings the
  bandgap within 1% 12 to 18 ns after a 20 ns VCC ramp, so those decks wake at 100 ns (was 400 to 500), the read-out's at 50 ns since the counter holds its coupled nodes while the tails are off (review R30). With
  npn13G2 self-heating on, the whole loop stopped after its wake; the loop's and the read-out's decks run with
  self-heating off (the kit's selft=0, the remedy its maintainers give in the IHP-Open-PDK thread "Transient simulation converges on one computer but not on another"; +0.17% on the
  ring at typ), while every block bench keeps it on. The loop's set point is measured on the ring loaded by the
  counter and the TDC (they move it about 1%).
- **The read-out row is open** (`signoff/pending`): the count frozen after the wake at slow (review R30) is fixed in the counter (20b5bab: its coupled nodes are held while the tails are off), and at slow the fastest code read all 64 periods right; the 3.2 GHz code read one wrong, q1 sampled in its transition (docs/failures.md); at typ both codes read all 64 right (hand run of 378f732); fast not run. Each of the bench's two decks takes about 20 to 27 CPU-minutes a corner (hand runs of ebb5eb5 and 378f732), against its 20 minutes: the 64 reference periods at the 10 ps step on some 580 kit devices cost about 21 alone.
- The retimer's own bench still starts from an operating point, and at slow that operating point does not converge
  with the separate-tail cell: the retimer datasheet has typ and fast figures only.
- The counter counts without error at 3.2 GHz and at its top rates (4.6 GHz typ and slow, 7 GHz fast) since
  dca8278, with a thin margin at slow (its last group closes 14 to 55 ps inside its window). Its TSPC and latch
  dynamic nodes reach 1.42 / 1.40 / 1.48 V (typ / slow / fast) between two terminals of an sg13_lv device, over row
  `stress`'s 1.32 V (counter bench, `signoff sim ... counter --corner C` on dca8278).
- Power at typ from the block benches (`signoff sim` at typ: dco b8803ea, tdc d8f9b31, drv 42bbc20, counter
  91d669f, bias on b36cccc's cells, retimer on 3a362e9): dco_core 14.98, dco_buf 7.95 (plan 6), out_drv 8.95, counter
  5.49, retimer 1.97, bias 0.37, tdc 0.19 mW: 39.9 mW; with the logic's 10.9 mW (hand run of the former logic, plan 3)
  about 51 mW against 60 (the logic is now 11,708 cells, 12.4 mW in the loop bench at typ).
- The DCO's slope is −34.6 / −3.1 / +40.1 ppm/K (typ / slow / fast; dco bench in the sign-off run of 1934d8d) against review R16's 30: it moves with the
  band (the band switches' on-resistance). The bias's R_copy still copies the ring's former load. A load of rsil,
  rppd and rhigh with R_copy of the same parts (branch dco-tc) read −10 to −12 ppm/K on the dco bench's fixture but
  −43 to −76 loaded by dco_buf itself, which the bench's fixture leaves out (`signoff/pending`, dco_tc and
  dco_fixture); not merged.
- The model bench (typ, on cb62900): bandwidth 4.69 MHz, phase margin 57.9°, relock 133 ns, lock_flag 653.5 ns and
  switch_ff 789.5 ns, met, with the logic's dead-zone trim and quiet lock (7ff9119); at ±15% loop gain the bandwidth
  spreads 2.94 to 5.79 MHz over N = 18 to 32, outside 3 to 5 (review R9's two-point calibration is not built). The
  logic is 11,708 cells (faf7a6d, the same bits at its ports as e85cf3c's 14,085) against the plan's 5,000
  (`signoff/pending`, logic_size).
- The output's duty under mismatch, on the real chain (bias, dco_core, dco_buf, out_drv; typ, five seeds by hand on
  962b34f's cells): σ 1.92 %, 47.80 to 52.73 %, so 3σ is past row `out_duty`'s ±3 % (judged at the nominal corners,
  where it is 50.00 %). The clock path is DC coupled from the ring's 0.4 V pp: the ring's offset and dco_buf's
  e0/e3 followers set it (`docs/blocks/out_drv.md`). Open.
- **At the specification's crossings (`docs/datasheet.md`, "Crossings") not every block works.** The retimer bench
  failed at slow, −40 C, low supply (CKR before bias_ok after a wake) and found no operating point at the other
  three crossings; the counter bench found none at fast, 125 C, low supply; out_drv's and dco_buf's tails keep
  under 0.3 V of Vce at three crossings (review R32); bias_ok pulses high during the VDD ramp when slow and cold.
  The DCO, TDC and output rows hold at every crossing but one: the fine step is 2.129 MHz (row fine_step: 2) at
  fast transistors with slow passives. Each is listed on `signoff/pending` (crossing_*).
- Standby from the same block benches is about 0.30 mW at typ with FREF stopped, 0.21 of it the bias's own current,
  not yet cut. While FREF runs, the TDC's FREF buffer and sense amplifiers draw their 100 MHz power on top (0.19 mW
  at typ by the tdc bench).
- Not built: band search and two-point calibration (the loop and model benches restore the set point's band,
  C_mid and dC over SPI, as a warm start would), band tracking, the wake drift measurement, the jitter budget,
  the standby bench, the DCO core's layout, the logic's routed flow in the sign-off, planted faults.
