# SUSTEP datasheet (first cut)

SUSTEP is an all-digital PLL on IHP SG13G2: 1.8 to 3.2 GHz (N = 18 to 32 from 100 MHz) for a 6.4 Gb/s-per-pin
DRAM PHY. This page gathers the figures of each block's bench and of the loops; each figure names the run that
made it. Every analog figure is from schematics with estimated wire loads: nothing is drawn yet.
The limits are the specification's (`signoff/sustep.limits.toml`); what is not met is on `signoff/pending`.

## Blocks

Each block has its own section with its circuit, its sizing reasons and its bench's figures at typ, slow and
fast:

| block | section | bench | its figures' run |
|---|---|---|---|
| dco_core | `docs/blocks/dco_core.md` (tuning curves: `docs/img/dco_tuning_typ.png`) | `dco` | `signoff sim signoff/sustep.toml dco --corner C` |
| dco_buf | `docs/blocks/dco_buf.md` | `drv` | `signoff sim signoff/sustep.toml drv --corner C` |
| out_drv | `docs/blocks/out_drv.md` | `drv` | same |
| cml_counter | `docs/blocks/cml_counter.md` | `counter` | `signoff sim signoff/sustep.toml counter --corner C` |
| tdc | `docs/blocks/tdc.md` | `tdc` | `signoff sim signoff/sustep.toml tdc --corner C` |
| retimer, bias | `docs/blocks/retimer.md`, `docs/blocks/bias.md` | `retimer` | `signoff sim signoff/sustep.toml retimer --corner C` |
| logic | `docs/blocks.md` (ports, register map), `rtl/` | `logic` | `python3 benches/logic.py` |
| behavioural loop | `docs/blocks/model.md` (lock transient: `docs/blocks/model_lock.png`) | `model` | `signoff sim signoff/sustep.toml model --corner C` |

![DCO tuning curves at typ](img/dco_tuning_typ.png)

The tuning curves above are from the dco bench at typ in the sign-off run of b36cccc (on the bias cell), drawn by
`python3 benches/dco.py --plot RUN_FOLDER/tuning.csv docs/img/dco_tuning_typ.png`.

## The DCO at a glance (bench `dco`, schematic, on the bias cell)

From `signoff sim signoff/sustep.toml dco --corner C --samples 0` on b8803ea (`docs/blocks/dco_core.md`).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, GHz | 1.2449 | 1.0354 | 1.5648 | ≤ 1.8 |
| highest frequency, GHz | 4.7550 | 4.0813 | 5.6466 | ≥ 3.2 (plan: 4.0 at slow) |
| least band overlap, % | 31.44 | 26.42 | 38.34 | ≥ 20 |
| largest fine step near 3.2 GHz, MHz | 1.653 | 1.742 | 1.586 | ≤ 2 |
| frequency slope near 3.2 GHz, ppm/K | −34.5 | −3.0 | +40.0 | plan \|TC\| ≤ 30 (R16) |
| power, mW | 14.98 | 11.91 | 19.86 | plan 15 at typ |

## The TDC (bench `tdc`: DCO core, phase buffers and TDC at 3.2 GHz on the bias cell, fine codes 64, 128, 192)

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| largest step error, no mismatch, % | 2.29 | 2.44 | 1.83 | ≤ 15 |
| largest step error, mean + 3σ of 30 mismatch samples, % | 13.34 | | | ≤ 15 |
| least phase swing at the sense-amplifier inputs, mV pp | 323 | 279 | 387 | plan ≥ 250 (R17) |
| dco_buf power, mW | 7.95 | 6.33 | 10.52 | plan 6 at typ |

Six sense-amplifier flops (three for the thermometer, three for q0, q0b, q1) behind one CML preamplifier per ring
pair; 88 + 49 kit devices. Figures: `signoff sim signoff/sustep.toml tdc --corner C --samples 0` on d8f9b31, and
`--samples 30 -j 1` at typ for the mismatch row (`docs/blocks/tdc.md`, `docs/blocks/dco_buf.md`).

## The output (bench `drv`: bias, dco_core, dco_buf and out_drv at 3.2 GHz into 150 fF a side)

From `signoff sim signoff/sustep.toml drv --corner C` on 962b34f: the ring at the code nearest 3.2 GHz
(3.1997 / 3.2002 / 3.2002 GHz), every tail on the bias cell (`docs/blocks/out_drv.md`).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| single-ended swing, mV | 424.0 | 390.4 | 481.6 | ≥ 250 |
| duty cycle, % | 50.00 | 50.00 | 50.00 | 47 to 53 |
| out_drv power, mW | 8.76 | 6.95 | 11.61 | plan 10 at typ |

Under mismatch (typ, five seeds by hand) the duty spreads by σ 1.92 % (47.80 to 52.73 %), still open
(`docs/blocks/out_drv.md`, Duty under mismatch).

## The logic (bench `logic`: `rtl/` against an event model of the analog blocks)

From `python3 benches/logic.py` on the RTL of b36cccc: 578 of 578 checks run, 0 failures; each case below at q0
delays 0 to 1.5 sixths and FREF phases 0 to 1.5 sixths (the figures quoted are at q0 0, FREF 0).

| case | result |
|---|---|
| lock at N = 32 after a wake with a preloaded set point (QOFF learnt) | LOCK 63 reference periods after STANDBY falls; \|phase error\| ≤ 1 step over the next 50 periods |
| 3-sixth reference phase step | LOCK fell and rose again in 33 periods, LOL low |
| set-point change 32 → 24 | LOCK falls within 8 periods without LOL, high again 55 periods after the change |
| STANDBY (review case 4), also a 2 ns pulse | LOCK cleared at once; after the pulse LOCK again in 32 periods |
| CKR or FREF stopped 8 periods (R23, R22) | LOCK low and LOL high within 8 reference periods (34 and 39 ns; 66 ns for FREF at N = 18) |
| N changed in standby, or unprogrammed N at wake (R25) | wake loads N = 32 with its learned QOFF kept (45 periods to LOCK); NO_SP set and the loop locks on N = 32 (44 periods) |

## The loops

The behavioural loop (Verilog-A DCO fitted per band to the transistor DCO at each corner, the TDC's thresholds,
the counter's and retimer's delays measured on the cells, the logic by d_cosim) locks at N = 32, relocks after a
standby with a 20 C step and switches 32 → 24 at typ, slow and fast (`signoff sim signoff/sustep.toml model
--corner C`; `docs/blocks/model.md`). In the whole sign-off run of f4d0626 (the README's results table) each of its
rows is met at typ, slow and fast: bandwidth 4.534 to 4.972 MHz (limit 3 to 5), phase margin 55.79 to 57.08°
(limit 55), relock 133 to 353 ns (limit 600), lock_flag 653.5 to 663 ns (limit 1000) and switch_ff 619.5 to 919.5
ns (limit 1000); each row's worst is at typ, switch_ff's at fast.

The loop at N = 32 is shown by the specification's two runs, one bench (`benches/loop.py`, `make loop` at typ):
the settling run in the behavioural loop fitted at the corner (the ring's five codes in the loop's band counted
on the ring loaded as in the loop, 250 to 280 ns after its wake), from the preset codes to LOCK and 50 held
periods, whose kept word and QOFF are read back over the register port; and the whole transistor deck (546 kit
devices) warm-started from that state, closed, then a 100 ps reference step and ten periods. The ten periods
must read every count right against the DCO's edges and move the ring's frequency, period by period from its
edges, against the error by K_DCO times the code change (ratio 0.7 to 1.3).

Figures of `signoff sim signoff/sustep.toml loop --corner C` on ac44ba4 (run by hand, outside a whole sign-off
run), typ / slow / fast:

| figure | typ | slow | fast |
|---|---|---|---|
| band, settled ring at fine 128 (GHz) | 26, 3.2850 | 28, 3.1838 | 21, 3.1396 |
| settling run (model): LOCK after the wake, locked over 50 periods | 1189 ns, 1 | 1089 ns, 1 | 1199 ns, 1 |
| model's largest \|phase error\| after its 78 ps step (steps) | 2 | 1 | 2 |
| warm start: loop closed after the wake | 169 ns | 169 ns | stopped at 475.5 ns ("timestep too small" in dco_buf's ckc tail) |
| largest \|phase error\| in the 4 periods before the step (steps) | 0 | 1 | – |
| first reading after the 100 ps step (steps) | 2 | 1 | – |
| count errors against the DCO's edges (largest deviation) | 0 (1.50 sixths) | 0 (0.88 sixth) | – |
| ring's frequency change against K_DCO × code change | 1.100 | 0.886 | – |
| restored word off the code the loop holds | 0.038 % | −0.055 % | – |
| ±1 readings in the closed periods before the step | 10 | 11 | – |
| locked (both runs) | 1 | 1 | – |
| both supplies over the last periods; logic (OpenSTA) | 40.26 mW; 17.47 mW | 32.07 mW; 18.13 mW | – |
| power_mw (row power, typ only) | 57.73 mW | 50.2 mW | – |
| CKR pulses under 3 ns | 0 | 0 | – |
| transistor run | 1827 CPU-s | 1747 CPU-s | – |

At typ and slow the warm start holds the lock point, reads every count right and moves the ring the right way by
about its tuning curve. Before vfb's run divider in dco_core (3ca16b6) the ring drifted for some hundreds of ns
after a wake, the model's word was 0.32 / 0.38% off the ring when the loop closed, and the loop sat 2 and up to 5
steps off the lock point (`docs/failures.md`). At fast the deck stops in dco_buf's ckc tail as the fine code jumps
to the restored word (review R32, R50; signoff/pending, lock and tail_headroom).

![The loop's two runs at typ](img/lock_typ.png)

The loop bench's two runs at typ on ac44ba4 (`python3 docs/plots.py lock RUN_FOLDER` on that run's folder).

## Crossings

The sign-off's three corners move every parameter together: slow is ss with slow passives and HBTs, hot, at low
supply; fast is ff with fast passives and HBTs, cold, at high supply. The specification's ranges also allow
crossings of them, and it asks for each block's shortest bench to be run once at those, outside CI, before the
corners count as closed. `signoff/crossings.toml` defines four such corners on the sign-off's own cells and
benches (both configurations include `signoff/sustep.benches.toml`; the crossings carry no limit and are not part
of `make test`):

| corner | MOS | temperature | VDD | VCC | res, cap | hbt |
|---|---|---|---|---|---|---|
| `slow_cold`: slow transistors cold at low supply | ss | −40 C | 1.14 V | 2.375 V | wcs | wcs |
| `fast_hot`: fast transistors hot at low supply | ff | 125 C | 1.14 V | 2.375 V | bcs | bcs |
| `slow_fast_rc`: slow transistors, fast passives | ss | 27 C | 1.2 V | 2.5 V | bcs | wcs |
| `fast_slow_rc`: fast transistors, slow passives | ff | 27 C | 1.2 V | 2.5 V | wcs | bcs |

Each figure below was made by `signoff sim signoff/crossings.toml BENCH --corner CORNER --out DIR` (the tdc bench
with `--samples 0`, so no mismatch sample was run) on commit 662e4ad, whose circuits and benches are those of
ac44ba4, one run a bench and corner. The rows are the specification's rows for that bench (`dco`: range_low,
range_high, band_overlap, fine_step; `tdc`: tdc_corners; `drv`: out_swing, out_duty), compared by hand with
the printed figures. The bias, counter and retimer benches have no row of their own: for them the table says
whether the bench ran to its end and passed its own checks. The drv bench is the only one that prints tail
headroom (review R32 wants 0.3 V of Vce on every tail); the counter and retimer benches print none, so R32's
check on those two blocks is not covered by these runs.

| crossing | bench | key figures | rows | run (command, commit) |
|---|---|---|---|---|
| slow_cold | dco | fmin 1.0329 GHz, fmax 4.2737 GHz, overlap 21.15 %, fine step 1.602 MHz; slope −201.8 ppm/K (−40 to −20 C); wake drift 7911 / 1242 ppm at 30 / 90 ns | all four met | `signoff sim signoff/crossings.toml dco --corner slow_cold`, 662e4ad |
| slow_cold | bias | unit 398.8 µA, vbn 1.221 V, bias_ok 48.3 ns after STANDBY falls, startup_ok 1; bias_ok high during the VDD ramp (`pu_bias_ok_vcc_v` 0.000 V, below) | no row; ran to its end; the power-up flag pulse is listed | `signoff sim signoff/crossings.toml bias --corner slow_cold`, 662e4ad |
| slow_cold | counter | 0 errors at 3.2 GHz, 2 at 4.6 GHz (`fmax_ghz` 0); ripple 739 ps; lv_max_v 1.43 V | no row; its own top-rate check failed | `signoff sim signoff/crossings.toml counter --corner slow_cold`, 662e4ad |
| slow_cold | retimer | bench stopped: 13 rising and 13 falling ckr_cml edges while running, 15 needed; CKR ran before bias_ok after the second wake (below) | no row; failed | `signoff sim signoff/crossings.toml retimer --corner slow_cold`, 662e4ad |
| slow_cold | drv | 3.2003 GHz, swing 376.4 mV, duty 50.00 %; tail Vce out_drv 0.110 V, dco_buf 0.098 V; ring's top 4.186 GHz | out_swing, out_duty met; R32's 0.3 V missed | `signoff sim signoff/crossings.toml drv --corner slow_cold`, 662e4ad |
| slow_cold | tdc | step error 2.52 %, least phase swing 285 mV | tdc_corners met | `signoff sim signoff/crossings.toml tdc --corner slow_cold --samples 0`, 662e4ad |
| fast_hot | dco | fmin 1.6128 GHz, fmax 5.4941 GHz, overlap 38.34 %, fine step 1.424 MHz; slope +252.5 ppm/K (105 to 125 C); wake drift 1805 / 103 ppm | all four met | `signoff sim signoff/crossings.toml dco --corner fast_hot`, 662e4ad |
| fast_hot | bias | unit 623.9 µA, vbn 1.227 V, bias_ok 16.7 ns, startup_ok 1; bias_ok rises on power-up at VCC 1.388 V | no row; ran to its end | `signoff sim signoff/crossings.toml bias --corner fast_hot`, 662e4ad |
| fast_hot | counter | could not run: no operating point in its power-up deck ("Transient op failed, timestep too small") | no row; no figure | `signoff sim signoff/crossings.toml counter --corner fast_hot`, 662e4ad |
| fast_hot | retimer | could not run: no operating point | no row; no figure | `signoff sim signoff/crossings.toml retimer --corner fast_hot`, 662e4ad |
| fast_hot | drv | 3.2001 GHz, swing 486.7 mV, duty 50.00 %; tail Vce out_drv 0.204 V, dco_buf 0.216 V; ring's top 5.432 GHz | out_swing, out_duty met; R32's 0.3 V missed | `signoff sim signoff/crossings.toml drv --corner fast_hot`, 662e4ad |
| fast_hot | tdc | step error 1.77 %, least phase swing 354 mV | tdc_corners met | `signoff sim signoff/crossings.toml tdc --corner fast_hot --samples 0`, 662e4ad |
| slow_fast_rc | dco | fmin 1.5523 GHz, fmax 5.4237 GHz, overlap 28.71 %, fine step 1.219 MHz; slope +116 ppm/K (27 to 47 C), +81.5 (7 to 27 C); wake drift 3101 / 213 ppm | all four met | `signoff sim signoff/crossings.toml dco --corner slow_fast_rc`, 662e4ad |
| slow_fast_rc | bias | unit 629.7 µA, vbn 1.319 V, bias_ok 21.8 ns, startup_ok 1 | no row; ran to its end | `signoff sim signoff/crossings.toml bias --corner slow_fast_rc`, 662e4ad |
| slow_fast_rc | counter | 0 errors at 3.2 and at 4.6 GHz; ripple 639 ps; lv_max_v 1.522 V | no row; its checks passed (lv_max_v over row stress's 1.32 V, as at every sign-off corner) | `signoff sim signoff/crossings.toml counter --corner slow_fast_rc`, 662e4ad |
| slow_fast_rc | retimer | could not run: no operating point | no row; no figure | `signoff sim signoff/crossings.toml retimer --corner slow_fast_rc`, 662e4ad |
| slow_fast_rc | drv | 3.2006 GHz, swing 495.9 mV, duty 50.00 %; tail Vce out_drv 0.135 V, dco_buf 0.133 V; ring's top 5.315 GHz | out_swing, out_duty met; R32's 0.3 V missed | `signoff sim signoff/crossings.toml drv --corner slow_fast_rc`, 662e4ad |
| slow_fast_rc | tdc | step error 1.96 %, least phase swing 388 mV | tdc_corners met | `signoff sim signoff/crossings.toml tdc --corner slow_fast_rc --samples 0`, 662e4ad |
| fast_slow_rc | dco | fmin 1.0298 GHz, fmax 4.2533 GHz, overlap 33.85 %, fine step 2.129 MHz (the carry 191 → 192; mean step 1.493); slope −133.5 ppm/K (7 to 27 C), −114.7 (27 to 47 C); wake drift 3074 / 421 ppm | range_low, range_high, band_overlap met; fine_step (≤ 2 MHz) missed | `signoff sim signoff/crossings.toml dco --corner fast_slow_rc`, 662e4ad |
| fast_slow_rc | bias | unit 452.9 µA, vbn 1.186 V, bias_ok 39.8 ns, startup_ok 1; vbn moves 138 mV at a switching event | no row; ran to its end | `signoff sim signoff/crossings.toml bias --corner fast_slow_rc`, 662e4ad |
| fast_slow_rc | counter | 0 errors at 3.2 and at 7 GHz; ripple 447 ps; setup slack 86 ps; lv_max_v 1.41 V | no row; its checks passed (lv_max_v as above) | `signoff sim signoff/crossings.toml counter --corner fast_slow_rc`, 662e4ad |
| fast_slow_rc | retimer | could not run: no operating point | no row; no figure | `signoff sim signoff/crossings.toml retimer --corner fast_slow_rc`, 662e4ad |
| fast_slow_rc | drv | 3.2003 GHz, swing 377.9 mV, duty 50.00 %; tail Vce out_drv 0.371 V, dco_buf 0.361 V; ring's top 4.218 GHz (`ph_skew_top_ps` 156.6 is a fault of the bench's reading, below) | out_swing, out_duty met; R32's 0.3 V met | `signoff sim signoff/crossings.toml drv --corner fast_slow_rc`, 662e4ad |
| fast_slow_rc | tdc | step error 2.64 %, least phase swing 278 mV | tdc_corners met | `signoff sim signoff/crossings.toml tdc --corner fast_slow_rc --samples 0`, 662e4ad |

The DCO, TDC and output rows hold at every crossing except one: at fast transistors with slow passives the fine
step at the carry 191 → 192 is 2.129 MHz, over the 2 MHz of row fine_step. The output meets its rows everywhere,
but out_drv's and dco_buf's tails keep under R32's 0.3 V of Vce at three of the four crossings, the passives
crossing with slow HBTs (0.13 V at 27 C and nominal supplies) among them. The counter counts 3.2 GHz wherever its
bench runs, but at slow and cold it fails its own 4.6 GHz check (the ring's top there is 4.19 GHz).

The retimer is the weakest block at the crossings. At slow and cold its bench stopped on its own check, and the
run's waveform, read by hand, shows CKR running for four pulses after the second wake before bias_ok rose, which
review case 3 forbids. A hand run of that deck with the enable latch's node saved (ngspice on the run folder's
`retimer_bench.sp`, 662e4ad) shows why: its PMOS pass pulls `en` down only to 0.63 V there, so the enable never
closes and CKR stays high through standby. At the other three crossings its deck found no operating point,
and the counter's power-up deck found none at fast and hot; those benches gave no figure there. For reference,
the retimer bench ran to its end at typ on the same commit (`signoff sim signoff/sustep.toml retimer --corner typ`, 662e4ad: 17 CKR
pulses, none before bias_ok, bias_ok 30.07 ns after the wake), and so did the counter bench at fast
(`signoff sim signoff/sustep.toml counter --corner fast`, 662e4ad: no count error at 3.2 or 7 GHz).

At slow and cold the bias bench's power-up run reads bias_ok high with VCC still at 0. A hand run of that
bench's power-up deck with two more nodes written (ngspice on the run folder's `bias_pu.sp`, 662e4ad) shows a
pulse of bias_ok (0.82 V at 0.1 µs) while VDD ramps, gone by 0.127 µs, and the flag's real rise at about 1.0 µs
with VCC at 1.90 V. At the sign-off's slow corner (hot) the same bench reads no such pulse: bias_ok rises on
power-up with VCC at 1.623 V (`signoff sim signoff/sustep.toml bias --corner slow`, 662e4ad). The drv bench's `ph_skew_top_ps` of 156.6 ps at fast transistors with slow passives is a
fault of its reading: the top-code waveform of that run gives 1.44 ps by hand. `docs/failures.md` ("The
crossings") has each failure with its likely cause, and `signoff/pending` lists each under a `crossing_` key.
The mismatch row of the TDC and the read-out, loop and model benches were not run at the crossings.

## Simulation

Benches run ngspice 45 with one thread, the kit's models from the sign-off header, trapezoidal integration
(`reltol=1e-3`). The `dco` bench holds about 50 steps a DCO cycle. The loop's decks (`benches/lib/tune.py`: the
gain measurement, QOFF, read-out, loop) use KLU at the default trtol with a 10 ps largest step and 1 Gohm from
every node to ground. `docs/blocks.md` ("Simulation budget") gives each block's device count.
