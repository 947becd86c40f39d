# SUSTEP review table

Each finding of the plan's design review (the brief's "SUSTEP design review of the plan", R1 to R12) and each
case of the second review of the plan (issue 4, cases 1 to 4), with the run that shows it fixed and that run's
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

## Second review (issue 4)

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
| R16 | DCO drifts −135 to −214 ppm/K | ring loads rppd in parallel with rhigh (19 % of the conductance) on the bias cell; the wake drift measurement is not built | `dco` `f_tc_ppm_k` | `dco` (b8803ea): −34.5 / −3.0 / +40.0 ppm/K (typ / slow / fast): not met at typ and fast; the slope moves with the band (switch on-resistance); row `relock` met in the model bench of the sign-off run of b36cccc (323 / 133 / 333 ns) without the wake drift measurement |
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

Rows the model bench shows. Runs: `signoff sim signoff/sustep.toml model --corner CORNER --out build/sim_model_CORNER`
on 180354e, typ, slow and fast (docs/blocks/model.md, "Results now"); before: the same on 6123322.

| # | finding | fix in this design | run that shows it | result now |
|---|---|---|---|---|
| R35 | switches other than 32 → 24 miss 1 µs | the bench: run C, beside runs A and B, switches between set points 18, 23, 28 and 32, every ordered pair once after a first load of each, FREF's phase stepped 0.382 TDC step at each (`switch_A_B_ns`, `switch_A_B_lock_ns`, `switch_all_max_ns`); the logic's calibration per set point over M ≥ 2048 periods and the mid-step re-align (R47) are not built | `model` at typ, slow, fast | not fixed: switch_all_max_ns 1359.5 / 709.5 / 829.5 ns (typ / slow / fast); at typ 28 → 32, 18 → 28 and 23 → 32 take 1129.5, 1359.5 and 1249.5 ns, each ended by a late −1 burst that kicks a period by 260 to 716 ppm; LOCK 423.5 ns after every switch; the row's 32 → 24 now 1339.5 / 729.5 / 389.5 ns (typ missed, was 789.5) |
| R36 | the z-domain latency is half a ckv8 period short | `latency()` and `latency_worst()` end at the fall of ckv8 after its third rise after CKRD's fall, where the sigma-delta shows the code; the z-domain takes the longer of that bound and the longest latency measured at the code change at that N (runs A and C) | rows `bandwidth`, `phase_margin` | met, closer: 4.9586 / 4.6651 / 4.6680 MHz and 55.981 / 56.546 / 57.374° (were 4.6880 / 4.4545 / 3.5139 MHz and 57.937 / 58.407 / 59.102°); N = 18 at typ 55.98° and 4.959 MHz as the review computed; the phase-modulation check −92.5° run, −91.1° z-domain (typ); at 1.15 times the gain 6.12 MHz and 54.09° (typ); RHO 16 would give 57.26 / 57.94 / 58.79° (z-domain on these runs' fits, docs/blocks/model.md) |
| R37 | the temperature law is one-sided; the relock time is a preset; 8 digits | quadratic law through the corner and two more temperatures (`model/dco.va` tc, tc2); relock toward the larger drift; periods printed and the loop's data written with 12 digits; bias_ok's delay and the ring's restart are not fitted yet (`model/bias.sp`'s 40 ns, a ring at full amplitude at once) | row `relock` | met, 303 / 133 / 133 ns (≤ 600; stretch 300 missed at typ): at typ +55.2 ppm/K to 7 C against +16.5 to 47 C, the relock to 7 C 283 ns and back 303 (was 133 to 47 C); slow and fast have one side inside −40..125 C (−39.0 and −26.4 ppm/K, curvature from 40 C away), 133 ns, still the preset bias_ok delay plus the align sequence |
