# cml_counter: DCO edge counter

`cells/cml_counter.sp`, bench `benches/counter.py` (`signoff sim signoff/sustep.toml counter --corner CORNER`).
160 kit devices (`python3 benches/lib/devices.py cells/cml_counter.sp`; the first cut had 435): 44 npn13G2,
94 sg13_lv MOSFETs, 14 rppd, 7 rhigh, 1 cap_cmim.

## Function

q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges
mod 128. Stages 0 and 1 are npn13G2 CML toggle flops; stages 2 to 6 are CMOS.

| port | direction | domain | level | what |
|---|---|---|---|---|
| ckc_p/n | in | VCC | CML | DCO clock (dco_buf's ckc) |
| ckr_cml_p/n | in | VCC | CML | retimer's CML output; cnt is held while it is high |
| vbn | in | VCC | bias | unit-tail bias (docs/blocks.md) |
| ten | in | VDD | CMOS | high = run; low = standby (every tail and the CMOS ground off) |
| q0c_p/n | out | VCC | CML | q0 itself (stage 0's slave outputs), clock of the retimer's flop |
| q0_p/n, q1_p/n | out | VCC | SH | q0 and q1, two Vbe below the CML level, for the TDC's sense amplifiers |
| q0b_p/n | out | VCC | SH | stage 0's master: toggles on each falling ckc edge to the value q0 takes next |
| cnt1..cnt6 | out | VDD | CMOS | q[6:1]: transparent while ckr_cml is low, held while it is high |
| ckv8 | out | VDD | CMOS | not q2 (DCO/8; inverted, see Known issues) |

## Circuit

- **Stage 0** (DCO rate): CML master-slave toggle flop, latches at 0.32 mA (0.37 V swing), clocked through a
  follower pair (0.18 mA a side). Its slave outputs are q0c.
- **Stage 1**: CML toggle flop at 0.18 mA (0.28 V). Its clock comes from q0's SH shift: the follower pair
  on q0c (one Vbe down) clocks stage 1, and its diode branch (0.15 mA, the followers' only pull-down)
  gives q0 at the SH level.
- **SH outputs** q0, q0b, q1: follower, diode, an sg13_lv pull-down gated by ten (0.1 to 0.15 mA), and a
  163 kΩ rhigh keep-alive (about 6 µA) that holds both Vbe in standby, so the SH nodes stay at 1.05 to
  1.18 V instead of floating up (R2).
- **q1 to CMOS**: nmos pair on q1_p/q1_n (SH), pmos mirror, inverter: k2 = not q1. The pair has no tail: its
  sources sit on the switched ground; at the SH levels the on side carries several times the off side's
  current and the mirror compares the two.
- **Stages 2 to 6**: TSPC toggle flops (9T, D = own output). A TSPC flop has a fast output edge (the one
  that needs no precharged node to flip first; 50 to 60 ps at typ) and a slow one (about 110 ps). A
  ripple edge must be a fast edge, so the chain alternates a p-type flop (toggles on its clock's rise,
  falls fast) and an n-type flop (toggles on its clock's fall, rises fast): o2 = q2, o3 = not q3, o4 = q4,
  o5 = not q5, o6 = q6, each toggling when the bit below falls. With all-p-type flops the full carry took
  five slow edges and missed the register window at 4.6 GHz.
- **Register**: six dynamic latches (transmission gate into an inverter), transparent while ckr_cml is
  low. Data: k2, not q2 (the ckv8 inverter), o3, not q4, o5, not q6 (inverters on the p-type outputs
  give the polarity and keep the latches' charge off the flops' dynamic nodes).
- **ckr_cml to CMOS**: a cap_cmim from ckr_cml_n into an inverter self-biased at its threshold by an rhigh
  (AC coupling; R·C = 40 ns against 5 ns half periods), then two inverters: the first drives the
  latches' nmos gates, the second their pmos gates (two gain stages after the soft first edge, so the
  pmos, which passes the ones, closes sharply). The weak first inverter sets the delay that places the
  latches' closing (Register timing).
- **Switching**: one ten switch (24u) carries every tail (1.36 mA) and is also the ground of all the
  CMOS parts, so that in standby the flops' dynamic nodes, which leak to any level, drive no crowbar
  current.
- Explicit capacitance on every internal node of the latches, flops and converters (1 to 2 fF; 40 fF on
  latch 1's node and 12 fF on latch 2's, see Register timing) and wire loads (2 to 3 fF) on outputs.

## Register timing

CKR rises at a q0 rise (odd count). q1 changes one DCO period T before or after that edge; q[6:2] ripple
from q1's fall. All of cnt[6:1] are steady at the latches' inputs from (−T + q0 fall + stage 1 + k2 +
the CMOS ripple to q6) to (+T + q0 fall + stage 1 + k2), and the latches must close inside that window.
The CMOS ripple takes four fast edges, the last bit's own edge and an inverter. The window's upper end is
bit 1 (k2 changes first): 40 fF on latch 1's node (12 fF on latch 2's) delays, through the latch's
transmission gate, what that latch sees of its data by about one stage, which moves the upper end later. The latches close about ckr_cml + the converter's delay; the
converter is CMOS, so its delay follows the CMOS ripple over corners.

## Figures

Command: `signoff sim --out build/signoff/ctr_CORNER signoff/sustep.toml counter --corner CORNER` (the
`--out` only because corners ran side by side; the default folder gives the same figures). Fixtures:
ideal raised-cosine CML ckc (0.4 V per side); ckr_cml from an ideal flop clocked by q0c + 40 ps, high
for 2 to 3 ns; vbn from bias_ideal; 10 fF on q0c, q0, q0b, q1 and ckv8 per side, 5 fF on cnt. Trap, KLU,
default trtol, `rshunt=1e9`. 132 ckc edges at each rate.

| figure | typ | slow | fast |
|---|---|---|---|
| count errors at 3.2 GHz (of the checks below) | 0 | 7 | 0 |
| count errors at the top rate (4.6 GHz typ/slow, 7 GHz fast) | 5 | 25 | 4 |
| checks run (internal at each transparent odd edge, captured cnt twice a CKR pulse) | 98 | 98 | 100 |
| q0_delay_ps (ckc rise to q0 SH crossing, 3.2 GHz) | 50.78 | 76.17 | 35.97 |
| q0b_delay_ps (ckc fall to q0b SH crossing) | 44.31 | 66.24 | 30.93 |
| ripple_ps (q0 fall to q6 crossing, full carry) | 556.8 | 773.3 | 406 |
| ripple_slack_ps (q6 to the latches' closing edge rc) | 63.99 | failed (see below) | 17.57 |
| hold_slack_ps (rc to k2's next change; latch 1's RC adds about 0.7 x its tau) | 25.18 | failed (see below) | 53.95 |
| reg_clk_delay_ps (ckr_cml to rc) | 351.8 | 503.2 | 221.3 |
| cnt_delay_ps (ckr_cml rise to the last cnt crossing) | 609.1 | 818.2 | 430 |
| SH common mode (V) | 0.719 | 0.8032 | 0.73 |
| q0 SH swing (V pp) | 0.3741 | 0.3993 | 0.3419 |
| q1 SH swing (V pp) | 0.3068 | 0.3449 | 0.277 |
| SH outputs in standby (V, largest) | 1.078 | 1.18 | 1.046 |
| power_mw (run, 3.2 GHz, VCC + VDD) | 5.35 | 4.585 | 6.69 |
| standby_mw (ten low, clocks stopped) | 0.08491 | 0.08876 | 0.09893 |
| lv_max_v (run and standby) | 1.369 | 1.288 | 1.443 |
| lv_standby_v | 1.2 | 1.18 | 1.26 |
| CPU seconds (bench, one corner) | 99.07 | 110 | 128.8 |
| devices | 160 | 160 | 160 |

Extra run: `COUNTER_TOP_GHZ=5.84 signoff sim --out build/signoff/ctr_fast584 signoff/sustep.toml counter
--corner fast` (the DCO's fastest code at fast): 4 count errors at 5.84 GHz, 0 at 3.2 GHz.

Where the errors are (captured cnt against the ideal count, read from the kept waveforms): at typ 4.6 GHz,
fast 7 and 5.84 GHz and slow 3.2 GHz the failing captures are the full carry 63 -> 64, where q6 rises on
its flop's slow edge at the end of the ripple and reaches latch 6 after it has closed; the other counted
errors are internal checks (register data at the closing instant) around the same edges. The slow figures ripple_slack and hold_slack failed to measure because
the 4.6 GHz run has no clean full carry to measure them on.


## Known issues

- **The register window is too narrow at slow and at the top rates.** The latches need all of cnt[6:1]
  steady at once; the window is 2T minus the CMOS ripple after k2 (four fast TSPC edges, the last bit's
  slow edge and an inverter: about 400 ps typ, 520 ps slow). 3.2 GHz counts without error at typ and
  fast; at slow, 3.2 GHz still misses q6's rise at the full carry (7 errors), and 4.6 GHz (typ, slow),
  5.84 and 7 GHz (fast) fail. Ways on, not tried: latch each bit with a clock delayed by its own ripple
  (per-bit matched delay, so that the window no longer shrinks with the ripple), or a faster slow edge
  in the last flop (it drives only its own input and an inverter).
- **sg13_lv stress in run: 1.37 V typ, 1.44 V fast** (1.29 V slow) against 1.32 V. The TSPC flops' stack
  nodes (between the two series pmos of stage 1, and x) are bootstrapped by the clock beyond the rails
  (1.35 V and −0.17 V at typ). Standby stays at VDD (1.2 / 1.18 / 1.26 V). Not fixed: larger node
  capacitance or reordered stacks.
- **ckv8 is not q2** (inverted; same rate, 50% duty): the inverter that buffers the flop's dynamic node
  also gives latch 2 its polarity. docs/blocks.md says "CMOS copy of q2".
- **q0c is stage 0's slave output itself**, with no buffer (6 devices saved): the retimer's followers and
  wire load stage 0 directly (the bench puts 10 fF a side on it).
- **Operating point**: the TSPC flops' dynamic nodes have no DC path while their clock is low; every deck
  that solves an operating point with this cell (standby, the whole loop) needs `.option rshunt=1e9`.
- **Standby 85 to 99 µW**, nearly all the six SH keep-alives (about 6 µA each from VCC, needed for R2).
- Bench: the internal check (register data at the latches' closing instant) skips the odd edges at
  which the fixture's ckr_cml is high (the latches hold a capture there), so it runs 98 to 100 checks,
  not 154; bit 1's data is read on latch 1's node (k2 through the latch's RC).
- Not run: mismatch, temperature beyond the corners, power-up and wake transients, the real dco_buf
  driving ckc, the real retimer driving ckr_cml, extracted loads.
