# SUSTEP design failures

Each failure met while designing, with its cause and its fix. Newest last within each block.

## Logic (rtl/)

- **Lock took 187 reference periods in the first logic bench.** Cause: the bench's DCO period was rounded to the
  bench's 1 ps time precision, so the event model ran 0.06% off the law the set point was computed from, and the
  integrator had to pull that in. Fix: the bench runs at 1 fs precision (`benches/logic/sustep_tb.sv`).
- **The loop waited up to 1.7 µs after RUN before loading a set point** (found in the behavioural loop). Cause:
  every register write, CTRL.RUN included, restarted the FREF domain's gain table. Fix: only writes to ALPHA,
  RHO and the set-point registers restart it (`rtl/sustep_spi.sv`).
- **The phase error read +127 for tens of periods before the loop closed.** Cause: `phe` was computed from an
  R_R not yet aligned. Fix: `phe` reads 0 outside TRACK (`rtl/sustep_loop.sv`).
- **After alignment the loop started 2 to 3 sixths off and took about 220 ns to reach |phe| <= 1.** Cause: R_R
  was aligned in whole DCO cycles. Fix: a lock-point offset takes up the fraction at alignment and is walked back
  to 0, one sixth each 8 periods, so the loop settles at review R1's lock point (`rtl/sustep_loop.sv`).
- **Unprogrammed set points cost 40 reference periods each in the gain table.** Fix: they are skipped
  (`rtl/sustep_gains.sv`).

- **The logic bench's 100 ps reference step never happened.** Cause: the bench's generator cleared its phase
  shift at the FREF fall after the write, so "relock after a step" passed without LOCK ever falling (review R27).
  Fix: the shift is taken at the start of the next period; the step is 3 sixths and the check asserts that LOCK
  fell (334726a).
- **The DCO watchdog (R22) fired at every wake.** Cause: its CKR-toggle synchroniser still held a value from
  before the ring stopped, which read as a toggle once ckv8 ran again and armed it before CKR started. Fix: it
  arms on the second toggle (2a1d884).
- **With re-alignment on every cycle slip (R24), a frequency error above about 3 % at N = 32 was never pulled
  in.** Cause: the loop slipped every period and slip periods never reached the filter. Fix: the filter takes the
  phase error saturated to ±7 sixths; only watchdog periods are kept from it (2a1d884).
- **QOFF learning (R19) picked the next sixth when the walk locked to the sixths' grid.** Cause: at about one
  sixth a period every sample falls at one place in each sixth. Fix: six alike readings or three moves running
  take another offset, and samples from a fast walk are dropped (0097ebf; hand sweeps with ±0.26 %
  feed-forward errors).

## Behavioural loop (model/)

- **Singular phase node at the start of a transient.** Cause: OpenVAF's `analysis("static")` is true in `.op`
  but false in the operating point a transient starts from, so the phase node had no DC equation there. Fix:
  the phase is held at phi0 while `$abstime` is 0 too, and the `ddt` term is always present.
- **The logic's vectors arrived reversed.** Cause: d_cosim gives a Verilog vector's most significant bit to
  the first node of its list. Fix: `model/ctrl_cosim.sp` lists din and dout from the top bit down (checked
  with a 3-bit test).
- **A false +127 phase error where the loop closed.** Cause: the analysis sampled the logic's outputs 9 ns
  after FREF, where they change on CKRD's fall. Fix: sample 4 ns after FREF (`model/run.py`,
  `benches/loop.py`).

- **The loop's latency is 1.4 to 1.9 reference periods, not the plan's one** (CKRD's fall, then 2 to 3 ckv8 periods
  before the sigma-delta shows the new code), and the logic's gain estimate is a secant of a curved fine law
  (effective α 0.119 to 0.147 against 0.14): phase margin 54.7° at N = 18, typ (model bench, c519efb). Fix: RHO's
  reset value 18 instead of 23 (c3ad061): 57.95° at typ and 58.95° at fast, bandwidth 4.69 and 4.48 MHz (model bench;
  slow's run stopped in the retimer fit's operating point, since moved to a power-up start).
- **The former model's retimer delays were guesses** (CKRD = CKR + 2 ns, 80 ps for the converter); the transistor
  retimer gives 1.133 ns and 294 ps at typ. Fix: the model bench measures them (`model/retimer_fit.sp`).
- **Counting rising crossings from t = 0 in a tails-on ring deck counts spurious ones at the balanced start** (0.5 %
  period error). Fix: the model's DCO fit counts from 1.5 ns (`model/dco_fit.sp`).
- **The phase-modulation fit was first referenced to the window's start, not the modulation's** (180° error); seen
  against the z-model and fixed before commit.

## Transistor loop (benches/loop.py)

- **The first whole deck ran at about 1.3 s a simulated ns in standby and would have taken hours at 3.2 GHz.**
  Cause: a fixed 10 ps largest step held every phase of the run, the idle standby part included, to the ring's
  step; and about 1,000 kit devices (each kit resistor an r3_cmc device with a thermal node) were evaluated at
  every iteration. Fix: no fixed largest step, trtol = 1 so the truncation error sets about 50 steps a DCO
  cycle, KLU, vntol 10 µV and abstol 0.1 nA (a third fewer iterations); and a device budget for each block
  (`docs/blocks.md`, "Simulation budget").
- **Counter outputs of ±40 V in the first combined decks (DCO, buffers and counter).** Cause, found by changing
  one thing at a time against the counter bench's own deck: `.options interp` together with a print step
  (2 ps) under the largest step (5 ps); either alone was fine. Fix: no `interp` in the loop, read-out and QOFF
  decks; their analyses read the raw time points (bisection on time).
- **The whole deck did not start (first cut): "trouble with xbias.xq1" at the operating point.** Cause, found this
  time by parts: (1) d_cosim's outputs read 0 at the operating point, before the logic first runs, so toff was 0
  and ten = not(STANDBY and toff) put every tail on although STANDBY was high; (2) with the tails off, dco_buf's
  follower outputs and the new counter's switched CMOS ground have no DC path, and Newton went to NaN (1e44 V on
  dco_buf's e1..e5). Fix: the deck ORs the logic's toff with a 5 ns pulse that stands for the pin table's
  power-up reset, and every deck that holds latches carries `.options rshunt=1e9` (1 Gohm from each node to
  ground, at most 2.6 nA). The whole deck (595 devices) then starts and wakes (hand runs, typ).
- **"Timestep too small" (the step cut to 1e-22 s) in CML latches and followers under trap with long steps.** Found
  with the first counter between dco_buf and an ideal clock: it fails at a 20 ps largest step and above, runs at
  12 ps and below, whatever trtol, chgtol, xmu (0.2 and up), self-heating, quasi-saturation or avalanche say
  (checked one at a time on copies of the kit's model); the IHP-Open-PDK thread "Convergence issues in transient simulation with switched HBT devices" reports the same for switched
  HBTs. Fix: a 10 ps largest step in every deck the loop's gain comes from (`benches/lib/tune.py`), so the
  loop simulates the ring it was set from. A damped trap (xmu 0.05) ran but stopped the ring or moved it 15%.
- **With any XSPICE instance in the deck the step fell to about 1.3 ps.** dco_core, dco_buf and out_drv alone:
  956 time points in 22 ns; with one adc_bridge on VDD, or a d_source and a d_inverter on nodes of their own:
  17,095 to 17,216, whatever trtol, tmax or tstep said; the loop deck ran 840 to 880 points a ns once awake, some
  6 CPU-hours for its 1.65 µs. Cause: ngspice sets trtol to 1 in a deck with any 'A' device unless the control
  variable xtrtol says otherwise (its log says "Reducing trtol to 1 for xspice 'A' devices"); the same analog deck
  at trtol 1 gives the same 17,216 points. Fix: `set xtrtol=7` in the loop deck, the trtol of the decks that
  measure the DCO's gain: 103 points a ns once awake (30 ns hand run, typ), about 45 CPU-minutes for the run.
- **Not fixed: "timestep too small" 0.5 to 0.6 ns after a FREF edge, naming an npn of the bias cell.** The read-out
  deck (sign-off run of a6ecf52: typ at 120.6 ns) and every whole-loop run at typ this session: 932.6 ns (622d1ff's
  cells, 220 ns after the wake, `xbias.xqr`), 807.5 ns (KLU pivrel 0.01, `xbias.xq2`), 1332 ns (pivrel 1,
  `xbias.xqr`; the loop had closed and |phase error| sat at 1 to 2 sixths), 872.6 ns (the merged cells, pivrel 0.5,
  `xbias.xqb`). Cause, from hand runs of the read-out deck at typ: the bandgap's nodes held within 0.005 mV over the
  last 10 ns; with `bias_ideal` in place of the cell it stopped the same way naming `xbuf.xqc1`; the stop comes as
  the retimer's CML flop takes the FREF edge, whose slave pair is driven into saturation (ckr_cml_p pulled to
  1.77 V against a 0.35 V swing, collector-base forward by up to 0.72 V); it ran through with the sparse solver, and
  with npn13G2 self-heating off (`selft=0`) on every npn (the IHP-Open-PDK threads "Transient simulation converges on one computer but not on another" and "Convergence issues in transient simulation with switched HBT devices" report the same); off on
  the retimer's and counter's npns only, it stopped later (510.7 ns). KLU's pivot tolerance only moved the stop.
  Next: keep the retimer's slave pair out of saturation, then decide self-heating on measured junction rises
  (0.2 to 1.9 K in the retimer, 3.7 K on the bias's vbn follower, hand run).
- **The retimer's slave outputs swung 0.7 V, not 0.35** (its own bench at typ: ckr_cml_p down to 1.805 V). Cause: the
  flop's master and slave pairs shared emitters under one tail, so the slave's pairs took more than their half
  while the master's pairs were unbalanced. Fix (3a362e9): master and slave each on a tail of their own (Nx 4 and 3,
  a second clock pair; +3 devices, 598 in the loop deck). Its bench: ckr_cml 2.16 to 2.52 V at typ, every CKR pulse
  and delay as before at typ and fast (`signoff sim ... retimer --corner typ|fast`); at slow the bench's operating
  point fails (next entry).
- **The operating point of the large decks converges or fails by chance.** With the retimer's separate tails the
  read-out decks' operating point failed at typ, slow and fast, the whole loop's at slow and fast, and the retimer
  bench's at slow, where the former cell converged in all six decks (op-only copies of the sign-off run's decks,
  `/tmp` hand runs). Every one of these decks' first Newton step ends in NaN ("temperature limiting function
  received NaN") and dynamic gmin stepping then lands or not. What decides it is not the circuit: the former cell
  with its Nx=7 tail split into Nx=4 and Nx=3 in parallel (the same circuit) failed two of three read-out decks, and
  moving one netlist line made typ converge. None of these made it converge everywhere: rshunt 1e9 to 1e5, gmin
  1e-9 and 1e-6, gminsteps, gminfactor 3 and 30, srcsteps, itl1, pivrel and pivtol, the sparse solver, optran (its
  uic start stops at once on a singular thermal node), self-heating off on every npn13G2, or `.nodeset` on every
  internal node taken from the former cell's solution. A transient from 0 V ('uic', supplies switched on) ran at all
  three corners in the whole loop deck, and the bandgap came up from its leak about 300 ns after VCC. Fix: the
  whole-loop deck starts from that power-up (`benches/loop/loop.sp`), in its standby, which lasts 713 ns anyway.
- **With the power-up start and self-heating on, the whole loop stopped 134 ns after the wake** ("timestep too
  small" at 847.4 ns naming xbias.xq1, singular-matrix warnings on out_drv's thermal node and a band-bank MOS gate,
  as the logic loaded the set point: `signoff sim ... loop --corner typ` on 6fc0832). The same deck with selft=0 on
  every npn13G2 ran past it to 1390 ns (hand run). Fix: the loop's and the read-out's decks run with npn13G2
  self-heating off (`benches/lib/tune.py`, no_self_heating; the IHP-Open-PDK thread "Transient simulation converges on one computer but not on another" gives the same remedy); it moves
  the ring +0.17% at the loop's code (typ, hand run). The block benches keep it on.
- **The loop slipped before it could pull in the feed-forward's error.** The set point's frequencies were measured
  on the ring with its buffer alone; in the loop the counter and the TDC load it, and at typ (band 26, fine 70) it
  ran 0.5% (self-heating on) to 0.8% (off) faster than the feed-forward assumed. The phase error then walked one to
  one and a half sixths a period; QOFF learning took 28 periods and, at 0.8%, found none in its 31; the
  proportional path could not hold the error inside ±6 sixths, so the loop slipped, re-aligned and walked again
  (hand runs, typ, 6fc0832). Measured on the ring: +0.09% from the other blocks' tails on vbn, +0.17% from the TDC
  clocked by FREF, 3.2093 GHz unloaded against 3.2485 with the counter and the TDC (self-heating off). Fix: the
  loop bench measures the set point's three frequencies on the ring with the counter and the TDC on it
  (`benches/lib/tune.py`, LOADED_DECK), as a calibration on the chip would. Not enough: on the loaded set point the
  ring still ran about 0.5% slow of the feed-forward in the loop (band 25; the count register's clock idles in the
  loaded deck but runs in the loop), the phase error walked to 6 sixths and slipped once, then pulled in on the
  integrator (hand run, typ, stopped at 1573 ns before LOCK). Next: apply the frequency error that QOFF learning's
  walk measures to the feed-forward before the loop closes (`signoff/pending`, acquisition).
- **A faster bandgap start-up, first not merged: the stop at fast was the operating point's lottery.** A switch
  from the bandgap mirror's gate to VSS, driven by bias_ok's discharge node, with c1 cut to 55 fF and R2
  re-trimmed, brought VBG within 1% 9 to 24 ns after a 20 ns VCC ramp (bias bench, branch bias-startup, 776fb30),
  but the model bench's QOFF deck then failed its operating point at fast. Cause: the QOFF and loaded decks start
  from an operating point with the tails off, which converges by chance (with ideal vbn and ten the QOFF deck
  converged at 0 of 9 points at fast, ±1 C by ±1% VCC); with the switch alone nothing puts a DC current into c1, and
  gmin stepping failed at the nominal fast point (QOFF deck 3 of 9, loaded deck 2 of 9). Fix (cb3114e): the 0.6 µA
  leak back beside the switch, R2 and R_copy back to their leak trims (the DC circuit is the former cell's), c1's
  55 fF removed (35 devices). Every nominal point converges (QOFF deck 9 / 7 / 9 of 9, loaded deck 9 / 9 / 8 at typ
  / slow / fast), VBG is within 1% 15.2 / 17.5 / 12.1 ns after the ramp (bias bench), and the whole-loop deck ran
  from power-up through its wake at typ and fast; the loop and read-out decks now wake at 100 ns (28dd085). The stop
  "1.7 ns after the wake" from a power-up was not reproduced: that deck is not on record, and the loop's power-up
  sequence ran at all three corners (hand runs, helper branch bias-start).
- **A deck with every supply at full value from time 0 stops** at 0.13 ps ("timestep too small" in the bias's
  npn), on the former cell and the new alike: such a deck is no test of a start-up; the decks ramp VDD and VCC.
- **`stop when` in a deck that resumes stops again at once**: the condition stays true, so every later snapshot
  lands at the same time point. Fix: `delete all`, then arm the next `stop when`, before each `resume` (one 11
  CPU-minute run lost; docs/loop_cost.md).
- **A larger step in the loop's decks is no fix for their cost.** TMAX 15 and 20 ps stop ("timestep too small",
  Newton failing at every step size, the named device changing from dco_buf's tail to the bias's npn), with
  self-heating off, with `xmu=0.45` and with 3 fF on dco_buf's tail nodes; 12 ps runs but the ring is 0.20% slow
  (limit used: 0.05%); `xmu=0.45` moves the ring +1.8%; `bypass` changes nothing for these models
  (docs/loop_cost.md).
- **KLU pivot tolerance is no fix.** pivrel 0.01, 0.5 and 1 moved the stops above; the merged deck's operating
  point failed at pivrel 0.1 and 1 and converged at 1e-3, 0.01 and 0.5 (hand runs, typ): a deck whose operating
  point converges by chance (known-here.md). The decks keep ngspice's default.
- **The loop needs about 95 CPU-minutes a corner, twice the plan's 45.** Measured at typ: 1.57 CPU-s a simulated ns
  in the standby part (SPI preload and the logic's 54-period gain computation, 713 ns: 19 minutes) and about 3 after
  the wake; LOCK cannot rise before about period 93 after the wake (loop closed at 34 periods with the QOFF
  learning, |phase error| within 1 to 2 sixths for the next 30), and the row judges 50 periods after it. Fix in the
  bench: the run ends 50.5 periods after LOCK first rises (`stop when` in the deck). Not fixed: the cost itself.
- **A d_cosim plusarg with '=' stops ngspice** ("Expression err" on `sim_args=["x.vvp" "+vcd=FILE"]`). Fix: the
  logic's wrapper dumps to logic.vcd on a bare `+vcd` (`rtl/sustep_cosim.sv`), for the logic's power in `loop`.
- **A clone under a folder with capitals runs the loops with no logic.** ngspice folds a `.model` line to lower
  case, quoted strings too: the whole sign-off run in `/work/ci.QY0F` (a clean clone of 6ae92b1) read "ci.qy0f/…/
  sustep_cosim.vvp: Unable to open input file", d_cosim loaded no ports ("input counts: 31/0"), and the model and
  loop rows failed with no value or far off (phase margin 48.96° at slow). Fix: the `.model` line names the .vvp
  relative to the deck's folder (`model/run.py`, `deck_path`; `benches/loop.py`, its bare name), and a name that
  the folding would change stops the bench; tests in `tests/test_model_measure.py`.
- **Not fixed: in the whole deck's standby the counter's SH outputs sat at 1.7 to 1.9 V** (q0, q0b, q1; hand run,
  typ), over the 1.32 V the TDC's sense-amplifier gates may see (R2), though the counter's own bench showed 1.05 to
  1.18 V there.

## Blocks (from their benches)

- **dco_core: shared plate bias collapsed.** Cause: the band plates were biased from the fine plates' 2/3 VDD
  node; the on-switches pulled it to 0.05 V through 30 × 20 kΩ, so the fine MOS capacitors never inverted.
  Fix: each band bit biases its plates from its own divider, which is 0 V when its switches are on.
- **dco_core: uneven band weights** (period weights 1 : 1.9 : 3.6 : 7.1 : 13.8 for capacitances 1 : 2.1 : 4.3 :
  8.7 : 17.6). Cause: the on-switches' loss changes with the band code. Partial fix: the fine bank's series cmim
  from 1.0 to 1.2 pF (overlap 26.4% → 32.1% at typ); the loss itself remains (wider switches cost fmax).
- **dco_core: the plan's rhigh/rsil = 1.35 left −278 ppm/K.** Fix: 1.65 gives −135 ppm/K; still under-corrected.
- **dco_core bench: a temperature set before `reset` was undone by it** (f_tc read −1 ppm/K). Fix: set it after.
- **dco_buf: a 48 kΩ vref divider let a 100 ns VCC ramp lift the SH phases to 1.37 V.** Cause: the six coupling
  capacitors' common-mode current into a high-impedance vref. Fix: 12.8 kΩ (0.11 mW): 1.07 V; a faster ramp still
  exceeds 1.32 V (README, Known issues).
- **cml_counter: the ripple was too slow for the register at 4.6 GHz** (271 ps at typ). Fix: 0.18 mA followers and
  0.2 V swing in stages 2 to 6 (229 ps), and the register's clock delayed by two slow buffers so that it samples
  between the end of the ripple and q1's next change (setup 59 ps, hold 133 ps at slow).
- **cml_counter: a subcircuit parameter named `ln`** is ngspice's natural logarithm: the cell did not parse.
  Fix: renamed.
- **tdc: a ±3 ps split between flops in the bench.** Cause: the sense amplifier's tail node remembers the time
  since its last evaluation, and the two measured FREF edges had different histories. Fix: a warm-up edge and
  equal cycles.
- **tdc: the NOR latch fell 250 ps slower than it rose.** Fix: keeper latches driven both ways, behind isolating
  inverters (the NAND latch had loaded the SA outputs by the held decision: hysteresis).
- **tdc: flop offset σ 1.37 ps at the first sizing.** Fix: latch and tail at L = 0.26 µm, pair 10/0.5 µm: about
  1.0 ps (5 mV); still above the plan's 1.5 ps at 3σ.
- **bias: R_copy drawn as one serpentine made its rhigh part about 5 times too large** (the model adds bend
  squares): vbn sat at 0.94 V in standby. Fix: 30 separate load copies.
- **bias: the first bandgap aimed at 1.2 V rose 0.55 mV/K.** Fix: R2 from 86 to 55 µm: VBG 1.05 V, flat to ±3 mV
  from −40 to 125 C.
- **bias: tails with collectors near VCC return avalanche base current into vbn** (about −2.5 µA each at VCC),
  which the vbn follower, sinking only its 50 µA, cannot absorb: 80 such tails lifted vbn from 1.21 to 1.4 V.
  Open: blocks keep fewer than about 15 tails with collectors that high; a follower that also sinks would
  remove the limit.
- **retimer: ckrd from one RC (τ ≈ 3 ns) depended on the previous pulse, and rise and fall differed** (2.73 ns
  CKRD pulses at slow). Fix: two RC sections, the second fed inverted (τ ≈ 1 ns), with a wider inverter between.
- **retimer bench: the standby entry never fell while CKR was high.** Cause: FREF starts at 2 ns, not 0. Fix:
  toff at 183.5 ns, so that case is exercised.
- **retimer bench at fast: "timestep too small" in the bias npns at the wake** at 263.88 ns. Not found; moving
  STANDBY's edge to 263.0 ns avoided it. Likely the same fault as the whole deck's (Transistor loop, above).
- **bias (second cut): bias_ok was high from power-up when STANDBY was low.** Cause: the RC node started at 0 V
  and only ten going low charged it. Fix: an hv PMOS on vbn holds it at VDD while vbn is down.
- **bias: the retimer deck's operating point failed** (gmin and source stepping, "trouble with xb.xq1", as in R13)
  once a MOS gate sat on the bandgap's base node. Cause: found by variants only, not explained. Fix: the
  bandgap check reads the R_copy tap and vbn, never vbg.
- **bias: a start-up PMOS gated by the reference node stalled the bandgap at fast** (vbg crept 0.48 → 0.61 V over
  0.6 µs): that node rose with the first mirror current and shut the start-up off early. Fix: an rhigh leak
  (0.6 µA, R2 trimmed for it) and 0.25 pF compensation instead of 0.5 pF.
- **bias: the follower's base current comes out of the reference current:** with 20 µA and every tail drawing
  base current at slow, the unit fell 8%. Fix: a 40 µA reference (scale 12.5): 5% left (README, Known issues).
- **bias: the hand-sized PTAT correction gave +12% unit current from −40 to 125 C** (the unit's Vbe at 0.5 mA has
  emitter-resistance and high-injection terms the log law misses). Fix: sized in simulation, about half.
- **bias: with 0.5 pF on the reference collector the unit took 31 ns to settle to 2%.** Fix: 0.1 pF: 8 ns (typ).
- **bias: the NAND's stack node was pulled to −0.12 V by a gate edge: 1.38 V across an sg13_lv device at fast.**
  Fix: toff on the top device and 37 fF on the stack node (bench: lv_max_v 1.289 V at fast).
- **retimer (second cut): input switches above a shared R_E had 0.6 V of gate drive at slow** (D swing 50 mV).
  Fix: each input tail has its own R_E, switched at VSS.
- **retimer: hv source followers into the CML-to-CMOS converter left its pair without drive at slow.** Fix: npn
  followers. A PMOS load on the pair could not pull below its source node (CKR never rose at slow): fix, a PMOS
  mirror against a sink, then an inverter; the sink's gate is en (on VDD it drew 100 µA in standby).
- **retimer: a floating converter node at standby entry cut CKR to a 1.6 ns runt.** Fix: the sink, on through en,
  holds ckr; ckr taken straight from the mirror made a 0.6 ns runt: the inverter restored.
- **retimer: the shared emitter's 0.4 V jump at ten's fall lifted en to 1.34 V** (over 1.32 V). Fix: every
  en-gated device has its source at VSS. An NMOS pass in the enable latch stalled en at 0.42 V: PMOS pass.
- **retimer: the shared tail emitter floated in standby and the bench's operating point failed** (NaN in the bias
  cell's bandgap npn). Fix: a PMOS holds it at VDD in standby.
- **retimer: ckrd from rppd spread 1.81x from slow to fast** (0.796 ns at fast). Fix: rhigh, whose −2300 ppm/K
  offsets its resistance corner at the hot slow corner: 0.84 to 1.40 ns.

- **cml_counter (second cut): cap_cmim given a third pin: the deck did not parse.** Fix: cap_cmim has two pins.
- **cml_counter: the standby operating point failed once the TSPC flops were in** (singular matrix): their
  dynamic nodes have no DC path while the clock is low. Fix: `rshunt=1e9` in the decks.
- **cml_counter: the first AC-coupled self-biased q1 converter took 270 ps (typ)**: the SH swing gives only about
  ±0.15 V round the inverter's threshold. Fix: a differential SH pair into a PMOS mirror (about 115 ps).
- **cml_counter: a full carry of five slow TSPC edges (about 550 ps) did not fit the register window at 4.6 GHz**
  (one output edge of a TSPC flop waits for its precharged node). Fix: p- and n-type flops alternate, so every
  carry edge is a fast one.
- **cml_counter: standby drew 112 µA from VDD** (dynamic nodes mid-rail at the standby operating point). Fix: the
  CMOS ground is switched by ten.
- **cml_counter: latches half-closed early; bits 5 and 6 were captured at 0.7 V** (soft gate drive). Fix: the weak
  first inverter only sets the delay; strong inverters drive the latch gates.
- **cml_counter: bit 1 was captured after k2 had changed (hold).** Fix, partial: 40 fF on latch 1's node.
- **cml_counter (160 devices): count errors at slow 3.2 GHz (7 of 132) and at every corner's top rate** (4.6 / 4.6 /
  7 GHz: 5 / 25 / 4; 4 at fast's 5.84 GHz), on the 63→64 carry where q6 rises after latch 6 has closed; and TSPC
  internal nodes pushed past the rails by the clock (1.35 V / −0.17 V: lv_max_v 1.37 V typ, 1.44 V fast). Fixed
  in part by the two closing groups (below); the top rate at slow and fast and the stress are still open.
- **tdc (second cut) bench: the swing window with FREF high read ph0 at 235 mV pp**: it began 0.3 ns after FREF's
  ramp and caught the sense amplifiers' kickback. Fix: the window starts 0.55 ns after the ramp.
- **tdc bench: `signoff sim ... tdc` without `--samples 0` started the 30 mismatch samples at once.** Fix: pass
  `--samples 0` while designing.

- **out_drv (this session): no failure; 12 tail units cut to 7 (8.95 mW at typ, was 15.4).** The drv bench's `--mc`
  by hand stopped with "Unable to find definition of model ... res_rppd": the kit's OSDI models load only through its
  `.spiceinit` in the run folder. Fix: the bench copies it there (9cccd13).
- **dco_core: on the bias cell the rsil + rhigh series load left −280 ppm/K at slow** (105 to 125 C). Cause: rsil's
  relative slope falls at hot and rhigh's share of the series load shrinks. Fix: rppd in parallel with rhigh (19 %
  of the conductance), whose share grows at hot: −34.5 / −3.0 / +40.0 ppm/K (typ / slow / fast, `dco`, b8803ea).
- **dco bench: temperature points on a time grid that followed the previous point were off by about 8 ppm/K.** Fix:
  a separate temperature pass on one time grid (b8803ea).
- **Not fixed, dco_core: the frequency's temperature slope moves with the band** (slow: +67 / +10 / −53 ppm/K at
  bands 27 / 28 / 29, hand runs): the on-resistance drift of the band switches that are on.
- **dco_buf and tdc: the phases reached the sense amplifiers at 0.15 to 0.20 V (R17).** Cause: the ring swings 0.21 V
  pp at 3.2 GHz, so a follower and AC coupling cannot give more, and each sense-amplifier gate took 56 fF. Fix: one
  CML preamplifier per ring pair and a 4u sense-amplifier pair: 323 / 279 / 387 mV pp (`tdc`, d8f9b31).
- **tdc: a 2u/0.5u sense-amplifier pair to cut the phase load.** Cause: the decision instant of a small pair moves
  with its mismatch (σ 12 mV at 9 mV/ps, against 5.7 mV with a DC input); a mismatch sample gave 16.2 %. Fix: back
  to 4u (σ 5.75 mV) with more preamplifier current.
- **tdc: a 6 fF dummy for a removed inverter put the counter flops 7.6 ps off at slow.** Fix: 4.2 fF.
- **tdc bench: `signoff sim --samples N` runs its samples side by side unless `-j 1` is given.**
- **cml_counter: subcircuit ports `g` and `G` are one node in ngspice** (names are not case-sensitive): a latch's
  clock was tied to its ground. Fix: the port is `ck`.
- **cml_counter: rppd follower pull-downs on the CMOS ground's lv switch lifted that ground to 2.06 V in standby.**
  Fix: their own sg13_hv_nmos switch (91d669f).
- **cml_counter: the self-biased ckr_cml converter's input rose to 1.42 V during the VCC ramp** (switched ground).
  Fix: its first inverter returns to VSS and idles at its threshold (about 30 µA at typ).
- **cml_counter: an nmos-pass latch with a keeper passed only 0.52 to 0.57 V**, under the inverter's threshold. Fix:
  transmission gates kept.
- **cml_counter: one closing time for all six bits cannot work:** the ripple after k2 (450 ps typ, 620 ps slow) is
  longer than 2T at 4.6 GHz. Fix: two closing groups, bits 1 to 3 and 4 to 6 (91d669f): 0 errors at 3.2 GHz at every
  corner and at typ's 4.6 GHz.
- **cml_counter: moving each TSPC flop's clock transistor next to its precharged node raised the overshoot** (1.43 V
  at typ). Reverted.
- **Not fixed, cml_counter: the top rate at slow (4.6 GHz, 28 errors) and fast (7 GHz, 2 errors), and sg13_lv stress
  in run (1.427 / 1.370 / 1.477 V):** latch 1's long-channel low-pass does not settle at slow 4.6 GHz; latch 6 closes
  on rd's slow edge at fast; TSPC and latch dynamic nodes are pushed 0.15 to 0.2 V past the rails (91d669f).
- **cml_counter bench: the power-up operating point does not converge below VCC = 2.0 V**; the ramp starts there.

## Logic flow (flow/, benches/flow.py; hand runs)

- **read_slang refused the LOCK flop with two asynchronous clears.** Fix: one clear, reset and STANDBY and
  the watchdog combined, and the pin also gated by STANDBY (`rtl/sustep_loop.sv`); the SPI frame likewise has one
  clear, CSN or RESET_N (`rtl/sustep_spi.sv`), which also stops the first frame after power-up from being lost in
  RTL simulation.
- **ABC's clock period read as 0** (the platform takes the SDC's first `-period` as a number; it was a Tcl
  variable), so ABC ran for over 16 minutes. Fix: ABC_CLOCK_PERIOD_IN_PS = 5000.
- **Synthesis stalled in ABC on the array multipliers.** Fix: `-booth` and ABC_AREA: synthesis in 1 minute.
- **An RTL VCD annotates only the ports in OpenSTA.** Fix: the VCD's port waveforms are replayed on the netlist
  in Icarus, with the outputs compared at every event, and OpenSTA reads the gate-level VCD
  (`benches/lib/logic_power.py`).
- **Not fixed: the logic is 14,400 cells (plan 5,000) and misses setup by 14.7 ns at slow.** Causes: the gains
  unit's wide products in one FREF cycle (7,400 cells), and the loop filter's two multipliers in the 5 ns from
  CKRD's rise to its fall. Next: stage the gains' products over several states; one multiplier (16P + I)·phe
  with the integrator holding I·phe.

## The logic's acquisition and dead-zone trim (branch logic-acq, 325d6fa / 7ff9119)

- **Trim from the burst's kick count** (d = b·kp/T, or (2·LO − b·kp)/T across the step) over-corrected about
  twice: the new burst's own integrator steps added to it, a walk pulse inside the interval biased it, and bursts of
  3 to 4 readings were off 20 to 130% as the phase moved during them. Fix: the mean of the words written over the
  interval (1268917).
- **Any full ±1 kick after the first microsecond misses switch_ff**, however good the trim: one reading makes a
  600 to 900 ppm period. Fix: quiet bursts spread their kick over 32 periods (20 to 40 ppm a period).
- **A spread kick without a trim could not hold a drift larger than its step.** Fix: quiet only with a trim, renewed
  up to three times, one step more each time.
- **The lock-point walk by poff steps wound up the integrator** (about seven readings and 200 ppm a sixth). Fix: a
  one-period pulse of the word (one sixth of phase), poff following two periods later. Its first version took its
  sign from a register set at the same edge, one period late, pushed the phase the wrong way and slipped; the sign
  now comes from poff.
- **Signedness:** `-48'(ks)` with ks unsigned made the word sum unsigned and its `>>>` logical: the word pinned at
  16383 and the loop slipped again and again (scratch Icarus harness). Fix: signed casts.
- **LEARN's measurement window:** 8 periods gave 1/8 sixth a period, up to 870 ppm at N = 24, too coarse for the
  trim; now 16. With the QOFF search starting at period 20, LEARN's 31-period limit was too short after a walk
  locked to the sixths' grid (QOFF not learned at N = 24, a slip at a q0 delay of 4.1 sixths); the limit is 47.
- Tried and dropped (harness, worse): holding twice the trim for 8 periods; not resetting the reference at walk
  steps; the first trim after the close at T ≥ 16 with a normal kick; T ≥ 32 in place of 64.

## The counter's top rate (branch counter-top, dca8278)

- **The converter's bias drifted with CKR's duty.** The rhigh from the first inverter's output set its input's mean
  to the output's duty times VDD, so the register's closings moved with the bench's irregular ckr pulses (65 to
  95 ps of spread). Fix: the input held at a tap of the vref divider at the inverter's threshold (10 to 40 ps).
- **A weak inverter must not drive a latch's gate**: its edge starts closing the latch as soon as it moves, and its
  delay follows the latch's data. Tried at slow 4.6 GHz (hand runs of the bench's count check): group 3 on soft
  edges, 6 errors (bit 4); group 2's nmos gate on the delay ramp, 4 (bit 2); group 3 from a low-threshold inverter
  reading a long ramp, 2 and 90 ps of spread; group 3 on the soft g3p with 0.4u gates, 2 (bit 6). Fix: the delays
  drive only inverters; g3p is the one soft gate left.
- **An nmos pass gate with a pmos keeper for latches 4 to 6** read every carry wrong at all three corners: the node
  rises only to VDD − Vt, and the closing's charge injection leaves it near the inverter's threshold.
- **A half-size last flop** (slow edge 11 ps sooner, fast edge 29 ps later: slow 2 errors) and **a stronger not-q6
  inverter** (o6b later) gave nothing.
- **Two closing groups could not hold three bits at slow 4.6 GHz**: bit 1's window and bits 2-3's overlapped by
  about 20 ps. Fix: three groups (bit 1; bits 2-3; bits 4-6), each on its own gate pair, the later two behind a
  weak-inverter delay; 8 devices freed by one-tail CML flops for stages 0 and 1 pay for it (160 devices).
- **The one-tail flop's instance order decided the slow power-up operating point**: slave transistors first
  failed, master first converges at every corner (the chance convergence of docs/failures.md's earlier notes).

## The set point's frequency counted crossings from time 0 (benches/lib/tune.py, fixed after cb62900)

- **tune.freq counted the ring's cycles from time 0**, and its loaded variant a number of rises from time 0 set by
  that first figure. Before the start-up kick the balanced ring's p0 − p3 wanders round 0 and crosses it, several
  times in the first picoseconds with self-heating off: the "sixth rise" came at 0.3 ns. Seen in a read-out run at
  typ on cb62900 (`signoff sim ... readout --corner typ`): it reported 5.49 GHz at the fastest code and chose band
  21, fine 186 as "3.2 GHz", where the ring ran at 4.65 and 2.60 GHz; hand decks on that run's netlists gave 3.302
  GHz at band 21, fine 128 (self-heating off) against 2.553 (on), whose crossings 20 to 30 give 2.556 and 2.551.
  Fix: both decks count from after the kick (2 ns and 25 ns); tune.freq at band 21, fine 128 / 186 and band 31,
  fine 255 then gives 2.556 / 2.604 / 4.654 GHz (self-heating off, typ), the loaded deck 3.313 GHz at band 26,
  fine 128 (hand runs). The loop's and the read-out's set points before this fix may have been off by such errors;
  that run's 0 read-out errors stand for the codes it ran, not for the 3.2 GHz code.

## The read-out at slow: the count frozen for 15 periods after the wake (sign-off run of 1934d8d; fixed in 20b5bab)

- At slow both read-out decks (3.989 and 3.2005 GHz) read the count at 123 to 127 for the first 15 reference
  periods, FREF edges 55 to 195 ns after the wake, while the ideal count advanced 32 a period: 15 errors at each
  code; from the 16th period every period read within 0.1 cycle, and QOFF was learned (0 = measured 0). Typ and fast
  ran out of the bench's 45 minutes.
- Cause (review R30): the decks ramp VCC in 20 ns with every tail off, so ckr_cml_p rises with VCC and drives
  C·dV/dt through the counter converter's 150 fF cap_cmim into its input, which only a 510 kΩ rhigh (R·C 80 ns)
  brings back to vb. At slow the input still sat at 0.76 to 1.26 V against the first inverter's 0.6 V threshold for
  about 14 periods after CKR started, so the converter read ckr_cml as high throughout and the register's latches
  stayed closed on the count they held. The six SH nodes behind the other cap_cmims rise the same way (R·C 11 ns).
- Fix (cells/cml_counter.sp, 20b5bab): every node behind a cap_cmim is held while `ten` is low by a pmos gated
  by `ten`, released at the wake: the converter's input at vb, the SH nodes at VDD (docs/blocks/cml_counter.md,
  "Hold of the coupled nodes"). With it the read-out decks wake at 50 ns in place of 100 (benches/readout.py).
- Result: the read-out bench's own code at slow on ebb5eb5 (run by hand, outside signoff's time-out: `python3` of
  benches/readout.py's main() on the slow header and cells of `signoff sim signoff/sustep.toml readout --corner slow`):
  the fastest code (3.964 GHz) read all 64 periods right from the first (largest deviation 0.124 cycle). The
  3.2 GHz code (3.179 GHz) read 63 right from the first and one wrong in period 40, 2 cycles low: the next note.

## The read-out at slow, 3.2 GHz: q1 sampled in its transition (ebb5eb5, hand run; open)

- In period 40 of the 3.2 GHz deck at slow the TDC's thermometer gave sixth 1 and the read-out took the count mod
  4 from {q1s, q0s} = {0, 0}, 2 cycles under the ideal; periods 39 and 41 read right. The logic learned QOFF = 5
  from the captures, while q0 toggles in sixth 0 as measured from the run (q0_p − q0_n against ph0 − ph3), so the
  read-out took sixth 1 as two sixths past q0's transition (s = 2, "q0 and q1 steady") when it was one: q1, which
  toggles after q0 falls plus stage 1's delay, was still moving at FREF's edge (the cell's header asks q1 to reach the
  TDC within about 30 ps of q0's fall; a sixth is 52 ps at 3.18 GHz). Not yet fixed. Candidates: the
  QOFF learning's choice between two neighbouring sixths when q0 toggles near their boundary
  (rtl/sustep_qlearn.sv), and q1's delay after q0 at slow, 125 C (stage 1's tail and the SH path,
  cells/cml_counter.sp). Not seen at the fastest code in the same run, nor at typ (the bench's code by hand on 378f732: 0 of 64 at each code); fast not run.

## The read-out's fastest code at typ stopped with trtol 20 (ebb5eb5, hand run; dropped)

- To cut the read-out decks' cost, ebb5eb5 raised trtol from 7 to 20 so that the fastest code (4.56 GHz at typ)
  would step at the 10 ps cap, as the 3.2 GHz code does (hand runs of the deck's first 75 ns after the wake: 12% less
  CPU, the ring 0.10% slower). The bench's own code run by hand at typ on ebb5eb5 then stopped the fastest code's
  deck at 720.6 ns, 5.4 ns after a FREF edge (at its fall), with "timestep too small" in dco_buf's ckc tail
  (xbuf.xqct, the device of review R50), after about 26 CPU-minutes; the 3.2 GHz deck was stopped with it. Not
  traced further (the cause could be the longer steps or the tail itself, R32, R50). Fix: back to the default trtol
  (378f732). The slow run above had trtol 20 too; there the fastest code (3.96 GHz) steps at the 10 ps cap either
  way.

## The measurement code, found by its unit tests (tests/, `make unit`)

- **A set point whose bandwidth or phase margin could not be measured was passed over.** Cause: model/run.py took
  the worst of N = 18, 24 and 32 with Python's `min`, which keeps a nan only when it comes first (a comparison with
  nan is false), so a nan at N = 24 or 32 left bw_mhz and pm_deg to the other two; the R9 spread figures the same.
  Fix: `bw_worst`, `least` and `largest` give nan when any value is nan. The model bench was not rerun with it.
- **Garbled inputs gave figures.** Cause: a nan sample dropped a crossing (loopcheck.crossings) and a nan deviation
  counted as no count error; edges that do not rise, time going back, a time and a value column of different
  lengths, and a DCO table that does not fall with the fine code (fine_for) were interpolated; a settling window
  with no whole reference period read 0 ns; SPI edges that overlap (gap 0, or tr of half a period) wrote PWL times
  that go back. Fix: each raises, or gives nan where a figure prints nan (settle).

## The logic's reset and register port (branch logic-reset, e85cf3c)

Found by the logic bench's reset test, cut reads and STANDBY-pulse sweep (review R38, R41, R42) and by a scratch
Icarus harness of the register port; each failed on the rtl/ of 6123322 and passes on e85cf3c.
- **LOCK was unknown after a power-up with STANDBY high.** Cause: LOCK's flop and counter had one asynchronous
  clear, RESET_N and STANDBY and the watchdogs combined; STANDBY held it low from power-up, so RESET_N gave it no
  edge, and LOCK stayed X from the wake to the first CKRD edge. Fix: RESET_N alone clears them; STANDBY and the
  watchdogs set a flag at once that holds the pin low and clears LOCK and its counter at the next edge.
- **The first register frame after reset was lost and MISO was unknown until it ended.** Cause: the same pattern
  in the register port: its frame flops were cleared by CSN | ~RESET_N, which CSN held high from power-up. Fix:
  RESET_N alone clears them; a flag set while CSN is high starts each frame; MISO is gated low while CSN is high.
  The bench had not seen it: its first frame wrote ALPHA's reset value. It now writes a5 and reads it back.
- **A cut read of STATUS cleared WR_ERR unseen.** Cause: the clear came at the read's 9th SCLK rise. Fix: at its
  24th.
- **A frame with more than 24 SCLK rises wrote again.** Cause: the bit counter stopped at 23, so each further
  rise took the shifted word as a new write (a 32-rise write of SP_WORD(0) = 0 cleared FF_EN at its 26th rise).
  Fix: the counter stops at 24.
- **A read of CTRL returned a stale word in Icarus.** Cause: the read multiplexer was a function called in a
  continuous assignment, which Icarus evaluates again only when the argument (the address bits) changes: a read
  of address 0 after a frame that left those bits at 0 returned the word from before the last write. Synthesis is
  not affected. Fix: an always_comb block.
- **25 and 30 ns STANDBY pulses raised a false LOL** (6 of the bench's 120 pulse-length and phase cases). Cause:
  the FREF watchdog armed on a CKR toggle still in its synchroniser from before the ring stopped, then counted the
  ring's restart (the bias's start-up) as missing CKR. Fix: it arms on the second toggle, as the DCO watchdog does.

## The warm start's word off the ring (loop bench, typ, 6123322)

- **The transistor loop, warm-started with the model's word, ran 1.1% slow and slipped every 4 to 6 periods.**
  The loop bench's first run at typ (commit 6123322, `signoff sim signoff/sustep.toml loop --corner typ`, analysed
  again by hand from its waveforms after its step finder failed): the settling run in the model locked at word
  21.76 (band 26) and read it back; the transistor deck restored it and closed 169 ns after its wake, at
  3.165 GHz, and slipped (phase error 2, 4, 6, 7 sixths, then re-aligned) while its integrator took the code to
  about 40 (3.190 GHz) by 500 ns; every count it read was right (0 errors, largest deviation 0.72 sixth). Cause:
  the model's table came from the ring loaded by the counter and the TDC, counted 25 to 55 ns after a wake, and
  the ring goes on drifting after its wake: a hand run of that deck at band 26, fine 22 counted 3.1996, 3.1936 and
  3.1888 GHz over 25 to 55, 60 to 90 and 95 to 125 ns. Fix in the bench: the table is counted from 250 to 280 ns
  after the wake, with the output driver and its 150 fF on the buffer as in the loop. Not fixed in the circuits:
  a ring that moves by about 1% over the first few hundred ns after a wake is a relock hazard of its own (review
  R30, the nodes coupled through cap_cmim that settle through their bias resistors); the model's relock does not
  have it.
- **The step finder missed the step.** Cause: it looked for edges 39 ps early against the grid, but every edge
  crosses VDD/2 about 50 ps after its grid time, so a 78 ps step left them 28 ps early. Fix: edges are compared
  with the first eight edges' own lateness.

## The drv bench on the real chain (benches/drv.py, benches/drv/drv.sp, 962b34f)

- **The fine code picked on tune.py's curve ran the ring 9 MHz above 3.2 GHz** (3.2090 GHz at band 26, fine 53,
  typ; the curve scaled to this deck's 100 steps a cycle by one more tune.py run at fine 128, which takes out
  0.4 %). Cause: tune.py's deck has no load capacitors; the drv deck's (ph, ckc, CLK) add 0.3 % (hand runs of
  both decks at that code, with and without them). Fix: no scaling run; the deck probes the ring at the first
  guess and moves the fine code once by the curve's local slope: 3.1997 / 3.2002 / 3.2002 GHz at typ / slow /
  fast.
- **After `reset` the run used the sparse solver**: the `option klu` given in `.control` did not outlive the
  reset that re-reads the deck between analyses (the log said "Using SPARSE 1.3"), and a vector set in one
  analysis (the fine code) was not seen from the next. Fix: the options as a dot line in the deck, the code
  kept in a `set` variable.
- **Not fixed (R32): out_drv's pair tail saturates at slow, −40 C, VCC 2.375 V** (Vce 0.11 V; dco_buf's ckc tail
  0.10 V; 0.22 and 0.21 V at fast). Cause: the pair's common emitter sits at the ckd high less two Vbe, and
  Vbe is largest cold. The rows still hold there (376.4 mV, 50.00 %).
- **Not fixed: on the chain the output's duty spreads by σ 1.92 % under mismatch** (typ, five seeds, 47.80 to
  52.73 %; σ 0.575 % over 30 seeds on the stand-in). Cause: a DC-coupled clock path from a ring that swings
  0.4 V pp differential: the ring's own offset moves p0 − p3's duty by up to 1.8 % and dco_buf's e0/e3
  followers add up to 2.1 %; out_drv adds 0.3 % at most. The row (nominal corners) holds; the fix (a duty-cycle
  correction loop or an AC-coupled ckd path) is open (`docs/blocks/out_drv.md`, Duty under mismatch).

## The warm start on transistors (loop bench, 3ca16b6, typ / slow / fast by hand)

- **The loop closed but sat 2 (typ) and up to 5 (slow) TDC steps off the lock point before the step.** Cause: the
  ring goes on drifting after its wake (signoff/pending, wake_drift): even counted 250 to 280 ns after the wake,
  the model's word was 0.32% (typ) and 0.38% (slow) off the code the transistor loop held, and the loop's
  integrator (ρ = α/32) follows a moving ring with a phase lag. Every count was right and the ring answered the
  step the right way (0.81 / 0.90 of its tuning curve). Not fixed: the wake drift's node is not found, and the
  logic's pull-in from the phase's slope (review R51) is not built.
- **At fast the deck stopped again in dco_buf's ckc tail** ("timestep too small" at 476.4 ns, xbuf.xqct, 14
  periods after the loop closed; 593.9 ns in the run of ee73f2c). Cause: the tail's headroom (review R32: 0.21 V of
  Vce at fast in the drv bench, 0.10 V at the slow cold crossing). Not fixed.
- **The logic's power window passed the end of its VCD** (make agreement's run of 240ca9c: the window ended at the
  deck's last time point, 1.1 ns after the logic's last event). Fix (c1caf3d): the supplies and the logic are both
  averaged between two reference edges.
- **The sign-off's loop bench did not fit CI's time.** A trial whole run of c1caf3d (five loaded decks of the ring
  a corner) reached the loop bench 32 minutes in, at load 22 on 8 cores, and was stopped after 55 minutes with its
  typ corner still counting the ring. Fix (3ca16b6): one loaded deck at fine 128 scales the five codes counted on
  the ring alone (typ: the same C_mid, 2107, and dC, 102, as the five loaded decks of 240ca9c), the read-out bench's
  time at the plan's 20 minutes, and the agreement's microsecond a make target.

## The model bench after the review of the second landing (branch model-fit, 180354e)

- **The z-domain latency stopped half a ckv8 period short** (review R36). Cause: `latency()` and `latency_worst()`
  ended at ckv8's third rise after CKRD's fall, where `rtl/sustep_sdm.sv` computes the first code from the new
  word; it shows it from the fall that follows. At N = 18, typ, the margin printed 57.94° and was 55.98°, the
  bandwidth 4.688 MHz and was 4.958 MHz (limit 5.0). Fix: both end at that fall (u = u0 + 2.5 ckv8 periods), and
  the z-domain takes the longer of that bound and the longest latency the runs measure at the code change at
  that N. The phase-modulation check agrees with the corrected latency (typ: −92.5° run, −91.1° z-domain).
- **The ckv8 bound on the latency is not a bound at every N.** Cause: CKRD's fall waits up to two DCO periods for
  q0's next rise, and that wait, like ckv8's phase, is set by each lock's counter state; the bound takes CKRD's
  fall from run A's two locks. Measured at the code change: N = 23 at typ 17.88 ns against 17.43, N = 18 at slow
  21.35 ns against 21.21 (`latency_run_max_ns_nN`). Fix: the longer of the two is used.
- **The model's temperature law was one-sided** (R37, R46). Cause: the slope was measured from the corner to 20 C
  up and applied both ways, while the ring's TC bends (rhigh's second-order term): at typ +16.5 ppm/K from 27 to
  47 C and +55.2 ppm/K from 27 to 7 C. The relock figure came from the small side (133 ns at typ). Fix: the
  quadratic through three temperatures in `model/dco.va` (tc, tc2), the relock run in the direction of the larger
  drift: 283 ns to 7 C and 303 ns back at typ (the 300 ns stretch row now missed there).
- **Periods and phases were written with too few digits.** Cause: `echo` prints 6 digits (5 ppm of a period in
  the DCO fit), and the loop's `wrdata` 8 (±4 ppm a reference period at N = 24 after 10 µs). Fix: the fit prints
  tb − ta with `print` at 12 digits; the loop deck writes with `numdgt=12`.
- **Switches between set points miss 1 µs** (R35, R47; the logic, not fixed). Run C's twelve switches between 18,
  23, 28 and 32 (180354e): at typ three took 1129.5 to 1359.5 ns (28 → 32, 18 → 28, 23 → 32); slow and fast kept
  all twelve within 709.5 and 829.5 ns. With the first-load tour 0.6 µs longer (dcc3733) other switches missed:
  32 → 23 at typ (1099.5 ns) and 18 → 28 at slow (1329.5 ns). In each, LOCK rose 423.5 ns after the switch; the last
  periods off were the kick of a late −1 burst at the edge of the TDC's zero step (260 to 820 ppm), or once (32 →
  23, dcc3733, typ) a residual of 103 to 105 ppm the trim had not yet taken out. The switch_ff row (32 → 24,
  run A) moved from 789.5 to 1339.5 ns at typ with rtl/ unchanged: the DCO fit's periods moved by up to 5 ppm (12
  digits) and run A's first relock now goes to 7 C; with the former +20 C step on the new fit it gave 1279.5 ns
  (run A alone by hand on the typ fit of dcc3733). Cause: the feed-forward residual left in the zero step (R47);
  the calibration per set point over M ≥ 2048 periods and the mid-step re-align are not built.

## The ring's drift after a wake (dco_core, vfb; hand runs of the ring woken in a transient)

- **The ring ran 0.7% fast after each wake and came back over hundreds of ns** (signoff/pending, wake_drift; the
  warm start's word 0.32 / 0.38% off the ring at typ / slow, 3ca16b6). Cause: a wake lowers the ring nodes' common
  mode by about 0.1 V (the loads' drop), and the six fine and dummy plates behind their 1.2 pF cmims take that
  step; the charge they need comes through their 20 kΩ from vfb, whose 20k/40k divider (13.3 kΩ) carries them and
  its own 2 pF: about 150 ns for the common mode. vfb fell from 0.795 to 0.695 V and was back at 0.779 V only
  300 ns later; the ring, band 26, fine 22 at typ, counted 3.3063 GHz over 64 cycles from 20 ns and 3.2832 from
  250 ns. Fix: a 1k/2k divider on vfb while `ten` is high (0.4 mA from VDD, 0.48 mW), switched at both ends so
  standby keeps only the 20 µA divider: the ring is within 0.03% of its final frequency 90 ns after the wake
  (the plates' own 20 kΩ × 1.55 pF and the band plates' vb nodes are what is left), and flat from 120 ns
  (`docs/blocks/dco_core.md`, The wake). The dco bench prints the drift (wake_30ns_ppm, wake_90ns_ppm).
- **With the drift gone the warm start held the lock point** (loop bench at typ and slow on the cells of this
  change with wire estimates on dco_buf's tail nodes that were then dropped, by hand): the word 0.031 / 0.018% off the
  code the transistor loop held (0.32 / 0.38% before), |phase error| at most 1 in the four periods before the
  step, `locked` = 1 at both.

## The whole loop at fast still stops as the fine code steps (review R32, R50; hand runs of the fast warm start)

- **"timestep too small" 153 to 158 ns after the wake, where the fine code jumps from 128 to the restored word
  (178) as the loop closes.** Runs of the loop bench's fast deck of 3ca16b6, each changed in one way: dco_buf's
  ckc and ckd tails as sg13_lv nmos mirrors (their emitters sit two Vbe under the ring: the ckc tail had 0.20 V of
  Vce at fast, −40 C) got past dco_buf and stopped at 481.5 ns ("trouble with vvdd#branch"); 500 Ω in each fine
  line (a buffer's drive in place of the bridge's ideal edge) stopped at 476.5 ns in the counter's stage-0 tail
  (xcnt.xt0.xqt), the same two-Vbe stack. An nmos tail in the counter's stages 0 and 1 then left the counter
  bench's standby operating point without a solution at slow (125 C), and with the nmos tails in dco_buf the
  drv bench's lv_max_v (dco_buf's sg13_lv devices) read 1.397 / 1.517 / 1.381 V at typ / slow / fast, over
  1.32 V (the node was not traced). Not fixed: the
  three changes are not kept; a tail that keeps its headroom, its standby voltages and an operating point (an hv
  device, a held drain or a lower stack) is open (signoff/pending, lock and tail_headroom).
- **The agreement's longer warm start at typ stopped too** (`make agreement CORNER=typ` on ac44ba4): "timestep
  too small" at 1092.4 ns in the bias cell's bandgap (xbias.xq2), 0.47 ns after a reference edge, 769 ns after the
  wake and 33 periods after the step, the fine code toggling 52/53. The lock run of the same deck ends at 887 ns and
  ran through at typ and slow twice. Not traced: ngspice names the device that failed first, not the cause, and
  the bandgap's nodes carry 2 fF each (`cells/bias.sp`), a loop that trap may ring in.

## The crossings (signoff/crossings.toml, each block's bench once a crossing on 662e4ad; open)

The crossings are listed in `docs/datasheet.md` ("Crossings"). What failed there:

- **At slow, −40 C, VDD 1.14 V, VCC 2.375 V the retimer bench stopped on its own check**: 13 ckr_cml edges of
  each sense while running, where it needs 15. Read by hand from the run's waveform, CKR gave four pulses (273.6
  to 303.7 ns) after the second wake before bias_ok rose at 307.3 ns, which review case 3 forbids, and bias_ok
  came 47.8 and 43.7 ns after `ten` (33.9 ns at slow in `docs/blocks/bias.md`), so the second run held only five
  CKR pulses after bias_ok. Cause: the enable latch's PMOS pass pulls `en` down only to about |Vtp|, and at ss
  and −40 C that is no longer under XIE1's skewed threshold. A hand run of the bench's deck with `en` and `enb`
  saved (ngspice on the run folder's `retimer_bench.sp`, 662e4ad) shows `en` falling only to 0.63 V with FREF
  low after bias_ok fell, `enb` at 0.06 V, so the keeper holds the enable open: CKR stayed high through the
  whole standby (185 to 262 ns, where the cut pulse should end within about 5 ns) and ran at once after the
  wake. On the first wake `en` followed bias_ok up through the same pass only slowly (0.29 V 32 ns after
  bias_ok), hence the first CKR 44 ns after bias_ok. Not fixed.
- **At the same crossing bias_ok was high for about 70 ns during the VDD ramp** with STANDBY low and VCC still
  at 0 (the bias bench's `pu_bias_ok_vcc_v` read 0.000 V). A hand run of that bench's power-up deck with `xb`
  and `vbn` written (ngspice on its `bias_pu.sp`, 662e4ad) showed bias_ok at 0.82 V at 0.1 µs, the end of the
  VDD ramp, with `xb` at 0.58 V; `xb` (150 fF) was back at VDD by 0.127 µs, and the flag then rose as designed
  at about 1.0 µs (VCC 1.90 V, VBG at 92%). Likely cause: with STANDBY low, `ten` rises with VDD and XPD is off,
  so `xb` is raised only by XPV, an hv PMOS that conducts little at ss, −40 C while VDD is low, whereas the lv
  PMOS of the inverter lifts bias_ok with VDD. Whether the logic can see the pulse depends on RESET_N during
  the ramp, which was not checked. Not fixed.
- **At fast, 125 C, VDD 1.14 V, VCC 2.375 V the counter's power-up deck and the retimer's deck found no
  operating point** ("Transient op failed, timestep too small" after gmin and source stepping failed; the
  retimer's log names the bias cell's `xb.xq1`, the counter's its bias fixture's `xb.xq`). The retimer's deck
  failed the same way at both passives-against-transistors crossings (27 C, nominal supplies). Neither bench gave
  a figure there. Not traced: it looks like the operating point that converges or fails by chance ("Transistor
  loop" above; the retimer bench's own slow corner has no figures for the same reason), which the whole-loop deck
  avoids by starting from a power-up, but the two benches still start from an operating point.
- **Review R32 at three of the four crossings: out_drv's and dco_buf's tails kept under 0.3 V of Vce.** drv bench: out_drv
  0.110 V, dco_buf 0.098 V at slow, −40 C; 0.204 and 0.216 V at fast, 125 C, low supply; 0.135 and 0.133 V at ss
  with fast passives at 27 C and nominal supplies, where the slow HBT's Vbe meets the fast resistors' larger
  current (0.371 and 0.361 V at ff with slow passives). Rows out_swing and out_duty still held. Not fixed (R32's
  level shift is not built).
- **The counter missed its own top-rate check at slow, −40 C**: 2 errors at 4.6 GHz and `fmax_ghz` 0, as in
  the hand run at slow in `signoff/pending` (counter_top_rate); it counted 3.2 GHz without error. The ring's
  top at this crossing is 4.19 GHz (drv bench, `ftop_ghz`), so the read-out row's fastest code lies below the
  rate that failed; the read-out bench was not run there.
- **Row fine_step missed at ff with slow passives (27 C, nominal supplies)**: 2.129 MHz at the carry 191 → 192 of
  band 28, the band nearest 3.2 GHz there (mean step 1.493 MHz; carries 63 → 64 and 127 → 128 1.473 and 1.721
  MHz). The band's fine range is 11.7 % of its frequency, against 7.3 to 9.4 % at the other crossings. Likely
  cause, not traced: the fine plates at their largest (cap wcs) against the fast ring's smaller own
  capacitance give each fine step a larger share, and the step grows along the code to the last carry. Not
  fixed.
- **The drv bench printed `ph_skew_top_ps` = 156.6 at ff with slow passives (27 C)**, against 1.0 to 1.3 ps at the
  other crossings. Read by hand from that run's top-code waveform (`drv_top.txt`), the six crossings of ph(k) −
  ph(k+3) lie within 1.44 ps of a T/6 grid (T = 237.1 ps, 4.218 GHz): the ring was sound. Likely cause: the bench's
  residual `mod(t − i·T/6 + T/2, T)` is averaged over cycles, and when a pair's crossings fall near the wrap the
  mean mixes values near 0 and near T. Not fixed here (no bench was changed); no row reads this figure.

## The DCO's loads and temperature slope (review R16, R34, R46; a trial, not merged)

Hand runs of the dco bench's temperature pass (its own deck from `benches/dco.py`: dco_core on the bias cell with
dco_buf's input load, one band at fine 128, 16 cycles on one time grid, at T0 and T0 ± 20 C inside −40..125 C),
the three corners side by side, each with the bias cell's R_copy made of the same parts as the load.

- **rsil + rhigh in series alone, the specification's recipe, cannot hold slow.** rhigh shares of 0.60 and 0.68 of
  205 Ω: typ −212 / −239 and +206 / +182 ppm/K (7 / 47 C, band 25), slow −362 and +53 (105 C, band 28), fast −257
  and +175 (−20 C, band 21). Cause: f goes as R_load^−0.975 and the ring drifts −350 to −372 ppm/K of its own on a
  load of zero TC, at every corner, so the load must drift about −380 ppm/K everywhere; the series pair's slope
  rises with temperature (review R46), and the share that zeroes typ and fast (0.645) leaves slow near −130. A
  load with zero TC near 40 C would leave f at the ring's own −350 ppm/K. Fix: a parallel rhigh, whose share
  grows at hot, bends the load the other way (below).
- **(rsil + rhigh) ∥ rhigh (series share 0.595, parallel 13% of the conductance): slow −107 ppm/K.** Typ band 26
  −1 / −11, fast band 20 −34. Cause: with rsil's ±14% and rhigh's ±25% sheet the slow ring ran 7% slower and the
  band nearest 3.2 GHz moved from 28 to 29, and at slow the slope falls about 60 ppm/K a band (bands 28 / 29 / 30:
  −51 / −107 / −173; typ about 16 a band): each band switch that is on adds its on-resistance drift. Fix: rppd
  (±10%, flat TC) in the series branch narrows the load's corner spread, and the shares were fitted to the kit's
  resistor law (tc1, tc2, heads) against the four measured slopes.
- **The first fitted load (rppd as five 4 µm strips 4.9 µm long, rhigh as eight) sat about 85 ppm/K below its
  fit at every corner, and ran 3% slow at typ.** Cause, not fully traced: the fit took the ring's own drift from a
  load without rppd, and knew nothing of the resistors' substrate capacitance (the kit's area term; the strips
  covered about 170 µm² a load). Fix: one rppd strip, rhigh in five strips, the largest parts at VCC, and the fit
  re-made on each run, so that it corrects its own offset.
- **The next one (parallel share 26%) read +123 ppm/K at slow** (typ band 25 +80 / +111, fast band 21 +72): the
  smaller parts made the ring 2% faster, slow's band went back to 28, and the whole load sat 80 ppm/K high. Fix:
  the fit on this run gave a parallel share of 19% and rhigh 32% of the series branch: −10 / +9, −10 and −12
  ppm/K (typ band 25, slow 28, fast 21); the neighbouring bands −25 / −9 (typ 26), −70 (slow 29), −2 (fast 20).
- **R_copy at 256 times the new load: the unit carried 509.8 µA at typ** (bias bench): the ring's current and power
  1.7% higher than before. Cause: the reference leg's PTAT trim was made with the former copy, 53.4 kΩ, 1.7% above 256 × 205 Ω.
  Fix: R_copy is 260 times the load, part by part (501.8 µA).
- **Band switches twice as wide (6 µm), tried to flatten the slope against band: not kept.** On the 26% load the
  slopes fell by 49 to 79 ppm/K at the three corners, but the ring ran 13% slower (the switches' drain junctions),
  which would take the band plan apart; the band dependence stays (see dco_core's open points).
- **Not merged.** With this load and dco_buf's ckc and ckd pairs on the ring (below) the loop bench's transistor
  deck at typ stopped in the counter's stage-0 tail; with this load alone its QOFF deck at slow found
  no operating point ("timestep too small" at the initial time point in the bias cell). Loaded by dco_buf
  itself the dco bench read −44.8 / −75.9 / −43.1 ppm/K, not the −10 to −12 of the former fixture.

## The whole loop at fast: the tails two Vbe under the ring, then the fine code's steps (review R32, R50; hand runs of 07e41c3's fast deck)

The loop bench's transistor deck at fast (ff, −40 C, VCC 2.625 V; the deck written by the whole sign-off run of
07e41c3, restored table of that run: band 21, word 11656) stops 8 to 18 ns after the logic loads the set point
(band 16 → 21 at 468.8 ns, fine 128 → 182 at 477.5 ns, the wake at 323 ns). Each run below is that deck changed
in one way, one thread, by hand; "stop" is ngspice's "timestep too small" and the device it named.

| deck | stop | named |
|---|---|---|
| as written | 487.0 ns | dco_buf's ckc tail (xbuf.xqct) |
| 5 fF on the ckc and ckd tail collectors | 478.0 ns | the same |
| 10 fF on seven dco_buf tail nodes | 542.7 ns | the same |
| dco_buf's ckc and ckd pairs on p0/p3 directly (30 fF dummies) | 565.2 ns | dco_core's stage-1 pair (xdco.x1.xqb) |
| ngspice's default abstol and vntol | 475.6 ns | out_drv's pair tail, its substrate node |
| xmu = 0.4 (damped trapezoidal) | 509.3 ns | out_drv's pair tail |
| dco_buf's pairs on the ring (16 fF dummies) and out_drv's pair on ckd (0.3 V) | 476.8 ns | the logic's bridge into fine bit 6 |
| the same and 500 Ω in each fine line | 486.4 ns | the fine bank's cmim on p0 (xdco.xf0.xc) |
| the same with 2 kΩ a fine line | 476.8 ns | the counter's stage-0 tail (xcnt.xt0.xqt) |
| 500 Ω a fine line and xmu = 0.4 | 485.0 ns | the fine bank's cmim on p0 |
| 2 kΩ a fine line, 200 ps logic edges and xmu = 0.4 | past 567 ns (stopped by hand) | — |

- **Cause, as far as traced.** Behind emitter followers, dco_buf's ckc tail had its collector at 0.61 to 0.70 V over
  a 0.41 V emitter at fast, −40 C: 0.20 V of Vce with the base-collector junction 0.70 V forward (saved nodes of the
  first run); out_drv's pair tail and the counter's stage-0 tail sit the same two Vbe under their inputs. Every
  stop comes within 20 ns of the first code steps, and with those tails lifted the named device moved to the fine
  lines, the fine bank and the counter's tail.
- **Tried on the cells, not kept.** dco_buf's ckc and ckd pairs hung on the ring nodes as its preamplifiers do,
  with 16 fF dummies on the other four nodes, and out_drv's pair took ckd directly, ckd swinging 0.3 V (a trial,
  not merged). In the drv bench the least tail Vce of dco_buf and out_drv was 1.08 / 1.065 / 1.076 V and
  0.865 / 0.863 / 0.831 V at typ / slow / fast (0.27 V at typ before), 0.68 V or more at three crossings,
  out_swing 424.9 / 387.3 / 484 mV, the two cells 3.8 mW less at typ (buf 6.63, drv 6.24 mW); tdc_mismatch
  13.49 %, tdc_corners 2.739 / 2.814 / 2.318 %; the dco rows met. But the loop bench's transistor deck at typ,
  which ran through on the former cells, then stopped in the counter's stage-0 tail (xcnt.xt0.xqt) at 528.7 ns,
  0.7 ns after a fine-code step (hand run on main with these cells; and at 672.5 ns with the new ring load
  as well), while slow locked (42.05 mW). So the counter's two-Vbe tail is the next weak point at every
  corner, and these cells wait for it.
- **Not kept.** xmu = 0.4 moves the ring itself: the loop bench's set-point deck at typ (tune.sp of 07e41c3) read
  3.3996 GHz against 3.2765 GHz at the default 0.5, 3.8 % off, so the one run that went on past 567 ns does not
  stand for the circuit. The fine-line resistors (the logic's output cells) and slower logic edges did not carry
  the deck through alone and are not in the bench. **Open:** the counter's stage-0 and stage-1 tails (two Vbe
  under ckc and q0), then dco_buf's and out_drv's as tried above, and the stop at the fine code's steps
  (signoff/pending, lock and tail_headroom).
