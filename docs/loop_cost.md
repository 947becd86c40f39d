# Where the whole-loop transient spends its time (pending row loop_cost)

A measurement, 21 December 2026, at typ on this machine (8 cores shared by 8 workers, one ngspice thread,
ngspice-45 with KLU). No cell, bench or simulator setting was changed: no setting passed the test below with a
gain worth having. The decks were hand copies in /tmp (listed below). They were not committed.

## What was run

- **Real deck.** The whole loop deck of the hand run /tmp/hand2 (benches/loop.py's deck with the netlist
  `cells_selft0.spice`: npn13G2 self-heating off, 598 kit devices; `benches/lib/devices.py` counts dco_core 181,
  dco_buf 49, cml_counter 163, tdc 88, retimer 63, bias 35, out_drv 19 in it), copied to /tmp/cost/real. The only
  change to the circuit is the wake: STANDBY falls at 503 ns in place of 713 ns, which is benches/loop.py's own
  rule (T_POWERED 500 ns; the last SPI frame ends at 190 ns and the gains take at most 24.5 periods
  after it, so they are ready by about 435 ns), and the two kicks move with it. The deck runs from
  power-up (uic) to wake + 100 ns, with `rusage everything` at the wake and every 20 ns after it (`stop when`,
  `delete all`, `resume`). Command: `cd /tmp/cost/real && PDK=ihp-sg13g2 ngspice -b real.sp`. A second run
  (`real2.sp`, the same deck) went on to wake + 400 ns with a snapshot every 50 ns.
- **Window decks.** The loop's analog blocks without the logic, at a fixed code (band 25, fine 181: 3.201 GHz,
  the code where the loop would settle), with FREF on the TDC. The tails are off at the operating point, STANDBY
  falls at 0.5 ns, the ring is kicked at 5 ns, and bias_ok and CKR rise at 31 and 53 ns as in the real deck. The
  window is 30 to 70 ns. The decks are written by /tmp/cost/win/gen.py and analysed by /tmp/cost/ana.py, which
  reads the rusage differences, the window's time points (step histogram) and the p0 - p3 rising crossings
  (frequency). Each variant changes one thing: a block taken out, a block replaced by its model, or one setting.
- **Micro decks.** 100 instances of one kit device, each driven by ideal sources, run 20 ns at TMAX 10 ps
  (/tmp/cost/micro). They give the load time per device and Newton iteration.
- **Profile.** `perf record -e cpu-clock:u` of the window deck (all blocks but out_drv), 0 to 50 ns.

**Noise.** The same window deck run three times gave 1.75, 2.25 and 1.89 CPU-s/ns. The counts of points and
iterations were identical; only the time per iteration moved (3.93, 5.05 and 4.24 ms), with the other workers'
load. The block decks were run again back to back (the later figures in the table). CPU figures on
this machine therefore carry about ±30%, and the comparisons below rest on the deterministic counts.

## Results

Real deck, typ (runs of 21 Dec 2026):

| span | CPU-s/ns | points/ns | iterations/point | ms/iteration | note |
|---|---|---|---|---|---|
| power-up 0 to 503 ns | 1.35, 1.48, 1.14 (three runs) | 104 | 2.28 | 4.8 to 6.2 | tails off; 98% of steps at TMAX after 200 ns |
| wake to +20 ns | 2.44 | 103 | 4.02 | | tails coming up |
| +20 to +100 ns | 1.94 to 2.13 | 102 | 4.07 | 5.0 | ring at the logic's reset code (band 16, fine 128): 2.07 GHz, 49 steps a cycle; bias_ok at +30 ns, CKR from +50 ns |
| wake to +200 ns (real2) | 2.20 to 2.26 | 102 to 103 | 4.06 to 4.08 | 5.3 to 5.4 | the same, second run |
| +200 to +400 ns (real2) | 2.15 to 2.46 | 104 to 108 | 4.23 to 4.33 | 4.7 to 5.5 | set point loaded (band 25, fine 187): 3.19 GHz, 32.4 steps a cycle; learning QOFF, loop not yet closed at +400 ns |
| wake to +400 ns (real2) | 2.26 | 103.6 | 4.20 | 5.2 | 904 CPU-s |

Window decks, typ, 30 to 70 ns (iterations/ns = points × iterations/point; CPU ±30%):

| run | what changed | kit devices | CPU-s/ns | points/ns | it./point | it./ns | ms/it. | steps/cycle | f (GHz) | Δf |
|---|---|---|---|---|---|---|---|---|---|---|
| nodrv | reference: all blocks but out_drv | 579 | 1.75, 2.25, 1.89 | 103.2 | 4.32 | 446 | 3.93, 5.05, 4.24 | 32.0 | 3.20128 | |
| ring | bias, dco_core, dco_buf only | 265 | 0.62, 0.65 | 103.5 | 3.96 | 410 | 1.52, 1.59 | 32.2 | 3.19271 | (no TDC load) |
| ringcnt | + cml_counter | 428 | 1.56, 1.47 | 103.2 | 4.33 | 447 | 3.50, 3.28 | 32.1 | 3.19267 | (no TDC load) |
| ringcnttdc | + tdc | 516 | 1.80, 1.95 | 102.9 | 4.30 | 443 | 4.08, 4.40 | 32.0 | 3.20126 | -0.001% |
| retm | retimer by model/retimer.sp | 516 | 1.71 | 108.1 | 4.23 | 457 | 3.75 | 33.2 | 3.20156 | +0.009% |
| reltol2 | `option reltol=2e-3` | 579 | 1.96 | 101.8 | 4.31 | 439 | 4.47 | 31.8 | 3.20117 | -0.003% |
| chgtol13 | `option chgtol=1e-13` | 579 | 1.80 | 101.2 | 4.35 | 440 | 4.08 | 31.6 | 3.20115 | -0.004% |
| bypass | `option bypass=1` from 30 ns | 579 | 1.99 | 103.2 | 4.32 | 446 | 4.46 | 32.0 | 3.20128 | 0 (no effect) |
| xmu | `option xmu=0.45` (trap damped) | 579 | 2.05 | 103.4 | 4.32 | 447 | 4.59 | 31.5 | 3.25863 | **+1.79%** |
| tmax12 | TMAX 12 ps | 579 | 1.72 | 87.3 | 4.45 | 388 | 4.42 | 27.0 | 3.19502 | **-0.20%** |
| tmax15 | TMAX 15 ps | 579 | stopped at 11.5 ns, "timestep too small" (xbuf.xqct) | | | | | | | |
| tmax20 | TMAX 20 ps | 579 | stopped at 1.29 ns (xbuf.xqct) | | | | | | | |
| cap15 | TMAX 15 ps, 3 fF on dco_buf's ckc/ckd tail nodes (ecc, ect, edc, edt) | 579 | stopped at 11.4 ns (now xbias.xq1) | | | | | | | |
| xmu15, xmu20 | TMAX 15 and 20 ps with xmu 0.45 | 579 | stopped at 16.7 and 1.23 ns (xbuf.xqct) | | | | | | | |

Seven window runs never reached the transient: their operating point failed ("timestep too small" at the
initial time point; it lands or not by chance, docs/failures.md). They were all blocks with out_drv (with and
without `option noopiter`), the TDC by model/tdc.sp, the bias by model/bias.sp, the bias taken out with vbn, ten
and bias_ok driven ideally (alone and with the TDC model), and `option bypass=1` from time 0. The bypass row
above therefore sets it at the 30 ns stop, after the operating point. So the TDC and bias models were not
measured, and out_drv's share comes from its device count alone (below). `option noopiter` has no effect on the
loop deck, which starts with uic.

Kit devices, micro decks (load time per device and Newton iteration, one run each): sg13_lv_nmos and pmos (PSP103
via OSDI) 6.4 and 6.7 µs, npn13G2 (VBIC, selft=0) 4.4 µs, rppd (r3_cmc via OSDI) 1.9 µs, cap_cmim about 0 (a
built-in R and C). Profile of the window deck: psp103.osdi 38%, psp103_nqs.osdi 7% (the DCO's rfmode=1
varactors), r3_cmc.osdi 4%, libm 17% (pow, exp and log, mostly from the OSDI models), ngspice itself 30% (VBIC,
KLU, truncation).

## Findings

1. **The step is TMAX.** After the wake, 95 to 96% of the time points are at 10 ps (about 103 points/ns,
   32 a cycle at 3.2 GHz). The points under 5 ps (3%) fall in the first nanosecond after each FREF edge, rising
   or falling: the TDC's sense amplifiers and the retimer regenerating. No node forces the step below 10 ps
   in every DCO cycle. The histogram is the same with and without each block (ring alone 3%), so the truncation
   error would allow longer steps.
2. **TMAX cannot grow.** At 15 and 20 ps, Newton fails at every step size (the step falls to 1e-23 s). This is
   a convergence failure, not truncation, and it names whichever HBT fails first (dco_buf's ckc tail, then the
   bandgap's Q1 once that tail node has a capacitance). Neither trap damping (xmu) nor the capacitance moved
   it past 17 ns. At 12 ps the deck runs and costs 13% fewer iterations a ns, but the ring runs 0.20% slower,
   four times the 0.05% allowed. The loop's DCO gain is measured at 10 ps (benches/lib/tune.py), so a change of
   TMAX moves the set point as well.
3. **Iterations per point double at the wake,** from 2.28 (standby) to 4.0 to 4.3. The ring alone already takes
   3.96 at 10 ps steps: each CML edge moves the HBT junctions a large step per time point, and the Newton
   iterations follow. reltol 2e-3 does not change the count (4.31), so the tolerance is not the limit.
4. **Time per iteration is device evaluation:** 81 to 83% of the CPU is matrix load, then factor 9%, solve 3%
   and truncation 3%. `option bypass` changes nothing: the counts and the frequency are identical to the
   fifth digit, so this ngspice bypasses none of these models.
5. **By kind of device** (micro costs × instance counts): the 290 MOSFETs (PSP103) take 72.5% of the device
   evaluation, the 104 HBTs 17.4%, the 141 resistors 10.0% and the 63 MIM capacitors about 0. A MOSFET
   costs 1.5 times an HBT and 3.5 times a resistor. The profile agrees: the PSP103 objects alone take 45% of all
   samples, before their share of libm.
6. **By block** (the same arithmetic): cml_counter 30.9% (91 MOSFETs, 36 HBTs), dco_core 22.8% (67 MOSFETs,
   24 of them the fine and dummy varactors), tdc 22.0% (88 MOSFETs), retimer 11.3%, bias 5.5%, dco_buf 5.0%,
   out_drv 2.6%. The window decks agree within their noise: ring 1.52 and 1.59 ms/iteration, + counter 3.50
   and 3.28, + TDC 4.08 and 4.40, + retimer 3.93 to 5.05. The counter's step is clear (+1.7 to 2.0 ms, more
   than its device count predicts). The TDC's and the retimer's steps are within the noise. The retimer's model saved little (ms/iteration -5%, inside the noise), because its XSPICE bridges
   added 5% more points. MOSFETs that only act at FREF edges (the TDC's) or on a code change (the DCO's band
   switches) cost as much per iteration as the ring's own devices.
7. The logic (d_cosim and its bridges) and out_drv could not be separated from the noise. The real deck after
   the wake took 4.7 to 5.5 ms/iteration, and the window deck 3.9 to 5.0 in its three runs.
8. Later in the run the cost stays the same. Once the set point is loaded (real2, from +200 ns: 3.19 GHz, CKR
   and the logic running, QOFF being learnt), the deck takes 104 points/ns and 4.32 iterations a point, the
   counts of the window decks. The loop had not closed by +400 ns, so the part after it closes (pull-in, LOCK's
   32 periods, the row's 50) was not measured; nothing in it changes the step or the devices evaluated. The
   hand runs' figures (2.2 CPU-s/ns before the wake, 2.8 to 3.9 after) are higher than these (1.14 to 1.48, and
   1.9 to 2.5), by about the size of the machine's load noise.

## A lock run against 45 CPU-minutes

At typ, with the figures above:

| part | measured | CPU-min |
|---|---|---|
| set point (benches/lib/tune.py, loaded decks) | not measured here (signoff/pending: about 8) | 8 |
| power-up to the wake at 503 ns | 677, 745 and 573 CPU-s | 9.5 to 12.5 |
| 150 periods after the wake | 1500 ns × 2.26 CPU-s/ns (wake to +400 ns, real2) | about 56 (±30%) |
| total | | about 75 |

To reach 45, the part after the wake must fall to about 26 CPU-min, or 1.0 CPU-s/ns: less than half of what it
costs now (-54%).
Each lever, as a share of the part after the wake (device evaluation is 82% of it):

- **Settings: none passes.** TMAX 12 ps is worth -13% (about 7 CPU-min) but fails the frequency test (-0.20%).
  TMAX 15 ps and above stops. reltol 2e-3 (-1.6% iterations) and chgtol 1e-13 (-1.2%) keep the frequency
  within 0.005%, but each is worth under 1 CPU-min, less than the noise, so neither is proposed. bypass is worth
  0, and xmu gives a wrong frequency (+1.8%).
- **Blocks.** The real deck's 4.2 ms of device evaluation per iteration is 1.6 times the micro decks' sum for
  its 598 devices. On that scale each kit MOSFET instance costs about 4.7 CPU-ms a simulated ns after the wake,
  or about 7 CPU-s a lock run. An HBT costs about 5 CPU-s a lock run and a kit resistor about 2. In CPU-min of the
  56: cml_counter about 14, dco_core 10.5, tdc 10, retimer 5, bias 2.5, dco_buf 2.3, out_drv 1.2, and the
  matrix, truncation and logic about 10. The cut needed is about 30 CPU-min. That is the counter's, the TDC's
  and the retimer's whole device evaluation together, or about 250 of the 290 MOSFETs. A trimmed block (for
  example a TDC with half its MOSFETs, about -5 CPU-min) helps but does not reach it. Behavioural stand-ins for
  the TDC and the retimer would give about -15 CPU-min, but the deck would no longer be the whole transistor loop. That is the
  specification's decision, not a setting.
- **A shorter run.** Each reference period after the wake costs about 22 CPU-s, so 10 periods fewer (LEARN,
  LOCK's 32 periods, or the row's 50) save about 3.8 CPU-min. The power-up's 503 ns are TMAX-bound with the
  tails off (2.28 iterations a point): a bandgap that settles in 25 ns (the reverted start-up switch, 776fb30)
  would let the wake move to the gains' readiness, about 440 ns (-1.2 to -1.6 CPU-min). SPI frames from 25 ns in
  place of 60 ns would save about another 0.8.
- Together, the levers that keep the deck whole and pass the tests (shorter power-up, a trimmed TDC, and 10
  periods fewer if the logic allows) are worth about 11 CPU-min: some 64 CPU-min a corner, not 45. Under the
  present rules (a transistor deck, TMAX 10 ps, the ring's frequency within 0.05%), no measured lever halves the
  part after the wake.

Not run: slow and fast (no setting reached that stage), the part of a lock run after the loop closes, and the
TDC and bias models (their decks' operating points failed).

## The two runs that replace the whole lock in the sign-off

The specification lets two runs stand for a transistor lock that would take over 30 minutes a corner, and
`benches/loop.py` is built that way: the settling run in the behavioural loop fitted at the corner, and the
whole transistor deck warm-started from the state read back from it. The transistor deck then runs a 0.31 µs
power-up (register writes at 4 GHz from RESET_N's release, the wake once the gains are ready) and 56 reference
periods after the wake (the loop closes about 17 periods after it, the lock-point walk ends by about 31, the
100 ps step at 44, then ten periods): about 0.44 µs at 1.4 CPU-s a ns and 0.56 µs at 2.26, some 30 CPU-minutes at
typ. Before it, the set point (a bisection of short decks of the ring alone) and one deck of the ring loaded as
in the loop, 282 ns long (about 10 CPU-minutes); the model's fit and runs take about 5. Measured in the loop
bench's runs of ac44ba4 (`signoff sim signoff/sustep.toml loop --corner C`, three corners side by side with
other runs on the machine): the transistor deck 1827 / 1747 CPU-s at typ / slow (2.06 / 1.97 CPU-s a simulated
ns over the whole run), the set point and loaded deck 810 / 803, the model's fit 154 / 122 and its runs 61 / 52
plus 16: about 48 CPU-minutes a corner, the transistor deck within architecture.md's 45.

The agreement's microsecond (`make agreement`) adds 90 periods, about 35 CPU-minutes a corner. In a whole
sign-off the loop bench is reached only after some 40 other runs (the rows run in the order of the locked limits:
the DCO, the TDC's 30 mismatch samples, the read-out, the driver and the model come first), so it starts about 25
minutes into the run, on a machine that the model's three side-by-side runs and the read-out's two decks a corner
already overload. A trial whole run of c1caf3d (the loop bench without the microsecond, but with five loaded
decks of the ring) was stopped after 55 minutes: its loop bench at typ had started 32 minutes into the run and was
still counting its ring, at load 22 on 8 cores. So the loaded ring is now one deck, and the microsecond stays a make
target until the whole run fits CI's 120 minutes with it (row agreement, signoff/pending).
