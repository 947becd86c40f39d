* cml_counter: DCO edge counter, mod 128, for the SUSTEP ADPLL.  IHP SG13G2.
* q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges
* mod 128.  Stages 0 and 1 are npn13G2 CML master-slave toggle flops, each on one tail steered between its
* two latches (stage 0 runs at the DCO rate; q1 must reach the TDC within about 30 ps of q0's fall).
* Stages 2..6 are CMOS TSPC toggle flops, alternately p- and n-type, clocked in ripple from q1 through an
* SH-to-CMOS pair.  cnt[6:1] = q[6:1] held by six dynamic latches, transparent while ckr_cml is low, holding
* while it is high (the logic captures cnt on CKRD, 0.8 to 1.5 ns after CKR, while CKR is high); ckr_cml
* reaches them through an AC-coupled converter that gives three closings: bit 1 first, bits 2-3 later, bits
* 4-6 last, each group inside the window in which its own bits are steady (docs/blocks/cml_counter.md,
* "Register timing").
* q0c = stage 0's slave output itself (CML, for the retimer's flop clock); q0, q0b (stage 0's master, half
* a ckc period ahead of q0) and q1 AC-coupled from followers to the SH level, held at vref = 0.63 VDD from
* VDD (review R15, as dco_buf's ph0..ph5).
* ckv8 = not q2, CMOS (DCO/8).
*
* Kit devices: 160 (python3 benches/lib/devices.py cells/cml_counter.sp; cap_cmim left out, review R46): 30
* npn13G2, 101 sg13_lv MOSFETs, 1 sg13_hv_nmos, 18 rppd, 10 rhigh; and 7 cap_cmim.
*
* Levels and tails follow docs/blocks.md.  Fractions and multiples of the 0.5 mA unit tail are made by the
* emitter resistor of one npn13G2 (bias_ideal, typ): rppd w=2u l=3.6u 0.64 mA (stage 0: 0.32 mA a latch),
* w=1u l=3.7u 0.36 mA (stage 1: 0.18 mA a latch).
* The CML tails share one sg13_lv ten switch (s0), which is also the ground of every CMOS part; the
* followers' rppd pull-downs share an sg13_hv_nmos ten switch (s1), whose drain floats up towards VCC in
* standby.
* Standby (ten low): every tail, pull-down and CMOS ground off (the converter's too); the vref divider
* (20 uA from VDD) remains, and leakage.
* Hold (review R30): every node behind a cap_cmim (the six SH nodes, the converter's input) is held by a pmos
* gated by ten while ten is low, and released at the wake, so that a VCC ramp of any speed cannot lift it
* (without the hold a 20 ns ramp left the converter's input at 0.76 to 1.26 V against its 0.6 V threshold
* for about 14 reference periods after the wake at slow, and the register held: docs/failures.md), and the
* counter and its register run from the first period after the wake.  The SH nodes are held at VDD, the
* converter's input at vb (each subcircuit says why).  Standby: the SH holds draw about 6 uA from VDD
* through the SH bias resistors into the vref divider (standby 35 uW at typ, 28 without).
* Simulation: the TSPC flops' dynamic nodes have no DC path while their clock is low; a deck that solves an
* operating point with this cell needs `.option rshunt=1e9` (1 Gohm to ground from every node, standing for
* leakage).
* Wire loads (until drawn): 1 to 2 fF on every internal CMOS node, 2 fF on latch outputs, 3 fF on follower
* outputs and SH nodes, 1 to 2 fF on the CML emitter nodes.

* ---- emitter-follower pair: shifts a CML pair one Vbe down to drive clock pairs.  Pull-downs are rppd to the
* ten-switched ground s (one device a side where an npn tail and its emitter resistor took two): the outputs sit
* 1.3 to 1.6 V above s, so the current stays within about 15% over the swing, VCC's 5% and temperature; the
* falling edge slews at I/C as with a tail.
.subckt cml_counter_ef ip in op on s VCC VSS lpd=16u
XQ1 VCC ip op VSS npn13G2 Nx=1
XQ2 VCC in on VSS npn13G2 Nx=1
XR1 op s VSS rppd w=0.5u l={lpd}     $ 16u: 8.3 kohm, 0.18 mA at typ
XR2 on s VSS rppd w=0.5u l={lpd}
C1 op VSS 3f                         $ wire load estimate
C2 on VSS 3f
.ends cml_counter_ef

* ---- master-slave toggle flop on one tail: q toggles when cp rises above cn; m is the master (next q).
* The clock pair steers the tail to x while cp > cn (the slave's data pair, s1/s2: q follows m; the master's
* cross-coupled pair, m3/m4: m holds) and to y otherwise (the master's data pair, m1/m2: m follows not q;
* the slave's cross-coupled pair, s3/s4: q holds).  The two pairs on each of x and y have the same bases
* (m on x, q on y), so the tail splits in half between them: each latch runs on half the tail, as a latch
* with a tail of its own would, with one tail and one clock pair a flop in place of two.
.subckt cml_counter_tff cp cn qp qn mp mn vbn s VCC VSS rl=2u tl=3.6u tw=2u
XC1 x cp t VSS npn13G2 Nx=1          $ clock pair, inputs one Vbe below the CML level
XC2 y cn t VSS npn13G2 Nx=1
XQT t vbn e VSS npn13G2 Nx=1         $ tail (docs/blocks.md), current set by R_E
XRE e s VSS rppd w={tw} l={tl}
XM1 mn qn y VSS npn13G2 Nx=1         $ master: data pair (on y, from not q) and cross-coupled pair (on x)
XM2 mp qp y VSS npn13G2 Nx=1
XM3 mn mp x VSS npn13G2 Nx=1
XM4 mp mn x VSS npn13G2 Nx=1
XS1 qn mp x VSS npn13G2 Nx=1         $ slave: data pair (on x) and cross-coupled pair (on y)
XS2 qp mn x VSS npn13G2 Nx=1
XS3 qn qp y VSS npn13G2 Nx=1
XS4 qp qn y VSS npn13G2 Nx=1
XR1 VCC qp VSS rppd w=0.5u l={rl}    $ loads: swing = I_tail / 2 * R
XR2 VCC qn VSS rppd w=0.5u l={rl}
XR3 VCC mp VSS rppd w=0.5u l={rl}
XR4 VCC mn VSS rppd w=0.5u l={rl}
C1 qp VSS 2f                         $ wire load estimates
C2 qn VSS 2f
C3 mp VSS 2f
C4 mn VSS 2f
C5 x VSS 2f
C6 y VSS 2f
C7 t VSS 1f
.ends cml_counter_tff

* ---- SH outputs for the TDC's sg13_lv sense amplifiers (review R2, R15), as dco_buf's ph0..ph5: a follower
* pair (ap, an: one Vbe below the CML input; they may also clock a CML stage) drives a MIM capacitor into the
* SH node, which is held at vref (0.625 VDD, made from VDD in this cell) through an rhigh.  So the SH level comes
* from VDD alone and cannot sit above it in run, standby, power-up or wake, and nothing is kept alive from VCC
* in standby.  Follower pull-downs: rppd to the ten-switched ground s (no current in standby).
*  - Cc 218 fF (12x12 um) against the SH node's load (10 fF bench, 16-56 fF at a TDC sense amplifier, 5 fF
*    c2c gate, 3 fF wire): the node keeps 0.75 to 0.92 of the follower's swing; the follower sees about the
*    load alone (Cc in series).
*  - Rb about 45 kohm: tau = Rb (Cc + load) about 11 ns, so a q1 half period (2 DCO periods, 1.1 ns at
*    1.8 GHz) droops by 10% of the swing at most, and the README's 1 us VCC ramp lifts the node by 25 mV.
.subckt cml_counter_sh ip in ap an op on vref ten s VCC VDD VSS lpd=19u
XQ1 VCC ip ap VSS npn13G2 Nx=1       $ follower
XQ2 VCC in an VSS npn13G2 Nx=1
XR1 ap s VSS rppd w=0.5u l={lpd}     $ pull-down: 19u 9.8 kohm, 0.15 mA at typ; 29u about 0.1 mA
XR2 an s VSS rppd w=0.5u l={lpd}
XC1 ap op cap_cmim w=12u l=12u
XC2 an on cap_cmim w=12u l=12u
XB1 op vref VSS rhigh w=0.5u l=14u
XB2 on vref VSS rhigh w=0.5u l=14u
*  - Hold (ten low): op, on at VDD through a pmos each.  In standby the follower outputs float up to about
*    VCC - 0.5 V, so a VCC ramp pushes C dV/dt through Cc into the SH node (22 uA at 2 V in 20 ns): the
*    vref divider (14 kohm, 20 uA) cannot take six of these, VDD can.  VDD is the SH node's ceiling in
*    every state, and at the wake the followers step down by 0.35 to 0.7 V (their pull-downs turn on), which
*    takes the node from VDD to within about 0.2 V of vref, less than a hold at vref would leave.
*    0.5u/0.13u: about 3 kohm at Vgs = -VDD, 60 mV at 22 uA; off in run (gate and source at VDD, the node
*    at vref +- 0.2 V); about 0.5 fF more on the node.
XK1 op ten VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XK2 on ten VDD VDD sg13_lv_pmos w=0.5u l=0.13u
C1 ap VSS 3f                         $ wire load estimates
C2 an VSS 3f
C3 op VSS 3f
C4 on VSS 3f
.ends cml_counter_sh

* ---- SH pair to CMOS: nmos pair with its sources on a ten-switched ground t and a pmos mirror: y = not (ip > in),
* taken at the mirror's output (no inverter after it).  No tail: at the SH levels (vref +- 0.2 V on the gates)
* the on side carries 3 to 5 times the off side's current, and the mirror compares the two; y swings from
* near t to VDD.
.subckt cml_counter_c2c ip in y t VDD VSS
XN1 d1 in t VSS sg13_lv_nmos w=3u l=0.13u
XN2 y ip t VSS sg13_lv_nmos w=3u l=0.13u
XP1 d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XP2 y d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
C1 d1 VSS 1f
C2 y VSS 2f
.ends cml_counter_c2c

* ---- AC-coupled converter to CMOS, with the register's three closings: a cap_cmim into an inverter whose
* input is held by an rhigh at vb, a tap of the vref divider at that inverter's own threshold (0.52 VDD at
* typ, slow and fast alike), then six inverters.  The input node's mean is vb whatever ckr_cml's duty
* (a feedback resistor from the inverter's output would set its mean to the output's duty times VDD, and
* the closing delay drifted with the duty), so the step lands the same way each time.  Droop over a half
* period th: about 0.2 V * th / (rl * cc), rl * cc about 80 ns: 13 mV at th = 5 ns.
* Polarities (input from ckr_cml_p): y1, y3, y5, y7 fall and y2, y4, y6 rise when ckr_cml rises.  y1 and
* y2 close bit 1.  y3 is a weak-nmos inverter, a delay (its slow edge gates nothing); y4 and y5 are sharp
* and close bits 2-3 (pmos gate y4 first: rising data are the flops' fast edges, falling data the late
* ones).  y6 is a weak-pmos inverter, a delay whose soft rising edge is the pmos gate of bits 4-6, and y7,
* sharp, their nmos gate.  All but the coupling return to vf, switched by ten: in standby the input node
* stays at vb and nothing draws current.
.subckt cml_counter_ac in vb ten y1 y2 y3 y4 y5 y6 y7 vf VDD VSS wc=10u rl=200u
XC in a cap_cmim w={wc} l={wc}       $ about 150 fF against 3 fF on a
XRF a vb VSS rhigh w=0.5u l={rl}     $ about 510 kohm (typ)
* Hold (ten low): a at vb through a pmos, its well on vb (no body effect: on at Vgs = -vb, 0.6 V).  A VCC
* ramp drives C dV/dt through the coupling (19 uA at 2.5 V in 20 ns) into it instead of lifting a past
* VDD; the pmos is strongest when a is pushed up.  1u/0.13u: a returns to vb within a few ns after the
* ramp (about 30 kohm near vb, 5 ns with 155 fF).  At the wake ckr_cml_p falls from VCC to its low level
* and a lands 0.35 V under vb, then centres on vb (R C 80 ns) before the first CKR.  Off in run: gate at
* VDD, a at vb +- 0.2 V.
XK a ten vb vb sg13_lv_pmos w=1u l=0.13u
XN1 y1 a vf VSS sg13_lv_nmos w=1u l=0.13u      $ 2:1, threshold 0.52 VDD at every corner
XP1 y1 a VDD VDD sg13_lv_pmos w=2u l=0.13u
XN2 y2 y1 vf VSS sg13_lv_nmos w=0.6u l=0.13u
XP2 y2 y1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN3 y3 y2 vf VSS sg13_lv_nmos w=0.3u l=0.24u   $ weak nmos: delay to the second closing
XP3 y3 y2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN4 y4 y3 vf VSS sg13_lv_nmos w=1u l=0.13u
XP4 y4 y3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5 y5 y4 vf VSS sg13_lv_nmos w=1.2u l=0.13u
XP5 y5 y4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XN6 y6 y5 vf VSS sg13_lv_nmos w=0.3u l=0.13u
XP6 y6 y5 VDD VDD sg13_lv_pmos w=0.3u l=0.17u   $ weak pmos: delay to the third closing
XN7 y7 y6 vf VSS sg13_lv_nmos w=1u l=0.13u
XP7 y7 y6 VDD VDD sg13_lv_pmos w=1u l=0.13u
C1 a VSS 1f
C2 y1 VSS 2f
C3 y2 VSS 2f
C4 y3 VSS 2f
C5 y4 VSS 2f
C6 y5 VSS 2f
C7 y6 VSS 2f
C8 y7 VSS 2f
.ends cml_counter_ac

* ---- TSPC toggle flops (Yuan-Svensson 9T D flop with D = its own output).  A ripple edge must be each
* flop's fast output edge, the one that needs no precharged node to flip first (typ, hand deck: 50 ps
* against 110 ps for the other): the p-type flop (toggles on ck rising) falls fast, the n-type (toggles on
* ck falling) rises fast, so the chain alternates p, n, p, n, p.  o holds dynamically between its clock
* edges (at most half a DCO/32 period, about 10 ns).
.subckt cml_counter_tspcp ck o VDD G VSS
XP1 p1 o VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ stage 1: x = not o while ck is low
XP2 x ck p1 VDD sg13_lv_pmos w=0.6u l=0.13u
XN1 x o G VSS sg13_lv_nmos w=0.3u l=0.13u
XP3 y ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u      $ stage 2: y precharged while ck is low, = not x after
XN2 y x n2 VSS sg13_lv_nmos w=1.6u l=0.13u
XN3 n2 ck G VSS sg13_lv_nmos w=1.6u l=0.13u
XP4 o y VDD VDD sg13_lv_pmos w=2.5u l=0.13u       $ stage 3: o = not y while ck is high, else held
XN4 o ck n4 VSS sg13_lv_nmos w=1.6u l=0.13u       $ the fast (falling) edge: this stack alone
XN5 n4 y G VSS sg13_lv_nmos w=1.6u l=0.13u
C1 p1 VSS 1f
C2 x VSS 1f
C3 n2 VSS 1f
C4 y VSS 1f
C5 n4 VSS 1f
C6 o VSS 2f
.ends cml_counter_tspcp

.subckt cml_counter_tspcn ck o VDD G VSS
XN1 n1 o G VSS sg13_lv_nmos w=0.6u l=0.13u      $ stage 1: x = not o while ck is high
XN2 x ck n1 VSS sg13_lv_nmos w=0.6u l=0.13u
XP1 x o VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN3 y ck G VSS sg13_lv_nmos w=0.6u l=0.13u      $ stage 2: y discharged while ck is high, = not x after
XP2 y x p2 VDD sg13_lv_pmos w=2u l=0.13u
XP3 p2 ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XN4 o y G VSS sg13_lv_nmos w=1u l=0.13u         $ stage 3: o = not y while ck is low, else held
XP4 o ck p4 VDD sg13_lv_pmos w=3u l=0.13u         $ the fast (rising) edge: this stack alone
XP5 p4 y VDD VDD sg13_lv_pmos w=3u l=0.13u
C1 n1 VSS 1f
C2 x VSS 1f
C3 p2 VSS 1f
C4 y VSS 1f
C5 p4 VSS 1f
C6 o VSS 2f
.ends cml_counter_tspcn

* ---- dynamic latch: transmission gate (open while gn high, gp low) into an inverter: y = not d held
.subckt cml_counter_dl d y gn gp VDD G VSS cm=1f wt=0.4u lt=0.13u wni=0.2u wpi=0.4u
XN d gn m VSS sg13_lv_nmos w={wt} l={lt}      $ passes a new bit in about 30 ps (typ, 0.4u/0.13u)
XP d gp m VDD sg13_lv_pmos w={wt} l={lt}
XNI y m G VSS sg13_lv_nmos w={wni} l=0.13u   $ small: less load on m, so the gate passes a bit sooner
XPI y m VDD VDD sg13_lv_pmos w={wpi} l=0.13u
C1 m VSS {cm}
C2 y VSS 2f
.ends cml_counter_dl

.subckt cml_counter ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD VSS
* tail switches (docs/blocks.md): one per group, 4u per 0.5 mA of tails
* one ten switch for every CML tail (1.0 mA: stages 0 and 1) and, as s0, the ground of the CMOS stages and
* converters: in standby their dynamic nodes leak to any level, and with no ground the gates they drive
* draw no crowbar current.  24u: about 20 ohm, 30 mV; a CMOS current spike of 1 mA moves a unit tail's
* current by 20 mV / 0.3 V of R_E drop, about 7%, for some ps.
XMS0 s0 ten VSS VSS sg13_lv_nmos w=24u l=0.13u
C0 s0 VSS 5f
* the followers' rppd pull-downs (stage 0's clock followers, the SH followers: 1.06 mA) return to s1, switched
* by an sg13_hv_nmos: in standby the followers float up to about VCC - 0.5 V and pull s1 with them (1.5 to 2 V),
* which no sg13_lv terminal may see.  60u x 0.45u: about 90 ohm at ten = VDD (typ), 0.1 V of drop.
XMS1 s1 ten VSS VSS sg13_hv_nmos w=60u l=0.45u
C1 s1 VSS 5f

* ================================================================ CML stages 0 and 1
* stage 0 at the DCO rate: clock followers 0.18 mA a side, tail 0.64 mA, 0.32 mA a latch (0.37 V swing)
XEC ckc_p ckc_n c0p c0n s1 VCC VSS cml_counter_ef lpd=16u
* q0c_p/n are the slave's outputs themselves (q0; the retimer's flop takes them through its own followers)
XT0 c0p c0n q0c_p q0c_n m0p m0n vbn s0 VCC VSS cml_counter_tff rl=2u tl=3.6u tw=2u
* stage 1 (q1 goes to the TDC too): clocked by q0 inverted, tail 0.36 mA, 0.18 mA a latch (0.28 V swing)
XT1 c1p c1n r1p r1n m1p m1n vbn s0 VCC VSS cml_counter_tff rl=3u tl=3.7u tw=1u

* ================================================================ SH outputs for the TDC
* q0's followers also clock stage 1 (c1n follows q0c_p: stage 1 toggles when q0 falls), 0.15 mA; q0b and q1
* have their own followers, 0.1 mA.  vref = 0.625 VDD as dco_buf's (the TDC sees one common mode on all its
* inputs): 20 uA from VDD, the only standby current of the SH outputs (24 uW).  Its tap vb (0.52 VDD, the
* threshold of the converter's first inverter) biases the converter's input.
XH0 q0c_p q0c_n c1n c1p q0_p q0_n vref ten s1 VCC VDD VSS cml_counter_sh lpd=19u
XH1 m0p m0n a0bp a0bn q0b_p q0b_n vref ten s1 VCC VDD VSS cml_counter_sh lpd=29u
XH2 r1p r1n a1p a1n q1_p q1_n vref ten s1 VCC VDD VSS cml_counter_sh lpd=29u
XRV1 VDD vref VSS rhigh w=0.5u l=6.9u
XRV2 vref vb VSS rhigh w=0.5u l=1.98u
XRV3 vb VSS VSS rhigh w=0.5u l=9.62u
CV vref VSS 5f

* ================================================================ CMOS stages 2..6
* q1 to CMOS from the SH pair (mirror output, no inverter): k2 = not q1, rising when q1 falls
XCQ q1_p q1_n k2 s0 VDD VSS cml_counter_c2c
* ripple, alternating p- and n-type flops so that every ripple edge is a fast edge:
*   o2 = q2 (p, clocked by k2 rising), o3 = not q3 (n, by o2 falling), o4 = q4 (p, by o3 rising),
*   o5 = not q5 (n, by o4 falling), o6 = q6 (p, by o5 rising): each toggles when the bit below falls
XF2 k2 o2 VDD s0 VSS cml_counter_tspcp
XF3 o2 o3 VDD s0 VSS cml_counter_tspcn
XF4 o3 o4 VDD s0 VSS cml_counter_tspcp
XF5 o4 o5 VDD s0 VSS cml_counter_tspcn
XF6 o5 o6 VDD s0 VSS cml_counter_tspcp
* inverters on the p-type outputs: not q2 (= ckv8, DCO/8, also latch 2's data), not q4, not q6; they also
* keep the latches' charge off those dynamic nodes.  not q4's is slow (0.2u channels, about 60 ps more at
* slow): it moves bit 4's data later, towards bits 5 and 6, so that the window of bits 4-6 opens wider
XNV ckv8 o2 s0 VSS sg13_lv_nmos w=0.5u l=0.13u
XPV ckv8 o2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4B o4b o4 s0 VSS sg13_lv_nmos w=0.3u l=0.2u
XP4B o4b o4 VDD VDD sg13_lv_pmos w=0.6u l=0.2u
XN6B o6b o6 s0 VSS sg13_lv_nmos w=0.6u l=0.13u
XP6B o6b o6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
C3 o4b VSS 2f
C4 o6b VSS 2f

* ================================================================ count register
* ckr_cml to CMOS, coupled from ckr_cml_p, into three gate pairs (nmos gate falls, pmos gate rises as
* ckr_cml rises): g1 (bit 1), g2 (bits 2-3), g3 (bits 4-6), each later by a weak inverter
* (docs/blocks/cml_counter.md, "Register timing"; x3 is the first delay's node and gates nothing).
XAR ckr_cml_p vb ten g1n g1p x3 g2p g2n g3p g3n s0 VDD VSS cml_counter_ac
* latches: data not q(k), output cnt(k) = q(k).  Each group closes inside the window in which its own bits are
* steady: bit 1 (k2) arrives 150 to 300 ps before bits 2 and 3, which arrive 150 to 300 ps before bits 4-6
* (one or two TSPC edges more).  Bits 4-6 have wider gates (0.6u): their window is the narrowest and g3p,
* the soft edge of a weak inverter, starts to close them early (bit 6's rise at the full carry 127 -> 128,
* slow: bit 6's data rising as q6 falls, is the case that sets it).
XL1 k2 cnt1 g1n g1p VDD s0 VSS cml_counter_dl
XL2 ckv8 cnt2 g2n g2p VDD s0 VSS cml_counter_dl
XL3 o3 cnt3 g2n g2p VDD s0 VSS cml_counter_dl
XL4 o4b cnt4 g3n g3p VDD s0 VSS cml_counter_dl wt=0.6u
XL5 o5 cnt5 g3n g3p VDD s0 VSS cml_counter_dl wt=0.6u
XL6 o6b cnt6 g3n g3p VDD s0 VSS cml_counter_dl wt=0.6u
.ends cml_counter
