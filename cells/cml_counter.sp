* cml_counter: DCO edge counter, mod 128, for the SUSTEP ADPLL.  IHP SG13G2.
* q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc edges
* mod 128.  Stages 0 and 1 are npn13G2 CML master-slave toggle flops (stage 0 runs at the DCO rate; q1 must
* reach the TDC within about 30 ps of q0's fall).  Stages 2..6 are CMOS TSPC toggle flops, alternately
* p- and n-type, clocked in ripple from q1 through an SH-to-CMOS pair.  cnt[6:1] = q[6:1] held by six
* dynamic latches, transparent while ckr_cml is low, holding while it is high (the logic captures cnt on
* CKRD, 0.8 to 1.5 ns after CKR, while CKR is high); ckr_cml reaches them through an AC-coupled converter
* that gives two closing edges: bits 1-3 close first, bits 4-6 later, each group inside the window in which
* its own bits are steady (docs/blocks/cml_counter.md, "Register timing").
* q0c = stage 0's slave output itself (CML, for the retimer's flop clock); q0, q0b (stage 0's master, half
* a ckc period ahead of q0) and q1 AC-coupled from followers to the SH level, held at vref = 0.63 VDD from
* VDD (review R15, as dco_buf's ph0..ph5).
* ckv8 = not q2, CMOS (DCO/8).
*
* Kit devices: 163 (python3 benches/lib/devices.py cells/cml_counter.sp): 36 npn13G2, 90 sg13_lv MOSFETs,
* 1 sg13_hv_nmos, 20 rppd, 9 rhigh, 7 cap_cmim.
*
* Levels and tails follow docs/blocks.md.  Fractions of the 0.5 mA unit tail are made by a longer emitter
* resistor on the same npn13G2 (bias_ideal, typ): rppd w=1u l=4u 0.32 mA, w=0.5u l=4u 0.18 mA.
* The CML tails share one sg13_lv ten switch (s0), which is also the ground of every CMOS part; the
* followers' rppd pull-downs share an sg13_hv_nmos ten switch (s1), whose drain floats up towards VCC in
* standby.
* Standby (ten low): every tail, pull-down and CMOS ground off; the vref divider (20 uA from VDD) and the
* converter's first inverter (held at its threshold, about 30 uA from VDD) remain, and leakage.
* Simulation: the TSPC flops' dynamic nodes have no DC path while their clock is low; a deck that solves an
* operating point with this cell needs `.option rshunt=1e9` (1 Gohm to ground from every node, standing for
* leakage).
* Wire loads (until drawn): 1 to 2 fF on every internal CMOS node, 2 fF on latch outputs, 3 fF on follower
* outputs and SH nodes, 1 fF on the CML latches' emitter nodes.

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

* ---- master-slave toggle flop: q toggles when cp rises above cn; m is the master (next q)
.subckt cml_counter_tff cp cn qp qn mp mn vbn s VCC VSS rl=2u tl=4u tw=0.5u
XM qn qp cn cp mp mn vbn s VCC VSS cml_counter_latch rl={rl} tl={tl} tw={tw}
XS mp mn cp cn qp qn vbn s VCC VSS cml_counter_latch rl={rl} tl={tl} tw={tw}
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
.subckt cml_counter_sh ip in ap an op on vref s VCC VSS lpd=19u
XQ1 VCC ip ap VSS npn13G2 Nx=1       $ follower
XQ2 VCC in an VSS npn13G2 Nx=1
XR1 ap s VSS rppd w=0.5u l={lpd}     $ pull-down: 19u 9.8 kohm, 0.15 mA at typ; 29u about 0.1 mA
XR2 an s VSS rppd w=0.5u l={lpd}
XC1 ap op cap_cmim w=12u l=12u
XC2 an on cap_cmim w=12u l=12u
XB1 op vref VSS rhigh w=0.5u l=14u
XB2 on vref VSS rhigh w=0.5u l=14u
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

* ---- AC-coupled converter to CMOS, with the register's two closing edges: a cap_cmim into an inverter held at
* its own threshold by an rhigh from its output (self-biased), then four inverters.  y1 follows the input's
* polarity inverted with soft edges (a weak inverter: its delay places the first closing); y2, y3 are sharp
* (y2 in phase with the input, y3 its complement); y4 is an inverter of y3 with a weak nmos (0.15u/0.25u),
* so that its falling edge is slow (its delay places the second closing), and y5 its sharp complement.  The
* weak nmos keeps a small gate area: a long-channel inverter (0.6u/0.9u) coupled y3's edge into y4 through
* its gate capacitance, 0.48 V above VDD (typ).  (y2, y3) and (y4, y5)
* are the register's two gate pairs.  The first inverter returns to VSS and stays at its threshold in standby
* (about 30 uA at typ): with its ground switched off, a and y1 floated to VDD and VCC's power-up ramp,
* coupled from ckr_cml_n, pushed a to 1.42 V (typ).  The others return to vf, a ground switched by ten (no
* crowbar current in standby).  Droop of the coupled level over a half period th: about (VDD/2 + swing) * th /
* (rf * cc); rf * cc = 40 ns for ckr_cml (th = 5 ns): under 0.15 V of a 0.4 V step either way.
.subckt cml_counter_ac in y1 y2 y3 y4 y5 vf VDD VSS wc=8u rl=37u wn1=0.6u wp1=1.2u wn2=1u wp2=2u wn3=1u wp3=2u
+ wn4=0.15u ln4=0.25u wp4=0.6u wn5=0.5u wp5=1u
XC in a cap_cmim w={wc} l={wc}
XN1 y1 a VSS VSS sg13_lv_nmos w={wn1} l=0.13u   $ to VSS, not vf: see the header
XP1 y1 a VDD VDD sg13_lv_pmos w={wp1} l=0.13u
XRF y1 a VSS rhigh w=0.5u l={rl}
XN2 y2 y1 vf VSS sg13_lv_nmos w={wn2} l=0.13u
XP2 y2 y1 VDD VDD sg13_lv_pmos w={wp2} l=0.13u
XN3 y3 y2 vf VSS sg13_lv_nmos w={wn3} l=0.13u
XP3 y3 y2 VDD VDD sg13_lv_pmos w={wp3} l=0.13u
XN4 y4 y3 vf VSS sg13_lv_nmos w={wn4} l={ln4}   $ weak: y4's falling edge (the closing) is the slow one
XP4 y4 y3 VDD VDD sg13_lv_pmos w={wp4} l=0.13u
XN5 y5 y4 vf VSS sg13_lv_nmos w={wn5} l=0.13u
XP5 y5 y4 VDD VDD sg13_lv_pmos w={wp5} l=0.13u
C1 a VSS 1f
C2 y1 VSS 2f
C3 y2 VSS 2f
C4 y3 VSS 2f
C5 y4 VSS 2f
C6 y5 VSS 2f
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
.subckt cml_counter_dl d y gn gp VDD G VSS cm=1f wt=0.4u lt=0.13u wni=0.3u wpi=0.6u
XN d gn m VSS sg13_lv_nmos w={wt} l={lt}      $ passes a new bit in about 30 ps (typ, 0.4u/0.13u)
XP d gp m VDD sg13_lv_pmos w={wt} l={lt}
XNI y m G VSS sg13_lv_nmos w={wni} l=0.13u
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
* stage 0 at the DCO rate: clock followers 0.18 mA a side, latches 0.32 mA (0.37 V swing)
XEC ckc_p ckc_n c0p c0n s1 VCC VSS cml_counter_ef lpd=16u
* q0c_p/n are the slave's outputs themselves (q0; the retimer's flop takes them through its own followers)
XT0 c0p c0n q0c_p q0c_n m0p m0n vbn s0 VCC VSS cml_counter_tff rl=2u tl=4u tw=1u
* stage 1 (q1 goes to the TDC too): clocked by q0 inverted, 0.18 mA latches (0.28 V swing)
XT1 c1p c1n r1p r1n m1p m1n vbn s0 VCC VSS cml_counter_tff rl=3u tl=4u tw=0.5u

* ================================================================ SH outputs for the TDC
* q0's followers also clock stage 1 (c1n follows q0c_p: stage 1 toggles when q0 falls), 0.15 mA; q0b and q1
* have their own followers, 0.1 mA.  vref = 0.625 VDD as dco_buf's (the TDC sees one common mode on all its
* inputs): 20 uA from VDD, the only standby current of the SH outputs (24 uW).
XH0 q0c_p q0c_n c1n c1p q0_p q0_n vref s1 VCC VSS cml_counter_sh lpd=19u
XH1 m0p m0n a0bp a0bn q0b_p q0b_n vref s1 VCC VSS cml_counter_sh lpd=29u
XH2 r1p r1n a1p a1n q1_p q1_n vref s1 VCC VSS cml_counter_sh lpd=29u
XRV1 VDD vref VSS rhigh w=0.5u l=6.9u
XRV2 vref VSS VSS rhigh w=0.5u l=11.6u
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
* ckr_cml to CMOS, coupled from ckr_cml_n: ra = ckr (soft), rb = not ckr, rc = ckr (bits 1-3: nmos on rb,
* pmos on rc), rd = not ckr with a slow falling edge, re = ckr (bits 4-6: nmos on rd, pmos on re).  The weak
* first inverter places the first closing, the weak nmos of the fourth the second (docs/blocks/cml_counter.md,
* "Register timing").
XAR ckr_cml_n ra rb rc rd re s0 VDD VSS cml_counter_ac wc=10u rl=98u wn1=0.35u wp1=0.7u wn2=1u wp2=2u
+ wn3=1u wp3=2u wn4=0.15u ln4=0.3u wp4=0.6u wn5=0.8u wp5=1.6u
* latches: data not q(k), output cnt(k) = q(k).  Bits 1-3 close on (rb, rc), bits 4-6 on (rd, re), later by the
* slow inverter: each group closes inside the window in which its own bits are steady (Register timing).
* latch 1's data (k2) arrives 150 to 300 ps before bits 2 and 3 (one TSPC edge and an inverter, or two TSPC
* edges, fewer): a long-channel transmission gate (0.2u/0.5u) into a larger inverter low-passes what the latch
* sees of it, so that it still holds count n's bit 1 when bits 2 and 3 have settled (no kit device added; at
* slow and 4.6 GHz the low-pass no longer settles within a q1 half period: see the block doc)
XL1 k2 cnt1 rb rc VDD s0 VSS cml_counter_dl wt=0.2u lt=0.5u wni=1u wpi=2u
XL2 ckv8 cnt2 rb rc VDD s0 VSS cml_counter_dl
XL3 o3 cnt3 rb rc VDD s0 VSS cml_counter_dl
XL4 o4b cnt4 rd re VDD s0 VSS cml_counter_dl
XL5 o5 cnt5 rd re VDD s0 VSS cml_counter_dl
XL6 o6b cnt6 rd re VDD s0 VSS cml_counter_dl
.ends cml_counter
