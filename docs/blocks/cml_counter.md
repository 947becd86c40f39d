# cml_counter: DCO edge counter, first cut

`cells/cml_counter.sp`, bench `benches/counter.py` (`signoff sim signoff/sustep.toml counter --corner CORNER`).

## Function

A 7-stage npn13G2 CML ripple counter of master-slave toggle flops. q0 toggles on each rising edge of
ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges mod 128.

| port | level | what |
|---|---|---|
| ckc_p/n | CML in | DCO clock (dco_buf's ckc) |
| ckr_cml_p/n | CML in | retimer's CML output; the register samples q[6:1] on its rising edge |
| vbn, ten | bias, CMOS | unit-tail bias; ten high = on (docs/blocks.md) |
| q0c_p/n | CML | copy of q0, clocks the retimer's CML flop |
| q0_p/n, q1_p/n | SH | q0 and q1, shifted two Vbe down for the TDC's sense amplifiers |
| q0b_p/n | SH | stage 0's master latch: changes on each falling ckc edge to the value q0 takes at the next rising edge, so q0b leads q0 by half a ckc period |
| cnt1..cnt6 | CMOS | q[6:1] sampled on the rising edge of ckr_cml |
| ckv8 | CMOS | copy of q2 (ckc/8) |

## Circuit

- CML latch: data pair and regenerative pair on top (CML level), clock pair one Vbe below, one tail.
  A toggle flop is two latches; every stage's clock comes through an emitter-follower pair (one Vbe
  down) from the previous stage's slave output, inverted, so stage k+1 toggles on q(k)'s fall.
- Tails follow docs/blocks.md (npn13G2 with vbn on its base, rppd emitter resistor, sg13_lv switch on
  ten). Fractions of the 0.5 mA unit are made by a longer emitter resistor on the same npn:
  w=1u l=2u 0.50 mA, w=1u l=4u 0.32 mA, w=0.5u l=4u 0.18 mA, w=0.5u l=8u 0.10 mA, w=0.5u l=16u
  0.05 mA (typ, bias_ideal). The tails of one group share one switch (4u of width per 0.5 mA).
  This is an extension of the contract, which names only whole units.
- Currents (typ): stage 0 two 0.32 mA latches (0.37 V swing), its clock followers 0.18 mA a side;
  stage 1 0.18 mA latches (0.3 V, it feeds q1); stages 2..6 0.18 mA latches at 0.2 V swing; followers
  between stages 0.18 mA a side; q0c buffer 0.32 mA (0.43 V); register masters 0.10 mA (0.2 V),
  slaves 0.05 mA (0.33 V); register clock: two 0.10 mA CML buffers (0.4 V) and a 0.32 mA follower
  pair. Three shared switches: s0 12u for 1.3 mA, s1 24u for 4.3 mA, s2 16u for 1.8 mA.
- Register sampling point: the ripple q0 fall -> q6 takes 175 ps (fast) to 300 ps (slow), longer than
  the one DCO period (143 ps at 7 GHz) between the q0 fall and the q0 rise that the retimer follows.
  q[6:1] are stable from the end of the ripple until q1's next change, two DCO periods after the q0
  fall, so the register samples later than ckr_cml: two slow CML buffers (46 ps fast, 78 ps slow)
  put its clock edge in that window. Their delay tracks the ripple stages over corners.
- SH outputs: an emitter follower and a diode-connected npn (two Vbe), pulled down by an sg13_lv nmos
  gated by ten (an npn tail would saturate with its collector at 0.5 to 0.9 V and vbn at 1.2 V) and
  held in standby by a 100 kohm rhigh keep-alive (about 10 uA), so the two Vbe stay and the outputs
  sit near 1.0 V, not near VCC (R2). q0 and q1 hang their diode below the clock followers of stages
  1 and 2; q0b has its own follower.
- Register: six CML master-slave D flops on q[6:1], clocked by ckr_cml through a follower pair.
- CML to CMOS: each register output (single-ended) and a shared mid-swing reference (half the slave
  load on an equal tail) are shifted two Vbe down; a receiver (nmos pair, pmos mirror, nmos tail with
  its gate on ten) and an inverter give cnt. ckv8 uses a differential receiver on q2 (below stage 3's
  clock followers).
- Wire loads until drawn: 2 fF on every latch output, 3 fF on every follower output.

## Figures

`signoff sim signoff/sustep.toml counter --corner CORNER` (bench fixtures: ideal raised-cosine CML
ckc, 0.4 V per side; ckr_cml from an ideal flop clocked by q0c + 40 ps; vbn from bias_ideal; 10 fF on
q0c, q0, q0b, q1 and ckv8 per side, 5 fF on cnt). Top rate: 7 GHz at fast, 4.6 GHz at typ and slow.

| figure | typ | slow | fast | note |
|---|---|---|---|---|
| count_errors (3.2 GHz + top rate) | 0 of 182 | 0 of 182 | 0 of 174 | internal q[6:1] at every sampling instant, 64+ a rate, and captured cnt at +1.5 ns and held |
| fmax_ghz (stages 0..2, list ×1.15, ×1.3 of top) | ≥ 5.98 (top of list) | 5.29 (5.98 fails) | ≥ 9.1 (top of list) | |
| q0_delay_ps (ckc rise to q0 SH crossing, 3.2 GHz) | 46.1 | 65.9 | 32.8 | |
| q0b_delay_ps (ckc fall to q0b SH crossing) | 46.1B | 59.1 | 28.7 | |
| ripple_ps (q0 fall to q6 crossing, full carry) | 228.7 | 299.9 | 175.3 | |
| ripple_slack_ps (q6 to the register's clock edge) | 107.1 | 59.0 | 72.1 | at the top rate |
| hold_slack_ps (register clock edge to q1's next change) | 142.8 | 133.4 | 73.3 | at the top rate |
| reg_clk_delay_ps (ckr_cml to the register's clock) | 59 | 78 | 46 | |
| cnt_delay_ps (ckr_cml rise to last cnt bit settled) | 423 | 544 | 352 | limit 1500 |
| SH common mode, q0 swing, q1 swing (V) | 0.72, 0.36, 0.27 | 0.78, 0.39, 0.30 | 0.74, 0.33, 0.25 | 3.2 GHz |
| SH outputs in standby (V) | 1.04 | 1.13 | 1.02 | |
| power_mw (run, 3.2 GHz) | 18.7 | 17.2 | 20.9 | budget about 8 |
| standby_mw | 18.7S | 0.42 | 0.47 | keep-alive and leakage |
| lv_max_v (run and standby) | 1.216 | 1.155 | 1.275 | = VDD: no sg13_lv device sees more than its supply |
| CPU seconds a corner | 305 | 289 | 344 | KLU; 248 npn13G2, 67 sg13_lv |

Plot: `build/work/cml_counter/cml_counter_ripple_fast.png` (not committed by this helper): q0..q6,
ckr_cml and the register clock through the full carry at 7 GHz, fast corner.

## Not done / open

- Power is about 2.2 times the 8 mW budget (17 to 21 mW). The largest parts: stages 1..6 and their
  twelve followers (4.3 mA), the register with its clock (1.8 mA), stage 0 with q0c (1.3 mA), the SH
  and converter shifts (about 1 mA). The ripple has to settle within about two DCO periods at 7 GHz,
  which sets 0.18 mA in every stage and follower. Ways down, not tried: CMOS for q3..q6 (a synchronous
  4-bit counter clocked by ckv8 and CMOS capture of those bits on a converted ckr), or a lower swing
  with smaller followers.
- The fractional tails (longer R_E) extend docs/blocks.md; the SH and converter pull-downs are
  ten-gated sg13_lv nmos, not npn tails (an npn with vbn on its base saturates at a 0.5-0.9 V collector).
- ckr_cml's position: the bench places it 40 ps after q0c; the retimer's real delay moves the sample
  by the same amount: setup 72 ps / hold 73 ps at fast 7 GHz leave about ±60 ps.
- Not run: mismatch (no samples), temperature sweep beyond the corners, power-up and wake transients
  (the lv check covers a run and a static standby only), the real dco_buf driving ckc, extracted loads.
