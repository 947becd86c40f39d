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
--corner C`; `docs/blocks/model.md`). In the sign-off run of b36cccc: bandwidth 4.84 / 4.63 / 4.63 MHz, phase
margin 54.90 / 54.95 / 55.60° (limit 55), relock 323 / 133 / 333 ns, lock_flag 733.5 / 513.5 / 643 ns, switch_ff
1759.5 / 3459.5 / 2889.5 ns (limit 1000; without feed-forward 2599.5 / 2429.5 / 2499.5), typ / slow / fast.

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

## Simulation

Benches run ngspice 45 with one thread, the kit's models from the sign-off header, trapezoidal integration
(`reltol=1e-3`). The `dco` bench holds about 50 steps a DCO cycle. The loop's decks (`benches/lib/tune.py`: the
gain measurement, QOFF, read-out, loop) use KLU at the default trtol with a 10 ps largest step and 1 Gohm from
every node to ground. `docs/blocks.md` ("Simulation budget") gives each block's device count.
