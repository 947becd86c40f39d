# cml_counter: DCO edge counter

`cells/cml_counter.sp`, bench `benches/counter.py` (`signoff sim signoff/sustep.toml counter --corner CORNER`).
160 devices against its budget of 160 (MOSFETs, npn13G2 and resistors; the first cut had 435): 30 npn13G2,
101 sg13_lv MOSFETs, 1 sg13_hv_nmos, 18 rppd, 10 rhigh; and 7 cap_cmim, which the budget no longer counts
(`python3 benches/lib/devices.py cells/cml_counter.sp` counts them too: 167).

## Function

q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges
mod 128. Stages 0 and 1 are npn13G2 CML toggle flops; stages 2 to 6 are CMOS.

| port | direction | domain | level | what |
|---|---|---|---|---|
| ckc_p/n | in | VCC | CML | DCO clock (dco_buf's ckc) |
| ckr_cml_p/n | in | VCC | CML | retimer's CML output; cnt is held while it is high |
| vbn | in | VCC | bias | unit-tail bias (docs/blocks.md) |
| ten | in | VDD | CMOS | high = run; low = standby (every tail, follower pull-down and the CMOS ground off) |
| q0c_p/n | out | VCC | CML | q0 itself (stage 0's slave outputs), clock of the retimer's flop |
| q0_p/n, q1_p/n | out | VDD | SH | q0 and q1, AC-coupled to vref = 0.63 VDD, for the TDC's sense amplifiers |
| q0b_p/n | out | VDD | SH | stage 0's master (AC-coupled likewise): toggles on each falling ckc edge to the value q0 takes next |
| cnt1..cnt6 | out | VDD | CMOS | q[6:1]: transparent while ckr_cml is low, held while it is high |
| ckv8 | out | VDD | CMOS | not q2 (DCO/8; inverted, see Known issues) |

## Circuit

- **Stages 0 and 1** are CML master-slave toggle flops on one tail each: the clock pair steers the tail to
  x (the slave's data pair and the master's cross-coupled pair) or to y (the master's data pair and the
  slave's cross-coupled pair). The two pairs on a node have the same bases (m on x, q on y), so the tail
  splits in half and each latch runs on half of it, as a latch with a tail of its own would: 16 devices a
  flop where two latches took 20.
- **Stage 0** (DCO rate): tail 0.64 mA (rppd 2u/3.6u), 0.32 mA a latch (0.37 V swing), clocked through a
  follower pair (0.18 mA a side, rppd pull-downs). Its slave outputs are q0c.
- **Stage 1**: tail 0.36 mA (rppd 1u/3.7u), 0.18 mA a latch (0.28 V). Its clock is q0c through q0's SH
  followers (one Vbe down, 0.15 mA rppd pull-downs).
- **SH outputs** q0, q0b, q1 (review R15, as dco_buf's ph0..ph5): a follower pair (q0's also clocks stage 1;
  q0b's and q1's have their own, 0.1 mA) drives a 218 fF cap_cmim into each SH node, which an rhigh of about
  45 kΩ holds at vref = 0.63 VDD, made here by an rhigh divider from VDD (20 µA; its tap vb = 0.52 VDD
  biases the ckr_cml converter). The SH level therefore
  comes from VDD alone: it sits at vref ± half the coupled swing in run, and at VDD in standby and power-up
  (the hold, below); nothing is kept alive from VCC. Rb (Cc + load) is about 11 ns: a q1 half period (1.1 ns at 1.8 GHz)
  droops by 10% of the swing, the README's VCC ramp (1 µs) lifts the nodes by about 25 mV. After a wake
  the SH nodes centre on vref within a few of these time constants (see Known issues).
- **Switches**: the CML tails (1.0 mA) share one sg13_lv ten switch (24u), s0, which is also the ground of
  every CMOS part (in standby their dynamic nodes leak to any level; with no ground nothing draws crowbar
  current). The followers' rppd pull-downs (1.06 mA) share an sg13_hv_nmos ten switch (60u/0.45u), s1: in
  standby the followers float up towards VCC − 0.5 V and pull s1 up with them, which no sg13_lv terminal
  may see.
- **q1 to CMOS**: nmos pair on q1_p/q1_n (SH, around vref), pmos mirror; k2 = not q1 is the mirror's output
  (no inverter). The pair has no tail: its sources sit on s0.
- **Stages 2 to 6**: TSPC toggle flops (9T, D = own output). A TSPC flop has a fast output edge (the one
  that needs no precharged node to flip first; 50 to 70 ps at typ) and a slow one (100 to 140 ps). A
  ripple edge must be a fast edge, so the chain alternates a p-type flop (toggles on its clock's rise,
  falls fast) and an n-type flop (toggles on its clock's fall, rises fast): o2 = q2, o3 = not q3, o4 = q4,
  o5 = not q5, o6 = q6, each toggling when the bit below falls.
- **Register**: six dynamic latches (transmission gate into an inverter), transparent while ckr_cml is
  low, in three groups with their own closings (Register timing): bit 1, bits 2-3, bits 4-6. Data: k2,
  not q2 (the ckv8 inverter), o3, not q4 (an inverter with 0.2u channels, about 60 ps slower at slow, which
  moves bit 4 towards bits 5 and 6), o5, not q6. Latches 4-6 have 0.6u gates (the others 0.4u).
- **ckr_cml to CMOS**: a cap_cmim from ckr_cml_p into an inverter (1u/2u, threshold 0.52 VDD at typ, slow
  and fast) whose input an rhigh (about 510 kΩ, R·C about 80 ns) holds at vb, the vref divider's tap at that
  threshold. The input's mean is then vb whatever ckr_cml's duty; the former feedback resistor from the
  inverter's output set it to the output's duty times VDD, and the closing delay drifted with the duty (65 to
  95 ps from pulse to pulse in the bench). Six inverters follow; with ckr_cml rising: g1n (the first
  inverter) falls and g1p rises (bit 1); a weak-nmos inverter (0.3u/0.24u, a delay that gates nothing),
  then g2p rises and g2n falls, sharp (bits 2-3); then a weak-pmos inverter (0.3u/0.17u) whose soft edge is
  g3p, and g3n, sharp (bits 4-6). Every stage returns to s0: in standby the converter draws nothing and its
  input is held at vb (the hold, below).
- **Hold of the coupled nodes** (review R30): every node behind a cap_cmim is held by a pmos gated by `ten`
  while the tails are off, and let go at the wake; the cell has no bias_ok, and `ten` is the signal that
  turns the tails on. Why: with the tails off, every CML output and follower output sits at or near VCC, so a
  VCC ramp drives C·dV/dt through each coupling capacitor into the node behind it, which only its bias
  resistor brings back (R·C 11 ns for the SH nodes, 80 ns for the converter's input). With the 20 ns ramp of
  the read-out and loop decks the converter's input was still 0.76 to 1.26 V, over its 0.6 V threshold, for
  about 14 reference periods after CKR started at slow, so the register's latches stayed closed and the
  read-out read a frozen count (docs/failures.md); R30 also found 2.22 V gate to source on its first
  inverter's nmos during the ramp.
  - The converter's input `a` is held at vb by a 1u/0.13u pmos whose well is on vb (no body effect, so it
    conducts at a gate drive of vb alone, and harder the further a ramp pushes `a` up). At the wake
    ckr_cml_p steps from VCC (tails off) to its low level, so `a` starts about 0.35 V under vb, below the
    threshold (the latches transparent, as with ckr_cml low), and centres on vb well before the first CKR
    (R·C 80 ns; CKR opens 25 to 35 ns after the wake, once bias_ok is up).
  - The six SH nodes are held at VDD by 0.5u/0.13u pmos devices, not at vref: the coupling current of six
    nodes in a 20 ns ramp (about 22 µA each) is far more than the vref divider's 20 µA, while VDD takes it,
    and VDD is the most an SH node may reach in any state. At the wake the followers' pull-downs turn on and
    their outputs step down 0.35 to 0.7 V, which takes each SH node from VDD to within about 0.2 V of vref.
  - In run each pmos has its gate at VDD and its other terminals at vb or vref ± 0.2 V: off.
  - Cost: seven devices (the budget's last seven) and about 6 µA from VDD in standby (each held SH node
    feeds the vref divider through its 45 kΩ bias resistor).
- Explicit capacitance on every internal node of the latches, flops and converters (1 to 2 fF) and wire
  loads (2 to 3 fF) on outputs.

## Register timing

CKR rises at a q0 rise (odd count n). q1 changes at the even edges n − 1 and n + 1 (if at all), and bits
2 to 6 ripple from q1's fall: bit k's data is steady for count n from (edge n − 1 + its latest arrival) to
(edge n + 1 + its earliest arrival). One closing instant for all six bits needs the whole ripple after k2
(four fast TSPC edges, the last bit's slow edge and an inverter: 460 ps typ, 650 ps slow) inside 2T, which
fails at 4.6 GHz (2T = 435 ps). Two groups (bits 1-3, bits 4-6) were not enough at slow 4.6 GHz: bit 1's
window and bits 2-3's overlapped by about 20 ps (commit 91d669f, Known issues there). The register closes
in three groups, each inside its own bits' window.

Windows and closings, ps after ckr_cml's rise (fixture delay 40 ps), read from the waveforms of hand runs of
the bench's count check at the top rate (its `count_check` imported by a helper outside the repository,
each corner's signoff header, cell as committed in dca8278): each bit's data crossings mapped to the edge that caused them; a gate's figure is its VDD/2
crossing over the five (three at fast) ckr_cml pulses:

| corner, rate | bit 1 steady | g1n↓ / g1p↑ | bits 2-3 steady | g2p↑ / g2n↓ | bits 4-6 steady | g3p↑ (soft) / g3n↓ |
|---|---|---|---|---|---|---|
| typ, 4.6 GHz | −144 to 259 | 45 to 48 / 100 to 105 | 127 to 421 | 228 to 238 / 268 to 277 | 315 to 563 | 395 to 422 / 470 to 497 |
| slow, 4.6 GHz | −101 to 296 | 64 to 69 / 142 to 151 | 276 to 513 | 337 to 351 / 396 to 410 | 546 to 715 | 548 to 593 / 660 to 701 |
| fast, 7 GHz | −97 to 160 | 35 / 75 to 76 | 107 to 289 | 167 / 195 | 242 to 402 | 270 to 297 / 323 to 348 |

At lower rates every window is wider on both sides (T longer, the closings fixed after ckr_cml). The
closing of a transmission gate is data dependent: falling data (the flops' slow edges, the late ones) pass
the nmos, rising data (fast edges, the early ones) the pmos, so each group's pmos gate may close before its
nmos gate. The window of bits 4-6 is the narrowest: bit 6's slow edge opens it, bits 4's and 5's fast edges
close it. g3p is the soft edge of the delay inverter and starts to close the pmos gates early: bit 6's
data rising (q6 falling, a fast edge) at the full carry 127 -> 128, 425 ps after ckr_cml at slow, is the
case that sets it (latch 6's node reaches only 0.85 V before the gate closes; cnt_delay_ps at slow).

## Figures

The table is the cell before the hold (next paragraph for the cell with it). Command: `signoff sim
signoff/sustep.toml counter --corner CORNER --samples 0`, one corner at a time, at commit dca8278
(cells/cml_counter.sp and benches/counter.py as committed there). Fixtures: ideal
raised-cosine CML ckc (0.4 V per side); ckr_cml from an ideal flop clocked by q0c + 40 ps, high for 2 to
3 ns; vbn from bias_ideal; 10 fF on q0c, q0, q0b, q1 and ckv8 per side, 5 fF on cnt. Trap, KLU, default
trtol, `rshunt=1e9`. 132 ckc edges at each rate. Bracketed: the same figure at 91d669f (the former cell).

| figure | typ | slow | fast |
|---|---|---|---|
| count errors at 3.2 GHz | 0 (0) | 0 (0) | 0 (0) |
| count errors at the top rate (4.6 GHz typ/slow, 7 GHz fast) | 0 (0) | 0 (28) | 0 (2) |
| checks run (internal at each transparent odd edge, captured cnt twice a CKR pulse) | 98 | 98 | 100 |
| fmax_ghz (top rate if it counted, then 1.15x if stages 0..2 divide) | 4.6 (4.6) | 4.6 (0) | 7 (0) |
| q0_delay_ps (ckc rise to q0 SH crossing, 3.2 GHz) | 38.4 (41.2) | 50.0 (54.7) | 30.0 (31.8) |
| q0b_delay_ps (ckc fall to q0b SH crossing) | 32.8 (34.7) | 43.5 (46.2) | 25.1 (26.6) |
| ripple_ps, ripple_top_ps (q0 fall to q6 crossing, full carry) | 532 (537) | 745 (751; top rate not measured) | 398 (404) |
| ripple_slack_ps (o6b to its group's closing) | 183 | 157 | 107 |
| setup_slack_ps (each group's last data to its closing, least) | 183 | 157 | 107 |
| hold_slack_ps (group 1's closing to k2's next change) | 161 | 153 | 90 |
| reg_close1/2/3_ps (ckr_cml to each group's closing, top rate) | 105 / 275 / 478 | 149 / 407 / 695 | 76 / 195 / 342 |
| cnt_delay_ps (ckr_cml rise to the last cnt crossing) | 419 (424) | 1013 (621) | 315 (1266) |
| SH common mode (V, q0_p at 3.2 GHz) | 0.735 (0.735) | 0.680 (0.681) | 0.782 (0.785) |
| q0 SH swing (V pp) | 0.394 (0.398) | 0.444 (0.451) | 0.351 (0.349) |
| q1 SH swing (V pp) | 0.280 (0.294) | 0.320 (0.337) | 0.251 (0.265) |
| sh_standby_v (largest SH level in standby after power-up) | 0.801 | 0.763 | 0.827 |
| sh_powerup_max_v (largest SH level through the VCC ramp) | 0.826 | 0.783 | 0.853 |
| sh_wake_max_v (largest SH level through wake, run and standby entry) | 0.853 | 0.815 | 0.903 |
| sh_min_v (lowest SH level, both standby decks) | 0.158 | −0.002 | 0.284 |
| power_mw (run, 3.2 GHz, VCC + VDD) | 5.494 (5.486) | 4.761 (4.781) | 6.514 (6.492) |
| standby_mw (after power-up) | 0.0277 (0.0365) | 0.0256 (0.0309) | 0.0334 (0.0510) |
| standby_after_run_mw (35 ns after standby entry) | 0.0283 | 0.0266 | 0.0343 |
| lv_max_v (every deck) | 1.424 (1.427) | 1.397 (1.370) | 1.475 (1.477) |
| lv_standby_v (power-up and wake decks; the wake deck runs the clock for 20 ns) | 1.424 | 1.397 | 1.475 |
| CPU seconds (bench, one corner) | 130 | 119 | 166 |
| devices | 160 | 160 | 160 |

**With the hold** (review R30): `signoff sim signoff/sustep.toml counter --corner typ --out /tmp/ro_cnt_typ`, the
cell of 20b5bab (the run was made on the working tree just before that commit, whose cell differs from it only in
a comment), against the same command on 35ccd01 (the cell of dca8278) in brackets: count errors 0 at 3.2 and
4.6 GHz (0), q0_delay_ps 38.51 (38.37), q0b_delay_ps 33.02 (32.79), reg_close1/2/3_ps 105.6 / 275.4 / 478.4
(105 / 274.8 / 477.8), hold_slack_ps 160 (161), SH common mode 0.7346 V (0.7348), q0 SH swing 0.3933 V (0.3938),
power_mw 5.494 (5.494); sh_standby_v 1.188 (0.801), sh_powerup_max_v 1.190 (0.826) and sh_wake_max_v 1.216 (0.853):
the SH nodes now sit at VDD while the tails are off; sh_min_v 0.581 (0.158): the wake's step no longer takes them
far under vref; standby_mw 0.0352 (0.0277) and standby_after_run_mw 0.0344 (0.0283): the SH holds' 6 µA;
lv_max_v 1.452 (1.424): o6 to ground 2 ns after ten falls in the wake deck, a TSPC flop's dynamic node (review
R31), read from that deck's waveforms rerun by hand; no hold device comes near it (the power-up deck's largest is
VDD itself, 1.200 V); cpu_s 124 (98); devices 167 (`benches/lib/devices.py`, which still counts
cap_cmim). Slow and fast were not rerun with the hold.

cnt_delay_ps at slow (1013) is latch 6's inverter settling from a node left at 0.85 V (Register timing):
the capture still reads right 1.5 ns after ckr_cml, but with little to spare. fmax_ghz: stages 0..2 do not
divide at 1.15x the top rate at any corner (5.3 GHz typ and slow, 8.05 GHz fast).

## Known issues

- **Thin margins at slow 4.6 GHz, bits 4-6** (no count error at any corner and rate run): the closing of
  bits 4-6 sits 14 to 55 ps inside its window at slow (g3n 660 to 701 ps against a window end of 715 ps),
  and bit 6's rising data at the 127 -> 128 carry reach only 0.85 V on latch 6's node before the soft g3p
  closes it (cnt_delay_ps 1013 at slow). With the retimer's slowest delay (ckr_cml 95 ps after q0c in place
  of the fixture's 40) a hand run at slow 4.6 GHz (`COUNTER_DQ_PS=95`, the bench's count check imported by
  a helper outside the repository, cell of dca8278) gave 2 errors: the internal check of bit 5 at counts 63
  and 127, the third closing falling after bit 5's next change; the captured cnt read right. A sharp g3p
  (one more inverter: 162 devices) or a ripple faster at slow would open this up.
- **How it got here** (hand runs of the bench's count check at one rate, as above; errors at the top rate):
  the third group alone on a weak inverter's soft edges (latches on the edge itself): slow 6, bit 4 at the
  carries (its rising data through a pmos whose gate was already rising); the converter self-biased through
  its output as before: slow 6 to 2 errors and 40 to 80 ps of pulse-to-pulse spread in the closings (the
  input's mean follows ckr_cml's duty); latches 4-6 as an nmos pass gate with a pmos keeper (one clock edge
  a group, same device count): every carry capture wrong at all three corners (the node rises to VDD − Vt
  and the closing's charge injection leaves it near the inverter's threshold); the third group's delay as
  a ramp from the second delay, read by a low-threshold inverter: slow 2 errors and 90 ps spread (a weak
  inverter driving latch gates, whose load follows the data); the second group's nmos gate on the delay
  ramp: slow 4 errors on bit 2 (falling data through an nmos already turning off); a half-size last flop:
  its slow edge 11 ps sooner, its fast edge 29 ps later, slow 2 errors; a stronger not-q6 inverter: o6b
  later, no gain. The one-tail flops' order of instances in the netlist moved whether the power-up deck's
  operating point converged at slow (master's transistors first: converges at every corner). With the cell
  of dca8278, benches/lib/tune.py's QOFF and LOADED decks (DCO, buffer, bias, counter, and the TDC in the
  latter; band 26, fine 70) got past their operating point and ran their first 40 to 60 CPU-s without error
  at typ, slow and fast (hand runs, stopped there; their figures were not read).
- **sg13_lv stress in run: 1.42 V typ, 1.48 V fast, 1.40 V slow** against 1.32 V (row `stress`); not
  fixed. At slow the largest pair is o6 to ground at the wake deck's standby entry (1.397 V, hand run of the
  bench's wake deck at dca8278), a dynamic node left past the rail when the clocks stop; the former cell's
  slow figure was 1.370 V. At 91d669f the largest pairs (fast, 7 GHz) were: latch 3's node 1.45 V (o3
  passes its own overshoot through the transmission gate, then the closing pmos gate's rise pushes it up); the n-type flops' y to p2 (1.43 V), x (1.40 V), the
  flop outputs o2 to o6 (1.36 to 1.41 V) and the p-type flops' y to n2 (1.40 V): dynamic nodes pushed
  past the rails by the clocked devices' charge as they turn off. Power-up and standby alone stay at VDD
  (the power-up deck's largest lv terminal voltage is VDD at every corner: 1.20 / 1.14 / 1.26 V, hand
  runs of the bench's power-up deck at 91d669f). Tried and not kept: the clocked device next to y in
  the TSPC second stages (y then rose to 1.43 V typ, worse). Ways on: node capacitance on the dynamic
  nodes (drawn metal capacitance), narrower clocked devices, or the CMOS stages on a local supply about
  0.15 V under VDD (one more device).
- **Power-up covered from VCC = 2.0 V**: the operating point with the tails off does not converge below it
  (from 1.5 V at typ, 1.8 V at fast: "timestep too small" in an npn13G2). The bench ramps from 2.0 V at the
  README's slope.
- **SH outputs after a wake**: the coupled nodes are let go from VDD, and the followers' step at the wake takes
  them to within about 0.2 V of vref whatever q0, q0b, q1 are, so for a few time constants (11 ns) one state
  of each pair has a small differential; the count bench starts them at their
  running levels (.ic). In the wake deck the counter runs from the wake; its counting in the first tens of
  ns after a wake is not checked (the logic measures after bias_ok).
- **ckv8 is not q2** (inverted; same rate, 50% duty): the inverter that buffers the flop's dynamic node
  also gives latch 2 its polarity. docs/blocks.md says "CMOS copy of q2".
- **q0c is stage 0's slave output itself**, with no buffer: the retimer's followers and wire load stage 0
  directly (the bench puts 10 fF a side on it).
- **Operating point**: the TSPC flops' dynamic nodes have no DC path while their clock is low; every deck
  that solves an operating point with this cell (standby, the whole loop) needs `.option rshunt=1e9`.
- **Standby 35 µW at typ** (26 to 33 µW at the three corners before the hold): the vref divider (20 µA from
  VDD) and, since the hold, about 6 µA more through the SH bias resistors from the held SH nodes; the
  converter's first inverter returns to s0 and its input is held at vb, so it draws nothing (31 to 51 µW
  before, 85 to 99 µW with the former keep-alives from VCC).
- Bench: the internal check (register data at the closing instants) skips the odd edges at which the
  fixture's ckr_cml is high (the latches hold a capture there), so it runs 98 to 100 checks, not 154; a
  group's closing instant is the later of its gates' VDD/2 crossings, so captured cnt is the check that
  counts. The fixture delays ckr_cml 40 ps after q0c, the retimer's fastest; 95 ps (its slowest) gave 2
  internal errors at slow 4.6 GHz in a hand run (above). Power: 5.494 mW at typ against 5.486 before and
  6.514 against 6.492 at fast (the converter's inverters and wider gates of latches 4-6; the CML currents
  a latch are the former ones), 4.761 against 4.781 at slow.
- Not run: mismatch, temperature beyond the corners, the real dco_buf driving ckc, the real retimer driving
  ckr_cml, the real TDC's 16 to 56 fF on the SH outputs (the bench has 10 fF), extracted loads, the whole
  loop with this cell.
