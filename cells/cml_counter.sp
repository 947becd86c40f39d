* cml_counter: DCO edge counter, mod 128, for the SUSTEP ADPLL.  IHP SG13G2.
* q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges
* mod 128.  Stages 0 and 1 are npn13G2 CML master-slave toggle flops (stage 0 runs at the DCO rate; q1 must
* reach the TDC within about 30 ps of q0's fall).  Stages 2..6 are CMOS TSPC toggle flops, alternately
* p- and n-type, clocked in ripple from q1 through an SH-to-CMOS pair.  cnt[6:1] = q[6:1] held by six
* dynamic latches, transparent while ckr_cml is low, holding while it is high (the logic captures cnt on
* CKRD, 0.8 to 1.5 ns after CKR, while CKR is high); ckr_cml reaches them through an AC-coupled converter.
* q0c = stage 0's slave output itself (CML, for the retimer's flop clock); q0, q0b (stage 0's master, half
* a ckc period ahead of q0) and q1 shifted two Vbe down to the SH level for the TDC.
* ckv8 = not q2, CMOS (DCO/8).
*
* Kit devices: 160 (python3 benches/lib/devices.py cells/cml_counter.sp): 44 npn13G2, 94 sg13_lv MOSFETs,
* 14 rppd, 7 rhigh, 1 cap_cmim.
*
* Levels and tails follow docs/blocks.md.  Fractions of the 0.5 mA unit tail are made by a longer emitter
* resistor on the same npn13G2 (bias_ideal, typ): rppd w=1u l=4u 0.32 mA, w=0.5u l=4u 0.18 mA.
* All tails share one ten switch, which is also the ground of every CMOS part.
* Standby (ten low): every tail, SH pull-down and CMOS ground off; only the six SH keep-alives (about 6 uA
* each from VCC) and leakage remain.  Simulation: the TSPC flops' dynamic nodes have no DC path while their
* clock is low; a deck that solves an operating point with this cell needs `.option rshunt=1e9` (1 Gohm to
* ground from every node, standing for leakage).
* Wire loads (until drawn): 1 to 2 fF on every internal CMOS node, 2 fF on latch outputs, 3 fF on follower
* outputs, 1 fF on the CML latches' emitter nodes.

* ---- CML latch, transparent while cp > cn (qp follows dp); holds by the cross-coupled pair
.subckt cml_counter_latch dp dn cp cn qp qn vbn s VCC VSS rl=2u tl=4u tw=0.5u
XQ1 qn dp x VSS npn13G2 Nx=1         $ data pair (inputs at the CML level)
XQ2 qp dn x VSS npn13G2 Nx=1
XQ3 qn qp y VSS npn13G2 Nx=1         $ regenerative pair
XQ4 qp qn y VSS npn13G2 Nx=1
XQ5 x cp t VSS npn13G2 Nx=1          $ clock pair, inputs one Vbe below the CML level
XQ6 y cn t VSS npn13G2 Nx=1
XR1 VCC qp VSS rppd w=0.5u l={rl}    $ load: swing = I_tail * R
XR2 VCC qn VSS rppd w=0.5u l={rl}
XQT t vbn e VSS npn13G2 Nx=1         $ tail (docs/blocks.md), fraction set by R_E
XRE e s VSS rppd w={tw} l={tl}
C1 qp VSS 2f                         $ wire load estimate
C2 qn VSS 2f
C3 x VSS 1f
C4 y VSS 1f
C5 t VSS 1f
.ends cml_counter_latch

* ---- emitter-follower pair: shifts a CML pair one Vbe down to drive clock pairs
.subckt cml_counter_ef ip in op on vbn s VCC VSS tl=4u tw=0.5u
XQ1 VCC ip op VSS npn13G2 Nx=1
XQ2 VCC in on VSS npn13G2 Nx=1
XT1 op vbn e1 VSS npn13G2 Nx=1       $ follower tails: the falling edge slews at I/C
XE1 e1 s VSS rppd w={tw} l={tl}
XT2 on vbn e2 VSS npn13G2 Nx=1
XE2 e2 s VSS rppd w={tw} l={tl}
C1 op VSS 3f                         $ wire load estimate
C2 on VSS 3f
.ends cml_counter_ef

* ---- master-slave toggle flop: q toggles when cp rises above cn; m is the master (next q)
.subckt cml_counter_tff cp cn qp qn mp mn vbn s VCC VSS rl=2u tl=4u tw=0.5u
XM qn qp cn cp mp mn vbn s VCC VSS cml_counter_latch rl={rl} tl={tl} tw={tw}
XS mp mn cp cn qp qn vbn s VCC VSS cml_counter_latch rl={rl} tl={tl} tw={tw}
.ends cml_counter_tff

* ---- second Vbe below a follower: diode, pull-down gated by ten, keep-alive.  The pull-down is an
* sg13_lv nmos (an npn tail would saturate at a 0.5-0.9 V collector); in standby the rhigh keep-alive
* (163 kohm, about 6 uA) holds both Vbe, so the SH node stays near 1.0 V (1.2 V at slow, 125 C), under
* the sense amplifiers' 1.32 V (R2), instead of floating up towards VCC - 2 x (a leakage Vbe).
.subckt cml_counter_dsh ip in op on ten VSS wpd=1u lpd=1.6u lk=60u
XD1 ip ip op VSS npn13G2 Nx=1        $ diode: the follower above carries this current too
XD2 in in on VSS npn13G2 Nx=1
XM1 op ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}   $ run pull-down (triode, about 0.1 mA at typ)
XM2 on ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XK1 op VSS VSS rhigh w=0.5u l={lk}
XK2 on VSS VSS rhigh w=0.5u l={lk}
C1 op VSS 3f
C2 on VSS 3f
.ends cml_counter_dsh

* ---- shift to the SH level: follower + diode = two Vbe below the CML level, as cml_counter_dsh.  The
* followers' outputs ap, an (one Vbe down) may clock a CML stage: the diode branch is their only pull-down.
.subckt cml_counter_sh ip in ap an op on ten VCC VSS wpd=1u lpd=1.6u lk=60u
XQ1 VCC ip ap VSS npn13G2 Nx=1       $ follower
XQ2 VCC in an VSS npn13G2 Nx=1
C1 ap VSS 3f
C2 an VSS 3f
XD ap an op on ten VSS cml_counter_dsh wpd={wpd} lpd={lpd} lk={lk}
.ends cml_counter_sh

* ---- SH pair to CMOS: nmos pair with its sources on a ten-switched ground t, pmos mirror, inverter:
* y = not (ip > in).  No tail: at the SH levels (0.6 to 0.9 V on the gates) the on side carries 3 to 5
* times the off side's current, and the mirror compares the two; d2 swings rail to rail.
.subckt cml_counter_c2c ip in y t VDD VSS
XN1 d1 ip t VSS sg13_lv_nmos w=3u l=0.13u
XN2 d2 in t VSS sg13_lv_nmos w=3u l=0.13u
XP1 d1 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XP2 d2 d1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNI y d2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPI y d2 VDD VDD sg13_lv_pmos w=3u l=0.13u
C1 d1 VSS 1f
C2 d2 VSS 2f
C4 y VSS 2f
.ends cml_counter_c2c

* ---- AC-coupled converter to CMOS: a cap_cmim into an inverter held at its own threshold by an rhigh
* from its output (self-biased), then a sharpening inverter.  y1 follows the input's polarity inverted
* (soft edges), y2 is in phase with the input, y3 its complement (both sharp).  The inverters' nmos return
* to vf and vf2, grounds switched by ten (no crowbar current in standby).  Droop of the coupled level over a
* half period th: about (VDD/2 + swing) * th / (rf * cc); rf * cc = 40 ns for ckr_cml (th = 5 ns): under
* 0.15 V of a 0.4 V step either way.
.subckt cml_counter_ac in y1 y2 y3 vf vf2 VDD VSS wc=8u rl=37u wn1=0.6u wp1=1.2u wn2=1u wp2=2u wn3=1u wp3=2u
XC in a cap_cmim w={wc} l={wc}
XN1 y1 a vf VSS sg13_lv_nmos w={wn1} l=0.13u
XP1 y1 a VDD VDD sg13_lv_pmos w={wp1} l=0.13u
XRF y1 a VSS rhigh w=0.5u l={rl}
XN2 y2 y1 vf2 VSS sg13_lv_nmos w={wn2} l=0.13u
XP2 y2 y1 VDD VDD sg13_lv_pmos w={wp2} l=0.13u
XN3 y3 y2 vf2 VSS sg13_lv_nmos w={wn3} l=0.13u
XP3 y3 y2 VDD VDD sg13_lv_pmos w={wp3} l=0.13u
C1 a VSS 1f
C2 y1 VSS 2f
C3 y2 VSS 2f
C4 y3 VSS 2f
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
.subckt cml_counter_dl d y gn gp VDD G VSS cm=1f
XN d gn m VSS sg13_lv_nmos w=0.4u l=0.13u     $ passes a new bit in about 30 ps (typ)
XP d gp m VDD sg13_lv_pmos w=0.4u l=0.13u
XNI y m G VSS sg13_lv_nmos w=0.3u l=0.13u
XPI y m VDD VDD sg13_lv_pmos w=0.6u l=0.13u
C1 m VSS {cm}
C2 y VSS 2f
.ends cml_counter_dl

.subckt cml_counter ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD VSS
* tail switches (docs/blocks.md): one per group, 4u per 0.5 mA of tails
* one ten switch for every tail (1.36 mA: stage 0 with its clock followers, stage 1) and, as vssd, the
* ground of the CMOS stages and converters: in standby their dynamic nodes leak to any level, and with
* no ground the gates they drive draw no crowbar current.  24u: about 20 ohm, 30 mV; a CMOS current
* spike of 1 mA moves a unit tail's current by 20 mV / 0.3 V of R_E drop, about 7%, for some ps.
XMS0 s0 ten VSS VSS sg13_lv_nmos w=24u l=0.13u
C0 s0 VSS 5f

* ================================================================ CML stages 0 and 1
* stage 0 at the DCO rate: clock followers 0.18 mA a side, latches 0.32 mA (0.37 V swing)
XEC ckc_p ckc_n c0p c0n vbn s0 VCC VSS cml_counter_ef tl=4u tw=0.5u
* q0c_p/n are the slave's outputs themselves (q0; the retimer's flop takes them through its own followers)
XT0 c0p c0n q0c_p q0c_n m0p m0n vbn s0 VCC VSS cml_counter_tff rl=2u tl=4u tw=1u
* stage 1 (q1 goes to the TDC too): clocked by q0 inverted, 0.18 mA latches (0.28 V swing)
XT1 c1p c1n r1p r1n m1p m1n vbn s0 VCC VSS cml_counter_tff rl=3u tl=4u tw=0.5u

* ================================================================ SH outputs for the TDC
* q0's followers also clock stage 1 (c1n follows q0c_p: stage 1 toggles when q0 falls); their only
* pull-down is the SH diode branch, 0.15 mA at typ.  q0b and q1 have their own followers, 0.1 mA.
XH0 q0c_p q0c_n c1n c1p q0_p q0_n ten VCC VSS cml_counter_sh wpd=1.5u
XH1 m0p m0n a0bp a0bn q0b_p q0b_n ten VCC VSS cml_counter_sh
XH2 r1p r1n a1p a1n q1_p q1_n ten VCC VSS cml_counter_sh

* ================================================================ CMOS stages 2..6
* q1 to CMOS from the SH pair: k2 = not q1, rising when q1 falls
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
* keep the latches' charge off those dynamic nodes
XNV ckv8 o2 s0 VSS sg13_lv_nmos w=0.5u l=0.13u
XPV ckv8 o2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4B o4b o4 s0 VSS sg13_lv_nmos w=0.6u l=0.13u
XP4B o4b o4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XN6B o6b o6 s0 VSS sg13_lv_nmos w=0.6u l=0.13u
XP6B o6b o6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
C3 o4b VSS 2f
C4 o6b VSS 2f

* ================================================================ count register
* ckr_cml to CMOS, coupled from ckr_cml_n: ra = ckr (soft), rb = not ckr on the latches' nmos gates, rc =
* ckr on their pmos gates (two gain stages after ra: the sharpest edge closes the pmos, which passes the
* ones).  The weak first inverter sets the delay that places the latches' closing in the window in which
* q[6:1] are steady (docs/blocks/cml_counter.md, "Register timing").
XAR ckr_cml_n ra rb rc s0 s0 VDD VSS cml_counter_ac wc=10u rl=98u wn1=0.35u wp1=0.7u wn2=1.5u wp2=3u
+ wn3=1.5u wp3=3u
* latches: data not q(k), output cnt(k) = q(k)
XL1 k2 cnt1 rb rc VDD s0 VSS cml_counter_dl cm=40f
XL2 ckv8 cnt2 rb rc VDD s0 VSS cml_counter_dl cm=12f
XL3 o3 cnt3 rb rc VDD s0 VSS cml_counter_dl
XL4 o4b cnt4 rb rc VDD s0 VSS cml_counter_dl
XL5 o5 cnt5 rb rc VDD s0 VSS cml_counter_dl
XL6 o6b cnt6 rb rc VDD s0 VSS cml_counter_dl
.ends cml_counter
