# SUSTEP: an all-digital PLL on IHP SG13G2

SUSTEP is product IP: a phase-domain all-digital PLL (Staszewski's ADPLL with frequency feed-forward) that makes
the 1.8 to 3.2 GHz clock (N = 18 to 32 times a 100 MHz reference) of a 6.4 Gb/s-per-pin DRAM PHY, and relocks
within a microsecond after a set-point change or a standby. The analog blocks are hand-written SPICE on the
IHP SG13G2 kit (npn13G2 CML ring DCO with digital band and fine banks, CML counter, sense-amplifier TDC, CML
retimer, bandgap bias, CML output driver); the control logic is synthesisable SystemVerilog.

This is the first cut: every block exists as transistors, together within the whole loop's budget of 600 kit
devices; the behavioural loop with the logic co-simulated locks, but the whole transistor loop does not run to
lock yet (Known issues); nothing is drawn yet, and several rows of the specification are still open (below, and
`signoff/pending`).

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

<!-- results:begin -->
From the whole sign-off run of commit a6ecf52 on a clean clone (this session, 51 minutes; later commits change documents, the cells' device-count comments, xtrtol in the loop deck and the loop bench's time limit) (`make test`, signoff 1.6c): verdict **OPEN**. Regenerate with `python3 docs/results.py build/signoff/sustep/report.json`.

| row | result | status |
|---|---|---|
| range_low | 1.6289 GHz (at most 1.8) at fast; 3 values from 0.9965 to 1.6289 | pass |
| range_high | 3.9863 GHz (at least 3.2) at slow; 3 values from 3.9863 to 5.8381 | pass |
| band_overlap | 21.6 % (at least 20) at slow; 3 values from 21.6 to 38.71 | pass |
| fine_step | 1.6286 MHz (at most 2) at slow; 3 values from 1.4249 to 1.6286 | pass |
| tdc_mismatch | 12.2831 % (at most 15) at typ, 3sigma of 30 samples; 2 values from 0.5917 to 12.283 | pass |
| tdc_corners | 3.063 % (at most 15) at slow; 3 values from 2.108 to 3.063 | pass |
| readout | 3 of 3 runs gave no value: at typ, the command of bench readout exited with 1: Error: incomplete or empty netlist; see build/signoff/sustep/spec/readout/typ/com | error (pending) |
| out_swing | 395.5 mV (at least 250) at fast; 3 values from 395.5 to 498.9 | pass |
| out_duty | 49.92 % (at least 47, at most 53) at slow; 3 values from 49.92 to 49.99 | pass |
| bandwidth | 3 of 3 runs gave no value: at typ, no line 'bw_mhz = number' was printed (only: n, band, locked, lock_ns, phe_max, closed_ns, f_end_ghz, fine_end and 2 more); s | fail (pending) |
| phase_margin | 3 of 3 runs gave no value: at typ, no line 'pm_deg = number' was printed (only: n, band, locked, lock_ns, phe_max, closed_ns, f_end_ghz, fine_end and 2 more); s | fail (pending) |
| relock | 3 of 3 runs gave no value: at typ, no line 'relock_ns = number' was printed (only: n, band, locked, lock_ns, phe_max, closed_ns, f_end_ghz, fine_end and 2 more) | fail (pending) |
| switch_ff | 3 of 3 runs gave no value: at typ, no line 'settle_ff_ns = number' was printed (only: n, band, locked, lock_ns, phe_max, closed_ns, f_end_ghz, fine_end and 2 mo | fail (pending) |
| lock_flag | 3 of 3 runs gave no value: at typ, no line 'lockflag_ns = number' was printed (only: n, band, locked, lock_ns, phe_max, closed_ns, f_end_ghz, fine_end and 2 mor | fail (pending) |
| jitter | there is no [[bench]] named noise yet | fail (pending) |
| lock | 3 of 3 runs gave no value: at typ, the command of bench loop had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/sustep/s | error (pending) |
| agreement | 3 of 3 runs gave no value: at typ, the command of bench loop had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/sustep/s | error (pending) |
| power | 1 of 1 runs gave no value: at typ, the command of bench loop had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/sustep/s | error (pending) |
| standby | there is no [[bench]] named standby yet | fail (pending) |
| stress | there is no [[bench]] named standby yet | fail (pending) |
| logic_bench | 0 count (at most 0) at typ | pass |
| flow_setup | there is no [[bench]] named flow yet | fail (pending) |
| flow_hold | there is no [[bench]] named flow yet | fail (pending) |
| flow_drc | there is no [[bench]] named flow yet | fail (pending) |
| flow_lvs | there is no [[bench]] named flow yet | fail (pending) |
| case4_lock_clear | 0 count (at most 0) at typ | pass |
| case3_ckr_runts | 3 of 3 runs gave no value: at typ, the command of bench loop had not finished after 15 minutes (patience = 3 triples every time-out); see build/signoff/sustep/s | error (pending) |
<!-- results:end -->

## Use

Two commands, from the repository's root:

    make setup loop     # main job: the whole transistor loop locking at N = 32, typ; writes docs/img/lock_typ.png
    make test           # tests: signoff run signoff/sustep.toml, every row of the specification

`.ci/run` installs what the tests use and runs `make test`, then prints `signoff/pending`.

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
| MISO | out | VDD | register port read data |
| CLK_P, CLK_N | out | VCC (2.5 V CML) | differential output clock into the PHY's clock tree, 150 fF a side |
| LOCK | out | VDD | \|phase error\| ≤ one TDC step for 32 reference periods; cleared at once by STANDBY or a stopped DCO |
| LOL | out | VDD | loss of lock: phase error over one DCO cycle, fine code pinned 16 periods, or CKR stopped outside standby |
| VCC | supply | | 2.5 V ± 5 %, HBT circuits |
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
| `signoff/` | the sign-off configuration, the locked limits (`sustep.limits.toml`, never edited) and `pending` |
| `docs/` | datasheet, block contract (`blocks.md`), review table, design failures, plots |

## Documents

- `docs/datasheet.md`: figures and plots of each block and of the loop.
- `docs/blocks.md`: ports, levels, the tail convention, the co-simulation port and the register map.
- `docs/review.md`: each review finding with the run that shows it fixed and its result.
- `docs/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row not met yet and every part of the specification not built yet, with its reason.

## Known issues

Each is on `signoff/pending` with its reason, or in `docs/failures.md`.

- **The whole transistor loop has not run to lock yet (rows `lock`, `power`, `agreement`, `case3_ckr_runts`).**
  The deck now fits review R13's device cap (595 of 600 kit devices: counter 160, tdc 94, retimer 60, bias 35),
  starts at a defined operating point and wakes under trap and KLU (hand runs at typ). ngspice had set trtol to 1
  in it because of the logic's XSPICE devices (about 6 CPU-hours); with `set xtrtol=7` it steps at about 103
  points a ns, about 45 CPU-minutes for the run, which has not been run through yet.
- The read-out chain (row `readout`) now starts and steps at 10 ps; its result on the redesigned blocks is the
  sign-off run's. The counter miscounts at slow 3.2 GHz and at every corner's top rate (its own bench), on the
  63→64 carry.
- The counter's TSPC stages push internal nodes past the rails: 1.37 V (typ) and 1.44 V (fast) between two
  terminals of an sg13_lv device, over the 1.32 V of row `stress`.
- Power over the plan: dco_buf 11.6 mW (plan 6) and out_drv 15.4 mW (plan 10) are unchanged; counter 5.35,
  retimer 1.95, bias 0.37, tdc 0.22 mW now. With the logic's 10.9 mW (hand run, plan 3) about 61 mW against 60.
- The DCO's frequency moves −135 to −214 ppm/K at one code (review R16 wants |TC| ≤ 30 ppm/K).
- The phases reach the TDC with 148 to 204 mV pp, below the SH level's 250 mV (review R17): the ring itself swings
  about 0.21 V pp, so the fix belongs in dco_core or dco_buf.
- The bias's unit current is 5% low at slow with every tail drawing base current; its standby draw is 180 to
  256 µW of the chip's 0.6 mW (R15).
- The dco and tdc benches still bias the ring ideally (R18); QOFF is measured by the benches and written over SPI,
  the logic does not learn it yet (R19).
- Not built: band search and two-point calibration, band tracking, the wake drift measurement, the jitter
  budget, the standby bench, the DCO core's layout, the logic's routed flow in the sign-off, planted faults.
