# SUSTEP review table

Each finding of the plan's design review ("SUSTEP design review of the plan", R1 to R12) and each
case of the second review of the plan (cases 1 to 4), with the run that shows it fixed and that run's
result now. "Not run yet" says why. Runs are `signoff sim signoff/sustep.toml BENCH --corner CORNER` unless said
otherwise; the whole sign-off is `make test`.

## First review (R1 to R12)

| # | finding | fix in this design | run that shows it | result now |
|---|---|---|---|---|
| R1 | integer-N lock sits on the TDC wrap | lock point 7/12 cycle (`rtl/sustep_loop.sv`: phe = 6(R_R − R_V) − k − 3); TDC samples q0, q0b, q1; CKR count reconciled mod 4 (`rtl/sustep_readout.sv`); retimer fed from the TDC's FREF buffer | `readout` (all corners); `loop` (row lock) | not shown yet: the `readout` bench does not get through its chain's transient (docs/failures.md, "Not fixed: the whole deck does not start"); the logic's read-out passes the `logic` bench's event model (lock at N = 32 with q0 toggling 30 ps after the ring edge) |
| R2 | sg13_lv gates over-stressed | q0, q0b, q1 AC-coupled to a VDD-derived vref (`cells/cml_counter.sp`, like ph0..ph5 from `cells/dco_buf.sp`) | row `stress` (bench `standby`) | the `standby` bench is not built (pending); block benches' own `lv_max_v`: out_drv 1.20 / 1.14 / 1.26 V (typ / slow / fast, `drv`, 42bbc20); cml_counter 1.427 / 1.370 / 1.477 V in run (TSPC and latch dynamic nodes pushed past the rails: not met), SH outputs ≤ 0.90 V through power-up from VCC 2.0 V, wake and standby (`counter`, 91d669f); bias 1.243 V (`bias`, typ) |
| R3 | standby exit can hang or measure f on ramping tails | STANDBY low re-enables tails asynchronously (`cells/bias.sp`: ten = not(standby and toff)); the retimer opens CKR only after bias_ok and ckv8 running, while FREF is low (`cells/retimer.sp`) | `logic` bench standby cases; `retimer` bench `ckr_runts`; `loop` row `case3_ckr_runts` | `logic` bench: relock after standby passes; `retimer` bench: 0 CKR or CKRD pulses shorter than 3 ns through wake, run, standby entry, standby and wake at typ, slow and fast; `case3_ckr_runts` in the whole loop: not shown (the loop does not run yet) |
| R4 | range misses 1.8 GHz at fast; fastest code outruns the counter | typical range planned 1.2 to 4.6 GHz; 7-stage counter | rows `range_low`, `range_high`, `readout` at the fastest code | `dco` (schematic): 1.237 / 0.997 / 1.629 GHz lowest and 4.738 / 3.986 / 5.838 GHz highest at typ/slow/fast, both rows met; `counter`: 0 count errors at 7 GHz, fast; `readout` at the fastest code: not shown yet |
| R5 | banks sized at typical only | band step ≤ 0.67 of the fine range | rows `band_overlap`, `fine_step` | `dco` (schematic): overlap 32.1 / 21.6 / 38.7 %, fine step 1.63 / 1.63 / 1.43 MHz at typ/slow/fast, both rows met |
| R6 | band tracking ping-pongs | not built: band tracking is the next issue | model run with a temperature ramp | not run yet: band tracking not built (pending) |
| R7 | a fine code held a whole period cannot settle to 100 ppm | 8.6 fine word, first-order sigma-delta on ckv8 (`rtl/sustep_sdm.sv`); feed-forward in the period domain (`rtl/sustep_gains.sv`) | row `switch_ff` (bench `model`) | not run yet: the model does not yet run the 32 → 24 switch; the `logic` bench's event-model switch locks in 41 periods |
| R8 | integer-N lock is a dead zone | centred bin; no dither; the dead-zone trim (7ff9119): the feed-forward word moves to the mean word written between bursts of ±1 readings, and a burst after 16 quiet periods spreads its kick over 32 periods | row `jitter` (bench `noise`); `switch_ff`; the model's ±1 readings | jitter not run yet: the budget is not built (pending); model at typ on 65a5107: switch_ff 929.5 ns (met), no ±1 reading in the last 2 µs; at 5 ps steps (branch logic-acq, 7ff9119) 609.5 / 589.5 / 389.5 ns at typ / slow / fast; noise-free model only |
| R9 | loop gain at the top of its window; arithmetic in half a period | α = 36/256, ρ = 18/4096 (was 23: phase margin 54.9°); gains computed once per set point in the FREF domain, three bits a period; capture on CKRD | rows `bandwidth`, `phase_margin`, `flow_setup` | sign-off run of 698da96: pm 57.95 / 58.26 / 58.95° and bw 4.69 / 4.48 / 4.48 MHz at typ / slow / fast, met; the ±15% loop gain, printed since ecbd7c3 (`signoff sim ... model --corner typ` on ecbd7c3): 2.94 to 5.79 MHz over N = 18 to 32, outside 3 to 5 at both ends (N = 32 at −15%, N = 18 at +15%), phase margin 56.3° or more (pending, model_gain_spread); the phase-modulation check now agrees with the z-domain model (−2.34 dB, −92.3° against −2.86 dB, −90.5° at 3.7 MHz, N = 24, same run); flow not in the sign-off (pending) |
| R10 | TDC step budget understated | codes 64/128/192; matched flops | rows `tdc_mismatch`, `tdc_corners` | `tdc` without mismatch: 2.54 / 2.98 / 2.13 % at typ/slow/fast (row tdc_corners met); with mismatch: 11.53 % mean + 3σ of 30 samples at typ (row tdc_mismatch met; whole sign-off run of commit 9906e5b) |
| R11 | LOCK qualification pushes relock past 1 µs | LOCK on \|φE\| ≤ 1 step for 32 periods; R_R re-aligned after the new codes act | row `lock_flag` (bench `model`) | not run yet (pending); the `logic` bench's event model: LOCK 46 periods after wake, 41 after 32 → 24 |
| R12 | pure rsil loads cannot cover the range | rsil with a series rhigh segment (`cells/dco_core.sp`) | rows `range_low`, `range_high` at slow and fast; `dco` prints `f_tc_ppm_k` | `dco`: rows met at slow and fast; f at one code moves −135 / −189 / −214 ppm/K (typ/slow/fast), not yet near 0 |

## Second review of the plan (cases 1 to 4)

| case | what | status | run | result now |
|---|---|---|---|---|
| 1 | a set-point change after a temperature drift loads stale calibration | not built yet: set-point change uses the start-up table (drift scaling is part of band tracking and calibration, the next issue); the rule is in `rtl/sustep_loop.sv`'s description and the case is on `signoff/pending` | model run with a temperature ramp, then 32 → 24 | not run yet |
| 2 | N changed during standby breaks the wake sequence | partly built: on wake the logic reads N first and loads that set point's band and gains when N changed (`rtl/sustep_loop.sv`, STBY); the drift measurement against the new set point's prediction is not built (pending) | `logic` bench; model standby run | not run yet for the changed N |
| 3 | the logic clock is enabled before the CML circuits have settled | fixed in `cells/retimer.sp`: CKR, CKRD and ckr_cml held low until bias_ok and ckv8 running, opened while FREF is low | row `case3_ckr_runts` (`loop.ckr_runts`, transistor wake at every corner); `retimer` bench `ckr_runts` | `retimer` bench: 0 runts at typ, slow and fast; the transistor loop's row is pending (the loop does not run yet) |
| 4 | LOCK can stay high with no output clock | fixed in `rtl/sustep_loop.sv` (LOCK cleared asynchronously by STANDBY) and `rtl/sustep_watchdog.sv` (FREF watchdog: four reference periods without CKR outside standby clear LOCK and raise LOL) | row `case4_lock_clear` (`logic.case4_failures`) | `logic` bench: both checks pass (case4_failures = 0) |

## Review of the first loop (R13 to R28)

Runs named here are `signoff sim signoff/sustep.toml BENCH --corner CORNER` of this session's commit unless said
otherwise; "hand run" is a deck run by hand on the same cells at typ, outside the sign-off.

| # | finding | fix in this design | run that shows it | result now |
|---|---|---|---|---|
| R13 | the whole transistor loop cannot be simulated | devices: dco_core 181, dco_buf 49, counter 163, tdc 88, retimer 63, bias 35, out_drv 19: 598 in all (`benches/lib/devices.py`); the deck starts from a power-up (uic: its DC operating point converged by chance), npn13G2 self-heating off in the loop's and read-out's decks, trap and KLU at the default trtol, 10 ps largest step, `xtrtol=7`, rshunt 1 Gohm; the set point measured on the ring loaded by the counter and the TDC; the loop prints `devices`, `steps_per_cycle`, `cpu_s_per_ns` and ends 50.5 periods after LOCK first rises | `loop` (row lock) | not met (attempt 4): the sign-off bench times out at 45 minutes; hand runs at typ now run past the wake and close the loop (docs/failures.md); a run to lock needs some 70 to 90 CPU-minutes (`signoff/pending`, loop_cost) |
| R14 | active power over 60 mW | out_drv 8.95 mW (was 15.4: 1 mA output followers, 0.5 mA pair); dco_buf 7.95 mW (was 11.6: 0.25 mA followers for ckc/ckd, CML preamplifiers for the TDC phases); dco_core 14.98 mW on the bias cell; counter 5.49, retimer 1.95, tdc 0.19, bias 0.37 | each block bench's `power_mw`; row `power` | block benches at typ (`drv` 42bbc20, `tdc` d8f9b31, `dco` b8803ea, `counter` 91d669f): 39.9 mW, plus the logic's 10.9 mW (hand run, plan 3): about 51 mW against 60, with dco_buf over its plan (6); row `power` not measured: the loop bench prints `power_mw` only when locked |
| R15 | standby power over 1 mW | counter: keep-alives from VCC removed, SH outputs AC-coupled (0.031 to 0.051 mW); dco_buf: vref divider 240 kΩ (0.0062 to 0.0084 mW); dco_core 0.040 to 0.061 mW; tdc ≤ 0.3 µW; out_drv ≤ 2 µW; bias 0.2 mW, its own current not yet cut (a cut needs a VDD-to-VCC level shifter and gating, 6 to 8 devices over the cell's 35 and the loop's 600: assessed, not built) | block benches `standby_mw`; row `standby` | blocks at typ: about 0.30 mW (bias 0.206 of it); the standby bench at −40 and 125 C is not built (pending) |
| R16 | DCO drifts −135 to −214 ppm/K | ring loads rppd in parallel with rhigh (19 % of the conductance) on the bias cell; the wake drift measurement is not built | `dco` `f_tc_ppm_k` | `dco` (b8803ea): −34.5 / −3.0 / +40.0 ppm/K (typ / slow / fast): not met at typ and fast; the slope moves with the band (switch on-resistance); row `relock` met in the model bench of the sign-off run of b36cccc (323 / 133 / 333 ns) without the wake drift measurement; a load of rsil, rppd and rhigh and R_copy of the same parts (a trial, docs/failures.md, The DCO's loads and temperature slope) read −10 to −12 ppm/K on the dco bench's fixture and cut the bias's load_mv spread to −3.6 / +4.0 %, but not merged: loaded by dco_buf itself −44.8 / −75.9 / −43.1 ppm/K, and the loop's QOFF deck at slow found no operating point with it (docs/failures.md) |
| R17 | the TDC sees half the planned swing | one CML preamplifier per ring pair, AC-coupled to the SH level; 4u/0.5u sense-amplifier pair | `tdc` `ph_swing_mv`; `tdc_mismatch` on the real chain | `tdc` (d8f9b31): 323 / 279 / 387 mV pp (typ / slow / fast); tdc_mismatch 13.34 % (30 samples, typ, real chain on the bias cell); the offset deck still drives the sense amplifiers through 50 Ω |
| R18 | DCO and TDC rows measured on an ideal bias | the dco and tdc benches run on the bias cell | `dco`, `tdc` on the bias cell | `dco` (b8803ea): rows met at typ, slow, fast; fmax at slow 4.081 GHz, 27.5 % over 3.2; `tdc` (d8f9b31): step error 2.29 / 2.44 / 1.83 %; the bias cell's R_copy still copies the ring's former load (swing about −7 % at slow, +9 % at fast, hand operating points) |
| R19 | QOFF written by the benches | the logic learns QOFF per set point in a state LEARN (`rtl/sustep_qlearn.sv`): the word is offset by LO = Q/8 so that FREF's sixth walks round the DCO period; kept through standby; register 0x02 read-only; `loop` writes no QOFF | `logic` (q0 delay 0 to 1.5 sixths); `readout` with QOFF from the logic | `logic` (fc6e49e): 578 of 578 checks, 0 failures, with q0 delays 0, 0.5, 1.0, 1.5 sixths; `readout` now reads out with the QOFF the logic's rule learns from its captures (`benches/readout/readout_tb.sv`), not yet run to its end (R13) |
| R20 | power-up over-stresses the fine bank; bias_ok never sees the bandgap | bias_ok's discharge waits for the R_copy tap (bandgap up and VCC up) and vbn; power-up sequence stated in the README's pin table | `bias` (`startup_ok`); row `stress` | `bias`: startup_ok 1 at typ, slow, fast from a 1 µs VCC ramp; `bias` on cb3114e (start-up switch beside the leak): startup_ok 1 and VBG within 1% 15.2 / 17.5 / 12.1 ns after a 20 ns VCC ramp (typ / slow / fast); the whole-loop deck ran from power-up through its wake at typ and fast (hand runs of 28dd085's deck); stress not built (pending) |
| R21 | the fine code cannot hold a period within 100 ppm | the sigma-delta steps twice at each ckv8 rise and shows a code each ckv8 half period: 6 updates a reference period at N = 24 (`rtl/sustep_sdm.sv`); the dead-zone trim of R8 (7ff9119) | row `switch_ff`; `logic`; the model's ±1 readings | `logic` (7ff9119): 598 of 598 checks, each word's mean within 1/h of a code (h = 5.97 to 5.99) at N = 24; sign-off run of 1934d8d: switch_ff 789.5 / 1139.5 / 389.5 ns (typ / slow / fast), missed at slow; ±1 readings in the last 2 µs 4 / 0 / 9 |
| R22 | losing the reference is never flagged | a ckv8-clocked watchdog (`rtl/sustep_dcowatch.sv`) clears LOCK and raises LOL when FREF or CKR stops; the FREF one kept | `logic` case | `logic` (fc6e49e): passes; at N = 18 LOCK low and LOL high 66 to 70 ns after the first missing FREF edge |
| R23 | LOCK and LOL can stick | LOCK sets at a count ≥ 31 while low; every clear resets the counter; LOL falls when LOCK rises | `logic` cases | `logic` (fc6e49e): short STANDBY pulse and CKR stopped 8 periods at N = 32 pass |
| R24 | no re-alignment, integrator winds up | a slip, a watchdog event or a fine word clamped 16 periods re-aligns keeping the codes; the integrator holds while clamped; the phase error saturates (±7 sixths into the filter) | `logic` case | `logic` (fc6e49e): 5 missing FREF pulses at N = 24, LOCK again within 1 µs: passes |
| R25 | unknown N opens the loop | NO_SP with tracking kept; wake reads N first; refused writes flag WR_ERR | `logic` cases | `logic` (fc6e49e): N = 17, 33, unprogrammed N, N changed in standby: pass |
| R26 | the logic is 14,400 cells and misses setup | the gains unit computes three bits a FREF period in 20 periods a set point (ccb56bd), its table bit for bit the former's (6,000 write sequences, `make -C benches/logic/gains`) | `flow` | not run (pending); Yosys with flow/synth.tcl's steps: 10,367 cells (was 14,077; the gains unit 4,100, was 7,597), then 13,205 with the feed-forward measurement and the quiet lock (7ff9119; pending, logic_size); the gains' three chained subtractions about 20 ns at slow without wires (OpenSTA) |
| R27 | logic bench checks that cannot fail | every check asserts its precondition; FREF phase and q0 delay swept 0 to 1.5 sixths; LOL counted throughout; RESET_N at three random points of five sequences (seed 27); `checks_run` against `checks_expected` | `logic` `checks_run` | `logic` (fc6e49e): checks_run 578 = checks_expected, failures 0; by hand on copies, the R22, R23, R24 and R25 checks fail on the old rules |
| R28 | read-out and runt counts can miss | `readout` counts an error at 0.5 cycle; `loop` judges runts only when CKR made two edges a reference period after the wake, else fails | `readout`, `loop` | the rules are in the benches; neither bench finishes on the transistor chain yet (both stop as R13 says); one hand run of the read-out with self-heating off on every npn13G2 reached its end with 123 of 128 errors (the old counter slipping 2 or 4 cycles, typ) |

## Review of the second landing (R29 to R51)

Runs named here are `signoff sim signoff/sustep.toml BENCH --corner CORNER` of the commit named in the row.

| # | finding | fix in this design | run that shows it | result now |
|---|---|---|---|---|
| R29 | the specification here lacked its check paragraphs (the two runs, the stand-ins, the tests, the faults); the whole transistor lock costs about 75 CPU-minutes a corner against 45 | row `lock` by the specification's two runs in one bench (`benches/loop.py`): the settling run in the model fitted at the corner, and the whole transistor deck warm-started from the state the logic reached there, read back over the register port (SP_WORD, SP_QOFF, new in `rtl/sustep_spi.sv`) and restored over SPI; `make loop-full` keeps the whole transistor lock outside the sign-off | `loop` at typ, slow, fast; it prints each run's CPU | loop bench of ac44ba4 by hand: the settling run locked at typ, slow and fast; the warm start closed at typ and slow at the lock point (the restored word 0.038 / 0.055% off the code the loop held, once vfb's run divider took out the ring's drift after a wake), every count right, the ring's answer 1.100 / 0.886 of its tuning curve: `locked` = 1 at typ and slow; at fast the deck stopped (R50). Not met at fast (signoff/pending, lock) |
| R30 | power-up lifts cap_cmim-coupled nodes past the sg13_lv limit and freezes the counter after the wake | in the counter (20b5bab): each of its seven nodes behind a cap_cmim is held by a pmos gated by `ten` while the tails are off and let go at the wake, the converter's input at vb, the six SH nodes at VDD (docs/blocks/cml_counter.md, "Hold of the coupled nodes"); the coupled nodes of dco_core, dco_buf and the retimer are not held yet, and the pin table's allowed ramps are not stated | `readout` at slow; row `stress` | the read-out bench's own code at slow on ebb5eb5, run by hand outside signoff's 20-minute time-out (the bench ran out of it: `signoff sim signoff/sustep.toml readout --corner slow --out /tmp/ro_slow` on 20b5bab): the fastest code (3.964 GHz) 0 errors of 64, every period right from the first after the wake; the 3.2 GHz code (3.179 GHz) 1 error, in period 40, 445 ns after the wake: q1 sampled in its transition (docs/failures.md), not the wake; typ on 378f732 (by hand likewise): 0 of 64 at each code; the counter bench at typ (20b5bab's cell): 0 count errors, its SH nodes at VDD (1.19 V) through power-up and standby; row `stress` not built (its standby bench) |
| R31 | the counter's TSPC nodes pass 1.32 V in steady run | not fixed | row `stress`; the counter bench's largest sg13_lv voltage | not run again: 1.427 / 1.370 / 1.477 V (counter bench on 91d669f, signoff/pending) |
| R32 | tails saturate at slow, −40 C, VCC 2.375 V | not fixed: nmos mirror tails for dco_buf's ckc and ckd pairs and the counter's stages 0 and 1 were tried and not kept; dco_buf's ckc and ckd pairs on the ring and out_drv's pair on ckd directly (a trial) lifted those tails but were not kept either (docs/failures.md, The whole loop at fast) | drv, counter and retimer benches at the crossing | `drv` on 962b34f at slow, −40 C, 2.375 V: out_drv's pair tail 0.111 V, dco_buf's ckc tail 0.098 V; on that trial 1.08 / 1.065 / 1.076 V (dco_buf) and 0.865 / 0.863 / 0.831 V (out_drv) at typ / slow / fast and 0.68 V or more at three crossings, rows out_swing and out_duty met, but the loop deck at typ then stopped in the counter's stage-0 tail (hand run); signoff/pending, tail_headroom |
| R33 (`drv`) | `drv` drove out_drv from six B-source sines of 0.4 V pp and an ideal 0.5 mA bias (the real ring swings about 0.2 V pp) | `drv` on the real chain (`benches/drv/drv.sp`): the bias cell, dco_core at the band nearest 3.2 GHz and a fine code set by a probe of the loaded ring, dco_buf's ckd into out_drv, 150 fF a side; `cell` lists bias, dco_core, dco_buf, out_drv. The set-point and QOFF decks (R33's other half) are not changed here | `drv` at typ, slow, fast on 962b34f, and once at slow, −40 C, VCC 2.375 V (`--at temp=-40 --at vcc=2.375`) | rows out_swing and out_duty met at every corner: 424.0 / 390.4 / 481.6 mV, 50.00 % at 3.1997 / 3.2002 / 3.2002 GHz (typ / slow / fast); crossing 376.4 mV, 50.00 %, its tails at 0.11 V Vce (out_drv's pair) and 0.10 V (dco_buf's ckc), under R32's 0.3 V; bench 190 to 245 CPU-s a corner; under mismatch (typ, five seeds by hand) the duty spreads by σ 1.92 % (47.80 to 52.73 %), from the ring's offset and dco_buf's e0/e3 followers: open |
| R34 | the DCO's loads are not the specified rsil; the bias copies a load that is gone | not fixed | `dco` at every corner; the bias bench's unit current | not run again (signoff/pending, bias_copy_load); a load of rsil, rppd and rhigh and R_copy of the same parts (a trial, docs/failures.md, The DCO's loads and temperature slope) read −10 to −12 ppm/K on the dco bench's fixture and cut the bias's load_mv spread to −3.6 / +4.0 %, but not merged: loaded by dco_buf itself −44.8 / −75.9 / −43.1 ppm/K, and the loop's QOFF deck at slow found no operating point with it (docs/failures.md) |
| R35 | switches other than 32 → 24 miss 1 µs | the bench: run C, beside runs A and B, switches between set points 18, 23, 28 and 32, every ordered pair once after a first load of each, FREF's phase stepped 0.382 TDC step at each (`switch_A_B_ns`, `switch_A_B_lock_ns`, `switch_all_max_ns`); the logic's calibration per set point over M ≥ 2048 periods and the mid-step re-align (R47) are not built | `model` at typ, slow, fast on 180354e (branch model-fit; `--out build/sim_model_CORNER`; before: 6123322) | not fixed: switch_all_max_ns 1359.5 / 709.5 / 829.5 ns (typ / slow / fast); at typ 28 → 32, 18 → 28 and 23 → 32 take 1129.5, 1359.5 and 1249.5 ns, each ended by a late −1 burst that kicks a period by 260 to 716 ppm; LOCK 423.5 ns after every switch; the row's 32 → 24 now 1339.5 / 729.5 / 389.5 ns (typ missed, was 789.5) |
| R36 | the z-domain latency is half a ckv8 period short | `latency()` and `latency_worst()` end at the fall of ckv8 after its third rise after CKRD's fall, where the sigma-delta shows the code; the z-domain takes the longer of that bound and the longest latency measured at the code change at that N (runs A and C) | rows `bandwidth`, `phase_margin`: `model` at typ, slow, fast on 180354e (branch model-fit; `--out build/sim_model_CORNER`; before: 6123322) | met, closer: 4.9586 / 4.6651 / 4.6680 MHz and 55.981 / 56.546 / 57.374° (were 4.6880 / 4.4545 / 3.5139 MHz and 57.937 / 58.407 / 59.102°); N = 18 at typ 55.98° and 4.959 MHz as the review computed; the phase-modulation check −92.5° run, −91.1° z-domain (typ); at 1.15 times the gain 6.12 MHz and 54.09° (typ); RHO 16 would give 57.26 / 57.94 / 58.79° (z-domain on these runs' fits, docs/blocks/model.md) |
| R37 | the temperature law is one-sided; the relock time is a preset; 8 digits | quadratic law through the corner and two more temperatures (`model/dco.va` tc, tc2); relock toward the larger drift; periods printed and the loop's data written with 12 digits; bias_ok's delay and the ring's restart are not fitted yet (`model/bias.sp`'s 40 ns, a ring at full amplitude at once) | row `relock`: `model` at typ, slow, fast on 180354e (branch model-fit; `--out build/sim_model_CORNER`; before: 6123322) | met, 303 / 133 / 133 ns (≤ 600; stretch 300 missed at typ): at typ +55.2 ppm/K to 7 C against +16.5 to 47 C, the relock to 7 C 283 ns and back 303 (was 133 to 47 C); slow and fast have one side inside −40..125 C (−39.0 and −26.4 ppm/K, curvature from 40 C away), 133 ns, still the preset bias_ok delay plus the align sequence |
| R38 | no reset test fails on an unknown output; LOCK was X from the wake for 44 ns and MISO until the first frame ended after a power-up with STANDBY and CSN high | LOCK and its counter cleared by RESET_N alone, STANDBY and the watchdogs through a flag set at once (`rtl/sustep_loop.sv`); the register port's frame flops and MISO cleared by RESET_N alone (`rtl/sustep_spi.sv`) | `logic`: the reset test (STANDBY and CSN high from time 0, RESET_N pulsed, each of the eight outputs compared with X to the first lock), a check an output and `reset_unknown_outputs` | `signoff sim signoff/sustep.toml logic` on e85cf3c: reset_unknown_outputs = 0, failures = 0 of 654 checks; the same bench on the rtl/ of 6123322 (hand run): 2 (LOCK unknown at 90 samples, MISO at 918) |
| R39 | the logic is 13,205 cells against 5,000 | the loop filter's integral term kept as I·sum and stepped by I times the integrator's step, its products as shifted gains; one 10-bit phase-difference register; negations folded into adders; the gains' Horner digits as 3-bit products; the same bits at every port (the logic bench's per-period trace identical to e85cf3c's) | the logic bench's cell count; `flow` | 11,708 cells and 1,418 flops at faf7a6d (Yosys with flow/synth.tcl's steps; 14,085 at e85cf3c); logic bench 654 of 654 checks, model at typ and slow with every row as before, loop at typ locked (power 52.66 mW, the logic's 12.4); still over 5,000 (signoff/pending, logic_size) |
| R40 | band search, two-point calibration, band tracking and the wake drift measurement are not built | not built | rows `bandwidth`, `phase_margin` after the logic's own calibration | not run yet (signoff/pending: band_search, band_tracking, standby_drift) |
| R41 | a 25 to 30 ns STANDBY pulse raises a false LOL | the FREF watchdog arms on the second CKR toggle after reset or standby, as the DCO watchdog does (`rtl/sustep_watchdog.sv`) | `logic`: STANDBY pulses of 5 to 60 ns (5 ns steps) at ten FREF phases 1 ns apart, locked at N = 32, LOL rises counted throughout | same run on e85cf3c: no LOL rise in the 120 cases, LOCK again within 1 µs of each; rtl/ of 6123322: LOL rose in 3 of 10 phases at 25 ns and 3 at 30 ns |
| R42 | the first register frame after reset is lost; the bench's first frame wrote ALPHA's reset value; a cut STATUS read cleared WR_ERR | frame flops cleared by RESET_N alone, a frame started by a flag CSN sets; WR_ERR cleared at a STATUS read's 24th SCLK rise; rises after the 24th ignored (a 32-rise frame wrote again) | `logic`: the first frame writes ALPHA a5 and reads it back; STATUS reads cut after 9 and 23 bits, then whole reads; a 32-rise write frame | same run on e85cf3c: all pass in the 16 main runs (signoff/pending's spi_first_frame removed); rtl/ of 6123322: the first write lost, WR_ERR cleared by the cut reads in all 16 runs |
| R43 | the project's own measurements have no tests | `tests/` (pytest, 154 tests): known-answer signals tight enough to catch a factor of 2 or a swapped edge or sign, worst-of choices in both orders, missing and garbled inputs; `make test` runs them before the sign-off | `make unit` | 154 passed (commit 3ca16b6); 27 deliberate one-line mistakes in a scratch copy of the code each failed a test (not kept); two bugs found and fixed (docs/failures.md) |
| R44 | the ten-period transistor check could pass a loop that does nothing | the error is a 100 ps FREF step after the warm start's loop has closed and its lock-point walk is done; every closed period's count is judged against the DCO's edges counted from the waveform; the ring's frequency change, period by period from its edges, against K_DCO times the mean fine code's change (ratio within 0.7 to 1.3, sign against the error); the check asserts the error was read first | `loop` at every corner | loop bench of ac44ba4 at typ / slow: 0 / 0 count errors, first reading after the step 2 / 1, |phase error| at most 0 / 1 in the four periods before it, frequency change 1.100 / 0.886 of K_DCO times the code change, in the right direction; fast stopped (R50); the planted patch reversing the fine bank is not built (signoff/pending, faults) |
| R45 | the 1 µs phase-step comparison does not fit one transistor run with the lock check | the comparison is in the loop bench's own transistor run, on the warm start: `make agreement` runs it 1 µs after the step against the model warm-started from the same read-back | `make agreement` (benches/loop/full.toml) | `make agreement` at typ on ac44ba4: no value, the transistor deck stopped with "timestep too small" in the bias cell's bandgap at 1092 ns, 33 periods after the step; the loop bench's ten periods after the step differ by 27.5 ps of a 93.9 ps peak at typ and 27.6 of 95.5 at slow (29%); at 240ca9c, typ, 86.26 over the microsecond. Not met |
| R46 | rsil loads cannot meet 30 ppm/K | the device budget counts MOSFETs, HBTs and kit resistors, not cap_cmim (`benches/lib/devices.py`): 546 in the loop deck (539 before the counter's hold devices); the model's temperature law is quadratic at each corner (dcc3733, 180354e); the loads are unchanged (R34) | `dco` slope; rows `relock`, `lock_flag` | the model bench measures both sides: at typ +55.2 ppm/K to 7 C and +16.5 to 47 C; relock 303 / 133 / 133 ns and lock_flag 653.5 ns at every corner (R37's runs on 180354e); the circuit change is not made |
| R47 | feed-forward residuals of tens of kHz fail 100 ppm through the zero bin | not built (the per-set-point calibration over M ≥ 2048) | the model bench's switches between four set points | run C (R35) on 180354e: the worst switch 1359.5 / 709.5 / 829.5 ns at typ / slow / fast (on dcc3733, with a longer first-load tour: 1099.5 / 1329.5 / 979.5); row switch_ff (32 → 24, run A) in the whole sign-off run of 07e41c3: 919.5 ns at worst (fast), met at every corner, with the calibration still not built |
| R48 | the loop bench cannot show a lock it reaches | `make loop-full`: the whole transistor lock runs until LOCK has held 50.5 periods, at most 300 periods after the wake | `make loop-full` at typ | `make loop-full` on 8da52bb (the circuits of ac44ba4), typ and slow: the whole transistor lock from the table alone, QOFF learned on transistors, LOCK 799.1 / 1139.1 ns after the wake and held 50.5 periods with \|phase error\| ≤ 1 (`full_locked` = 1), 3152 / 3625 CPU-s; fast not run (R50) |
| R49 | on transistors the locked loop hunts | the warm start prints its ±1 readings before the step (`warm_pm1_before`); a cause found: the ring drifts by about 1% over the first few hundred ns after a wake, so a word taken from an early count is off the ring (docs/failures.md) | `loop`, `make agreement` | loop bench of ac44ba4: ±1 readings before the step 10 / 11 at typ / slow. With the ring's drift after a wake gone (vfb's run divider) the phase reads +1 to +2 sixths at typ and up to +4 at slow through the lock-point walk after the loop closes, where the model reads 0 or −1, then 0 with a ±1 reading about one period in three; the walk's word pulses move the ring by another amount than their sixth, not traced further (signoff/pending, warm_gain_ratio) |
| R50 | at fast the whole transistor loop stops | not fixed (R32's headroom) | `loop` at fast | eleven hand runs of 07e41c3's fast deck, each changed one way (docs/failures.md, "The whole loop at fast"): every stop comes 8 to 18 ns after the set point loads; with dco_buf's and out_drv's tails lifted the deck stopped at the logic's bridge into a fine line, with 500 Ω or 2 kΩ in the fine lines in the fine bank or the counter's stage-0 tail; only xmu = 0.4, which moves the ring 3.8 %, ran on; not fixed |
| R51 | at slow the whole transistor loop slips for over a microsecond before it pulls in | the loop's table from the ring loaded as in the loop and counted 250 to 280 ns after the wake; the pull-in from the phase's slope is not built | `loop` at slow | loop bench of ac44ba4 at slow: closed 169 ns after the wake with no slip in the 44 periods to the step, the word 0.055% off the code the loop held (0.38% before vfb's run divider); with the earlier table (counted 25 to 55 ns after the wake) the word was 2.6% off and the loop slipped every few periods for a microsecond (docs/failures.md); the pull-in from the phase's slope is not built; `make loop-full` at slow (8da52bb): the whole transistor lock closed and pulled in with no slip (\|phase error\| at most 2 while closed) and LOCK rose 1139.1 ns after the wake |
