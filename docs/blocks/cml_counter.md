# cml_counter: DCO edge counter

`cells/cml_counter.sp`, bench `benches/counter.py` (`signoff sim signoff/sustep.toml counter --corner CORNER`).
163 kit devices (`python3 benches/lib/devices.py cells/cml_counter.sp`; budget 163, the first cut had 435):
36 npn13G2, 90 sg13_lv MOSFETs, 1 sg13_hv_nmos, 20 rppd, 9 rhigh, 7 cap_cmim.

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

- **Stage 0** (DCO rate): CML master-slave toggle flop, latches at 0.32 mA (0.37 V swing), clocked through a
  follower pair (0.18 mA a side, rppd pull-downs). Its slave outputs are q0c.
- **Stage 1**: CML toggle flop at 0.18 mA (0.28 V). Its clock is q0c through q0's SH followers (one Vbe
  down, 0.15 mA rppd pull-downs).
- **SH outputs** q0, q0b, q1 (review R15, as dco_buf's ph0..ph5): a follower pair (q0's also clocks stage 1;
  q0b's and q1's have their own, 0.1 mA) drives a 218 fF cap_cmim into each SH node, which an rhigh of about
  45 kΩ holds at vref = 0.63 VDD, made here by an rhigh divider from VDD (20 µA). The SH level therefore
  comes from VDD alone: it sits at vref ± half the coupled swing in run, and at vref in standby, power-up and
  wake; nothing is kept alive from VCC. Rb (Cc + load) is about 11 ns: a q1 half period (1.1 ns at 1.8 GHz)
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
  low, in two groups with their own closing edges (Register timing). Data: k2, not q2 (the ckv8 inverter),
  o3, not q4, o5, not q6. Latch 1 has a long-channel transmission gate (0.2u/0.5u) and a larger inverter,
  a low-pass on k2 that moves its bit later towards bits 2 and 3 (no kit device added).
- **ckr_cml to CMOS**: a cap_cmim from ckr_cml_n into an inverter self-biased at its threshold by an rhigh
  (AC coupling; R·C = 40 ns against 5 ns half periods), then four inverters: ra (soft), rb, rc (sharp;
  bits 1-3 close on nmos rb / pmos rc), rd (an inverter with a weak nmos, 0.15u/0.3u, so that its falling
  edge is slow) and re (sharp; bits 4-6 close on nmos rd / pmos re). The first inverter returns to VSS and
  sits at its threshold in standby (about 30 µA): with its ground switched, its input floated to VDD and
  the VCC ramp, coupled from ckr_cml_n, pushed it to 1.42 V (typ). The others return to s0.
- Explicit capacitance on every internal node of the latches, flops and converters (1 to 2 fF) and wire
  loads (2 to 3 fF) on outputs.

## Register timing

CKR rises at a q0 rise (odd count n). q1 changes at the even edges n − 1 and n + 1 (if at all), and bits
2 to 6 ripple from q1's fall: bit k's data is steady for count n from (edge n − 1 + its latest arrival) to
(edge n + 1 + its earliest arrival). One closing instant for all six bits needs the whole ripple after k2
(four fast TSPC edges, the last bit's slow edge and an inverter: 450 ps typ, 620 ps slow) inside 2T, which
fails at 4.6 GHz (2T = 435 ps); the first cut missed q6's rise at the full carry 63 -> 64 that way.
The register therefore closes in two groups, each inside its own bits' window: bits 1-3 when rb falls and
rc rises, bits 4-6 when rd falls and re rises, one weak-nmos inverter later (150 to 300 ps, following the
CMOS corner as the ripple does). Latch 1 sees k2 through its low-pass, which keeps count n's bit 1 until
bits 2 and 3 have settled. The windows below were read by hand (a helper script outside the
repository) from the waveforms the bench keeps with `COUNTER_KEEP=1 signoff sim signoff/sustep.toml counter
--corner C --samples 0` at commit 91d669f: ps after ckr_cml's rise (fixture delay 40 ps), each bit's data
crossings mapped to the edge that caused them; latch 1's node holds while the latch is closed, so the
first group's bounds are approximate:

| corner, rate | bits 1-3 steady | closing rb↓ / rc↑ | bits 4-6 steady | closing rd↓ / re↑ |
|---|---|---|---|---|
| typ, 4.6 GHz | 134 to 316 | 264 / 308 | 323 to 539 | 436 / 495 |
| typ, 3.2 GHz | 37 to 442 | 296 / 342 | 227 to 637 | 477 / 536 |
| slow, 4.6 GHz | none (latch 1's low-pass does not settle) | 370 / 433 | 557 to 684 | 645 / 737 |
| slow, 3.2 GHz | 188 to 480 | 414 / 480 | 464 to 778 | 698 / 788 |
| fast, 7 GHz | 115 to 202 | 168 / 197 | 251 to 398 | 280 / 320 |
| fast, 3.2 GHz | −60 to 271 | 199 / 230 | 79 to 546 | 319 / 358 |

The closing of a transmission gate is data dependent: a falling input (a zero) is passed by the nmos and is
cut when its gate falls, a rising one by the pmos. The late arrivals are the flops' slow edges, falling data
for bits 2, 3 and 6, so the nmos edges rb and rd are the ones that must come after them; rd is soft (the slow
inverter's own edge) and closes the nmos earlier than its VDD/2 crossing.

## Figures

Command: `signoff sim signoff/sustep.toml counter --corner CORNER --samples 0`, one corner at a time, at
commit 91d669f (cells/cml_counter.sp and benches/counter.py as committed there). Fixtures: ideal
raised-cosine CML ckc (0.4 V per side); ckr_cml from an ideal flop clocked by q0c + 40 ps, high for 2 to
3 ns; vbn from bias_ideal; 10 fF on q0c, q0, q0b, q1 and ckv8 per side, 5 fF on cnt. Trap, KLU, default
trtol, `rshunt=1e9`. 132 ckc edges at each rate. The bench exits with an error at slow because ripple_top_ps
cannot be measured there (no clean full carry at 4.6 GHz): that run is a fail, its other figures are listed.

| figure | typ | slow | fast |
|---|---|---|---|
| count errors at 3.2 GHz | 0 | 0 | 0 |
| count errors at the top rate (4.6 GHz typ/slow, 7 GHz fast) | 0 | 28 | 2 |
| checks run (internal at each transparent odd edge, captured cnt twice a CKR pulse) | 98 | 98 | 100 |
| fmax_ghz (top rate if it counted, then 1.15x if stages 0..2 divide) | 4.6 | 0 | 0 |
| q0_delay_ps (ckc rise to q0 SH crossing, 3.2 GHz) | 41.2 | 54.7 | 31.8 |
| q0b_delay_ps (ckc fall to q0b SH crossing) | 34.7 | 46.2 | 26.6 |
| ripple_ps (q0 fall to q6 crossing, full carry) | 537 | 751 | 404 |
| ripple_slack_ps (o6b to the second closing, re) | 167 | 175 | 72 |
| setup1_slack_ps (last of latch 1-3's data to the first closing, rc) | 259 | 276 | 130 |
| hold_slack_ps (rc to k2's next change; latch 1 sees k2 later, through its low-pass) | 26 | 328 | 11 |
| reg_close1_ps / reg_close2_ps (ckr_cml to rc / re, top rate) | 308 / 495 | 433 / 737 | 197 / 320 |
| cnt_delay_ps (ckr_cml rise to the last cnt crossing) | 424 | 621 | 1266 |
| SH common mode (V, q0_p at 3.2 GHz) | 0.735 | 0.681 | 0.785 |
| q0 SH swing (V pp) | 0.398 | 0.451 | 0.349 |
| q1 SH swing (V pp) | 0.294 | 0.337 | 0.265 |
| sh_standby_v (largest SH level in standby after power-up) | 0.795 | 0.759 | 0.821 |
| sh_powerup_max_v (largest SH level through the VCC ramp) | 0.820 | 0.779 | 0.846 |
| sh_wake_max_v (largest SH level through wake, run and standby entry) | 0.854 | 0.817 | 0.902 |
| sh_min_v (lowest SH level, both standby decks) | 0.154 | −0.006 | 0.277 |
| power_mw (run, 3.2 GHz, VCC + VDD) | 5.49 | 4.78 | 6.49 |
| standby_mw (after power-up) | 0.0365 | 0.0309 | 0.0510 |
| standby_after_run_mw (35 ns after standby entry) | 0.0371 | 0.0318 | 0.0519 |
| lv_max_v (every deck) | 1.427 | 1.370 | 1.477 |
| lv_standby_v (power-up and wake decks; the wake deck runs the clock for 20 ns) | 1.427 | 1.370 | 1.477 |
| CPU seconds (bench, one corner) | 151 | 122 | 157 |
| devices | 163 | 163 | 163 |

The fast cnt_delay_ps (1266) is a capture that settles late: the full-carry capture at 7 GHz that fails.
Where the errors are (captured cnt against the ideal count and the register's data at its closing, read
from the kept waveforms): at fast 7 GHz the full carries 63 -> 64 and 127 -> 128 lose q6's rise, the
slow edge of the last flop: o6b falls while rd, the soft nmos edge of the second group, is already falling,
and latch 6's node stops near 0.7 V. At slow 4.6 GHz every capture with bit 1 = 0 reads 1 and the
internal checks on bit 1 fail: latch 1's low-pass (long-channel gate, slow corner, 125 C) no longer
settles within a q1 half period (its node swings 0.1 to 0.7 V), and bits 2-3 (window start 285 ps) and
bit 1 without the low-pass (window end about 325 ps) leave no common closing instant for the first group.

## Known issues

- **Count errors at the top rates: slow 4.6 GHz (28) and fast 7 GHz (2)**; 3.2 GHz counts without error
  at every corner, and typ 4.6 GHz as well. The two-group register closes inside each group's window at
  3.2 GHz (all corners) and typ 4.6 GHz. Left: at slow 4.6 GHz bits 1 and 2-3 need separate closings (the
  first group's window is empty, see Figures); at fast 7 GHz the second group's nmos edge (rd, soft by
  design) closes about 40 ps too early for q6's slow edge. Tried and not kept: a longer weak nmos in the
  fourth inverter (0.36u: fast still 2 errors, slow 3.2 GHz then 2 errors), a stronger last flop (no
  change of its slow edge, 460 -> 457 ps), latch 1 with its pmos on ra (slow 27, fast 6 errors), wider
  transmission gates in latches 4-6 (0.8u: fast 7 GHz 1 error; 1.2u: fast 7 GHz, typ 4.6 and 3.2 GHz,
  fast 3.2 GHz 0 errors, but slow 3.2 GHz 2, as their load slows rd most at slow; 1.2u with the weak nmos
  at 0.22u: slow 3.2 GHz 2, fast 7 GHz 2). These were hand runs of the bench's count check at one rate
  (its `count_check` imported by a helper outside the repository, each corner's signoff header, same cell
  otherwise as 91d669f). The weak-nmos delay tracks the corners worse than the TSPC ripple (its delay
  grows 2.3x from fast to slow, the window centres 1.9x). Ways on:
  three closing groups ({1}, {2, 3}, {4, 5, 6}) need two more inverters (four kit devices over the budget
  of 163); or a second sharpening inverter after rd so that no latch closes on a soft edge.
- **sg13_lv stress in run: 1.43 V typ, 1.48 V fast, 1.37 V slow** against 1.32 V (row `stress`); not
  fixed. The largest pairs (fast, 7 GHz): latch 3's node 1.45 V (o3 passes its own overshoot through the
  transmission gate, then rc's rise pushes it up); the n-type flops' y to p2 (1.43 V), x (1.40 V), the
  flop outputs o2 to o6 (1.36 to 1.41 V) and the p-type flops' y to n2 (1.40 V): dynamic nodes pushed
  past the rails by the clocked devices' charge as they turn off. Power-up and standby alone stay at VDD
  (the power-up deck's largest lv terminal voltage is VDD at every corner: 1.20 / 1.14 / 1.26 V, hand
  runs of the bench's power-up deck, same commit). Tried and not kept: the clocked device next to y in
  the TSPC second stages (y then rose to 1.43 V typ, worse). Ways on: node capacitance on the dynamic
  nodes (drawn metal capacitance), narrower clocked devices, or the CMOS stages on a local supply about
  0.15 V under VDD (one more device).
- **Power-up covered from VCC = 2.0 V**: the operating point with the tails off does not converge below it
  (from 1.5 V at typ, 1.8 V at fast: "timestep too small" in an npn13G2). The bench ramps from 2.0 V at the
  README's slope.
- **SH outputs after a wake**: the coupled nodes start at vref whatever q0, q0b, q1 are, so for a few time
  constants (11 ns) one state of each pair has a small differential; the count bench starts them at their
  running levels (.ic). In the wake deck the counter runs from the wake; its counting in the first tens of
  ns after a wake is not checked (the logic measures after bias_ok).
- **ckv8 is not q2** (inverted; same rate, 50% duty): the inverter that buffers the flop's dynamic node
  also gives latch 2 its polarity. docs/blocks.md says "CMOS copy of q2".
- **q0c is stage 0's slave output itself**, with no buffer: the retimer's followers and wire load stage 0
  directly (the bench puts 10 fF a side on it).
- **Operating point**: the TSPC flops' dynamic nodes have no DC path while their clock is low; every deck
  that solves an operating point with this cell (standby, the whole loop) needs `.option rshunt=1e9`.
- **Standby 31 to 51 µW** (the vref divider, 24 µW, and the converter's first inverter at its threshold,
  about 30 µA at typ), down from 85 to 99 µW (the keep-alives from VCC are gone).
- Bench: the internal check (register data at the closing instants) skips the odd edges at which the
  fixture's ckr_cml is high (the latches hold a capture there), so it runs 98 to 100 checks, not 154; bit
  1's data is read on latch 1's node (k2 through its low-pass); the closing instant of each group is its
  pmos gate's VDD/2 crossing, later than the nmos's, so captured cnt is the check that counts. The fixture
  delays ckr_cml 40 ps after q0c, the retimer's fastest; 95 ps (its slowest) was not run.
- Not run: mismatch, temperature beyond the corners, the real dco_buf driving ckc, the real retimer driving
  ckr_cml, the real TDC's 16 to 56 fF on the SH outputs (the bench has 10 fF), extracted loads, the whole
  loop with this cell.
