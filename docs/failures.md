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
