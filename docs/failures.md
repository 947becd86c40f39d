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
  (checked one at a time on copies of the kit's model); IHP-Open-PDK issue 765 reports the same for switched
  HBTs. Fix: a 10 ps largest step in every deck the loop's gain comes from (`benches/lib/tune.py`), so the
  loop simulates the ring it was set from. A damped trap (xmu 0.05) ran but stopped the ring or moved it 15%.
- **With any XSPICE instance in the deck the step fell to about 1.3 ps.** dco_core, dco_buf and out_drv alone:
  956 time points in 22 ns; with one adc_bridge on VDD, or a d_source and a d_inverter on nodes of their own:
  17,095 to 17,216, whatever trtol, tmax or tstep said; the loop deck ran 840 to 880 points a ns once awake, some
  6 CPU-hours for its 1.65 µs. Cause: ngspice sets trtol to 1 in a deck with any 'A' device unless the control
  variable xtrtol says otherwise (its log says "Reducing trtol to 1 for xspice 'A' devices"); the same analog deck
  at trtol 1 gives the same 17,216 points. Fix: `set xtrtol=7` in the loop deck, the trtol of the decks that
  measure the DCO's gain: 103 points a ns once awake (30 ns hand run, typ), about 45 CPU-minutes for the run.
- **Not fixed: "timestep too small" in the bandgap's npn (xbias.xq1) once CKR runs.** In the sign-off run of
  a6ecf52 the read-out deck at typ passed its operating point and woke, then stopped at 120.6 ns, 40 ns after FREF
  started, at a 10 ps largest step; at slow its operating point failed at the same device. Not found yet.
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
- **Not fixed, cml_counter: count errors at slow 3.2 GHz (7 of 132) and at every corner's top rate** (4.6 / 4.6 /
  7 GHz: 5 / 25 / 4; 4 at fast's 5.84 GHz), on the 63→64 carry where q6 rises after latch 6 has closed; and TSPC
  internal nodes pushed past the rails by the clock (1.35 V / −0.17 V: lv_max_v 1.37 V typ, 1.44 V fast).
  Next: latch each bit on a clock delayed by its own ripple; gentler clock edges into the TSPC stages.
- **tdc (second cut) bench: the swing window with FREF high read ph0 at 235 mV pp**: it began 0.3 ns after FREF's
  ramp and caught the sense amplifiers' kickback. Fix: the window starts 0.55 ns after the ramp.
- **tdc bench: `signoff sim ... tdc` without `--samples 0` started the 30 mismatch samples at once.** Fix: pass
  `--samples 0` while designing.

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
