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
| behavioural loop | `docs/blocks/model.md` (lock transient: `docs/blocks/model_lock.png`) | `model` | `python3 model/run.py` |

![DCO tuning curves at typ](img/dco_tuning_typ.png)

## The DCO at a glance (bench `dco`, schematic)

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, GHz | 1.237 | 0.997 | 1.629 | ≤ 1.8 |
| highest frequency, GHz | 4.738 | 3.986 | 5.838 | ≥ 3.2 |
| least band overlap, % | 32.1 | 21.6 | 38.7 | ≥ 20 |
| largest fine step near 3.2 GHz, MHz | 1.63 | 1.63 | 1.43 | ≤ 2 |

## The TDC (bench `tdc`: DCO core, phase buffers and TDC at 3.2 GHz, fine codes 64, 128, 192)

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| largest step error, no mismatch, % | 2.63 | 3.06 | 2.11 | ≤ 15 |
| largest step error, mean + 3σ of 30 mismatch samples, % | 12.28 | | | ≤ 15 |
| least phase swing at the sense-amplifier inputs, mV pp | 178 | 204 | 148 | plan ≥ 250 (R17) |

Six sense-amplifier flops (three for the thermometer, three for q0, q0b, q1), 94 kit devices. Figures:
`signoff sim signoff/sustep.toml tdc --corner C --samples 0`, and `--samples 30` at typ for the mismatch row
(this session, on the ideal bias; `docs/blocks/tdc.md`).

## The output (bench `drv`, dco_buf and out_drv from a 3.2 GHz ring fixture into 150 fF a side)

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| single-ended swing, mV | 443 | 499 | 396 | ≥ 250 |
| duty cycle, % | 49.98 | 49.92 | 49.99 | 47 to 53 |

## The logic (bench `logic`: `rtl/` against an event model of the analog blocks)

| case | result (`python3 benches/logic.py`) |
|---|---|
| lock at N = 32 after a wake with a preloaded set point | LOCK 46 reference periods after STANDBY falls; \|phase error\| ≤ 1 step over the next 50 periods |
| 100 ps reference phase step | LOCK again |
| set-point change 32 → 24 | LOCK falls within 8 periods without LOL, high again 41 periods after the change |
| STANDBY (review case 4) | LOCK cleared at once, before any clock edge |
| DCO stopped outside standby (review case 4) | LOCK cleared and LOL raised within 8 reference periods |

## The loops

The behavioural loop (Verilog-A DCO with the plan's period law, behavioural blocks, the logic by d_cosim) locks
at N = 32, 24 and 18 at typ (`python3 model/run.py`; figures in `docs/blocks/model.md`).

The whole transistor loop (bench `loop`, 595 kit devices) starts and wakes (hand runs at typ), but has not run to
lock yet ("Known issues" in the README, `docs/failures.md`).
Rows `lock`, `readout`, `power` and `agreement` are pending.

## Simulation

Benches run ngspice 45 with one thread, the kit's models from the sign-off header, trapezoidal integration
(`reltol=1e-3`). The `dco` bench holds about 50 steps a DCO cycle. The loop's decks (`benches/lib/tune.py`: the
gain measurement, QOFF, read-out, loop) use KLU at the default trtol with a 10 ps largest step and 1 Gohm from
every node to ground. `docs/blocks.md` ("Simulation budget") gives each block's device count.
