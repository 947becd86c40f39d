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
- Power: 7 units, 3.50 mA from VCC, 8.76 mW at typ on the bias cell (review R14's budget: 10 mW). The VDD pin is unused.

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

## Bench (`drv`: bias, dco_core, dco_buf and out_drv at 3.2 GHz, 150 fF per side)

The deck is `benches/drv/drv.sp`, filled in and read by `benches/drv.py`. No source stands in or between the
blocks:

- every tail (dco_core, dco_buf, out_drv) on vbn from the bias cell (`cells/bias.sp`), STANDBY low, toff high;
- dco_core at the band nearest 3.2 GHz at fine 128 (`benches/lib/tune.py`, `set_point()`) and a fine code that a
  short probe of the loaded ring moves once toward 3.2 GHz; started by tune.py's kick (100 µA for 50 ps into p0
  at 0.3 ns), and again 1 ns after the wake;
- dco_buf on the ring's six nodes; its ckd_p/ckd_n drive out_drv's inputs, as in `benches/loop/loop.sp`; its
  other outputs carry their next stages' input capacitance (15 fF on each ph, 30 fF on each ckc side);
- out_drv into 150 fF per side; each block on its own supply sources.

Figures over 10 cycles from 2 ns (the ring settles 1.5 ns after its kick); STANDBY high from 6 to 23.5 ns, the
wake to 38.5 ns; the ring's top code (band 31, fine 255) in a second transient; a standby operating point.

Command: `signoff sim signoff/sustep.toml drv --corner C -j 1 --out build/drv_C`, commit 962b34f, one run a
corner; the crossing (slow process, −40 C, VCC 2.375 V): `--corner slow --at temp=-40 --at vcc=2.375`.

| figure | typ | slow | fast | slow, −40 C, 2.375 V | row |
|---|---|---|---|---|---|
| band, fine (code run) | 26, 44 | 28, 135 | 22, 39 | 28, 100 | |
| f_ghz (the ring in the run) | 3.1997 | 3.2002 | 3.2002 | 3.2000 | within 0.3 MHz of 3.2 GHz; a fine step is 1.1 to 1.3 MHz on average (dco bench) |
| swing_mv (smaller side, single-ended pp) | 424.0 | 390.4 | 481.6 | 376.4 | out_swing ≥ 250 |
| duty_pct (CLK_P − CLK_N) | 50.00 | 50.00 | 50.00 | 50.00 | out_duty 47 to 53 |
| p_swing_mv (the ring's p0, p3) | 198.8 | 170.3 | 228.3 | 188.7 | |
| ckd_swing_mv (out_drv's input) | 377.3 | 322.9 | 440.2 | 330.8 | |
| drv_power_mw (VCC and VDD, 10 cycles) | 8.756 | 6.951 | 11.61 | 6.732 | R14 budget 10 (typ) |
| drv_vcc_ma (7 units) | 3.502 | 2.927 | 4.423 | 2.834 | |
| drv_vbn_ua (tails' base current, from the bias cell) | 4.865 | 12.01 | 1.799 | 3.647 | |
| drv_tail_vce_min_v (least Vce of its tails: the pair's) | 0.2745 | 0.3393 | 0.2176 | 0.1106 | R32 asks ≥ 0.3 |
| drv_standby_mw (op, STANDBY high, both supplies) | 3.6e-4 | 3.8e-4 | 3.8e-4 | 3.1e-4 | |
| drv_standby_run_mw (last 5 ns of the run's standby) | 0.0019 | 0.0024 | 0.0015 | 0.0014 | |
| clk_delay_ps (p0−p3 crossing to CLK crossing) | 51.2 | 63.6 | 41.6 | 55.1 | |
| drv_lv_max_v (its tail switch) | 1.21 | 1.15 | 1.27 | 1.15 | ≤ 1.32 |
| cpu_s (the bench, code search included) | 190 | 212 | 245 | 237 | |

duty_pct prints 49.9999 / 49.9997 / 49.9998 (typ / slow / fast) and 49.9998 (crossing): with no mismatch the ring's p3 is p0's complement and
the chain keeps it. drv_vdd_ua reads about 1.2 nA: the 1 GΩ node shunt of the deck (tune.py's RSHUNT) on the
VDD pin. drv_standby_mw is 0.36 µW at typ (145 nA from VCC; the tails' common emitter node sits at 0.71 V behind
the off switch, vbn held at 1.22 V by the bias cell), against 5 nW on the stand-in; the difference was not
looked into (0.04 % of the 1 mW standby row). The crossing's tail headroom is in Known issues.

On the stand-in (six B-source sines of 0.4 V pp behind 250 Ω and an ideal 0.5 mA bias, commit 42bbc20): swing
433.5 / 485.9 / 387.1 mV, duty 49.97 / 49.89 / 49.99 %, drv_power_mw 8.948 / 8.555 / 9.377 (typ / slow / fast).
The 12-unit version gave swing_mv 443.2 / 498.9 / 395.5, duty_pct 49.98 / 49.92 / 49.99 and drv_power_mw
15.38 / 14.74 / 16.11 on that stand-in.

drv_standby_run_mw is larger than the op's figure: 12.5 ns after STANDBY rises, the outputs are still drifting
up toward VCC through the off followers (µW, not a standing current).

### Why the swing moves with corner

The swing is about out_drv's pair current times its 800 Ω loads. On the bias cell the unit is 0.500 / 0.418 /
0.632 mA at typ / slow / fast (drv_vcc_ma / 7): the cell's V-to-I still copies the ring's former rsil + rhigh load
(review R34), so the unit follows that copy, not these rppd loads, and the swing orders fast > typ > slow, the
reverse of the stand-in, whose tails were exactly 0.5 mA. The ring swings 0.17 to 0.23 V pp at 3.2 GHz and
dco_buf's ckd gives out_drv 0.32 to 0.44 V pp a side, several times the 0.1 V or so of differential input that
switches a bipolar pair.

### Duty under mismatch

On the chain (by hand, typ, the kit's `*_mismatch` libraries for every block, cells of 962b34f; seed 1 by
`PDK=ihp-sg13g2 python3 benches/drv.py --mc 1`, seeds 2 to 5 by the same functions of benches/drv.py from a
scratch script, two processes; each seed's probe set its own fine code, 3.1994 to 3.2023 GHz):

| seed | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| duty_pct (CLK) | 51.74 | 52.73 | 51.11 | 47.80 | 52.03 |
| ring p0 − p3 | 51.79 | | 51.79 | | 49.87 |
| e0 − e3 (dco_buf's followers) | 52.85 | | 52.31 | | 51.98 |
| ckd (out_drv's input) | 51.65 | | 51.43 | | 51.86 |

(per-stage duty from the seed's run waveform, by hand; seeds 2 and 4 were overwritten before it was read.)
Mean 51.08 %, σ 1.92 % over five seeds, so about ±5.8 % at 3σ against the ±3 % of row out_duty (judged at the
nominal corners, where it holds) and the ±2 % target of architecture.md. Cause: the clock path is DC coupled
from the ring, whose differential swing is 0.4 V pp (0.2 V a side): the ring's own offset moves p0 − p3's
duty by up to 1.8 %, and the half-unit followers e0/e3 in dco_buf add up to 2.1 % (seed 5). The stand-in had
twice the swing (0.8 V pp differential), sharpened by its tanh shape, and no ring offset. out_drv's own stages
move the duty by 0.3 % at most (ckd to CLK). Not fixed here: the fix lies upstream of out_drv or around the
whole path (candidates, not tried: the duty-cycle correction loop below; AC coupling of the ckd path); 30
seeds not run (about 100 CPU-minutes).

On the stand-in (commit 42bbc20, the ring fixture and ideal bias): by hand, typ, the kit's `*_mismatch`
libraries, seeds 1 to 30 (`PDK=ihp-sg13g2 python3 benches/drv.py --mc 30` as it was then, with the kit's
`.spiceinit` in the run folder):
- mean 50.09%, σ 0.575%, seeds' range 49.09 to 51.05% (the 12-unit version: σ 0.53%), so 3σ is about ±1.7% against the ±2% target of
  architecture.md and the ±3% of row out_duty. The pair at one unit (Nx=1) has the larger offset.
- An earlier revision (rsil + rhigh loads, one switch per tail) had σ 0.71%. There, per stage over seeds 1
  to 12, the duty's σ at each node was e0−e3 0.44%, ckd 0.59%, the out_drv pair's input 0.55%, its output
  0.62% and CLK 0.64%. Most of the spread is the offset of dco_buf's followers and ckd pair, before
  out_drv. Doubling ckd's current moved σ only from 0.71% to 0.67%.
- A duty-cycle correction loop would remove the rest (open item): the output's low-passed differential
  mean, integrated and fed back as an input offset.

The row out_duty is judged at the nominal corners, where the duty is within 0.0003% of 50% on the chain; under
mismatch the chain spreads it by σ 1.9 % (above).

## Known issues

- Duty under mismatch on the chain: σ 1.92 % over five seeds at typ (47.80 to 52.73 %), 3σ past row out_duty's
  ±3 %; the ring's offset and dco_buf's e0/e3 followers on a DC-coupled path (Duty under mismatch). Open.
- Tail headroom (review R32): the pair's tail has the least Vce, its collector (the pair's common emitter) at
  the ckd high less two Vbe: 0.27 / 0.34 / 0.22 V at typ / slow / fast and 0.11 V at the slow, −40 C, 2.375 V
  crossing (dco_buf's ckc tail 0.27 / 0.34 / 0.21 / 0.10 V). The rows still hold there (376.4 mV, 50.00 %);
  the fix (a level shift or a separate tail bias) is R32's, not made here.
- At fast the driver takes 11.61 mW (the bias cell's unit +26 %, R34); R14's 10 mW budget is set at typ.
- CLK_P/CLK_N and the phases are plotted by `python3 benches/drv/plot.py RUN_DIR docs/blocks` from a drv run;
  `docs/blocks/dco_buf_waves.png` is that plot from the drv run at typ named in its caption.
- Figures are on the schematic with 5 fF wire estimates; not drawn.
