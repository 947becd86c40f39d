* cml_counter: 7-stage npn13G2 CML ripple counter (mod 128) for the SUSTEP ADPLL.
* q0 toggles on each rising edge of ckc; q(k+1) toggles when q(k) falls, so q[6:0] counts rising ckc
* edges mod 128. Outputs: q0c (CML copy of q0 for the retimer), q0, q0b (stage 0's master, leads q0 by
* half a ckc period), q1 shifted to the SH level for the TDC, cnt[6:1] (q[6:1] sampled on the rising
* edge of ckr_cml, CMOS) and ckv8 (CMOS copy of q2).
* Levels and tails follow docs/blocks.md. Tail sizes are fractions of the 0.5 mA unit, made by a
* longer emitter resistor on the same npn13G2 (bias_ideal, typ): rppd w=1u l=2u 0.50 mA (unit),
* w=1u l=4u 0.32 mA, w=0.5u l=4u 0.18 mA, w=0.5u l=8u 0.10 mA, w=0.5u l=16u 0.05 mA.
* Tails of one group share one ten switch: 12u for 1.3 mA (s0), 24u for 4.3 mA (s1), 16u for 1.8 mA (s2).
* Wire loads (until drawn): 2 fF on every latch output, 3 fF on every follower output.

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
.ends cml_counter_latch

* ---- emitter-follower pair: shifts a CML pair one Vbe down to drive clock pairs
.subckt cml_counter_ef ip in op on vbn s VCC VSS tl=8u tw=0.5u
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

* ---- master-slave D flop: q takes d when cp rises above cn
.subckt cml_counter_dff dp dn cp cn qp qn vbn s VCC VSS rlm=3.6u rls=13u tlm=8u tls=16u
XM dp dn cn cp mp mn vbn s VCC VSS cml_counter_latch rl={rlm} tl={tlm} tw=0.5u   $ 0.10 mA, 0.2 V
XS mp mn cp cn qp qn vbn s VCC VSS cml_counter_latch rl={rls} tl={tls} tw=0.5u   $ 0.05 mA, 0.35 V
.ends cml_counter_dff

* ---- shift to the SH level: follower + diode = two Vbe below the CML level. The pull-down is an
* sg13_lv nmos gated by ten (an npn tail would saturate at a 0.5-0.9 V collector); in standby a rhigh
* keep-alive holds a few uA so the two Vbe stay and no sg13_lv gate sees more than ~1.3 V (R2).
.subckt cml_counter_sh ip in op on ten VCC VSS wpd=1u lpd=1.6u lk=30u
XQ1 VCC ip a1 VSS npn13G2 Nx=1       $ follower
XD1 a1 a1 op VSS npn13G2 Nx=1        $ diode: second Vbe, holds at small current
XQ2 VCC in a2 VSS npn13G2 Nx=1
XD2 a2 a2 on VSS npn13G2 Nx=1
XM1 op ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}   $ run pull-down (triode, ~0.1 mA at typ)
XM2 on ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XK1 op VSS VSS rhigh w=0.5u l={lk}   $ keep-alive, ~10 uA
XK2 on VSS VSS rhigh w=0.5u l={lk}
C1 op VSS 3f                         $ wire load estimate
C2 on VSS 3f
.ends cml_counter_sh

* ---- second Vbe below a follower that already exists (a clock follower): diode, pull-down, keep-alive
.subckt cml_counter_dsh ip in op on ten VSS wpd=1u lpd=1.6u lk=30u
XD1 ip ip op VSS npn13G2 Nx=1        $ diode: the follower above carries this current too
XD2 in in on VSS npn13G2 Nx=1
XM1 op ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XM2 on ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XK1 op VSS VSS rhigh w=0.5u l={lk}
XK2 on VSS VSS rhigh w=0.5u l={lk}
C1 op VSS 3f
C2 on VSS 3f
.ends cml_counter_dsh

* ---- single-ended shift to the SH level (converter inputs): follower + diode
.subckt cml_counter_sh1 ip op ten VCC VSS wpd=0.5u lpd=4u lk=30u
XQ1 VCC ip a1 VSS npn13G2 Nx=1
XD1 a1 a1 op VSS npn13G2 Nx=1
XM1 op ten VSS VSS sg13_lv_nmos w={wpd} l={lpd}
XK1 op VSS VSS rhigh w=0.5u l={lk}
.ends cml_counter_sh1

* ---- SH-level pair to CMOS: nmos pair, pmos mirror, tail gated by ten, inverter
.subckt cml_counter_c2c ip in y ten VDD VSS wtl=0.5u ltl=0.5u wdp=1u
XN1 d1 in t VSS sg13_lv_nmos w={wdp} l=0.13u
XN2 d2 ip t VSS sg13_lv_nmos w={wdp} l=0.13u
XP1 d1 d1 VDD VDD sg13_lv_pmos w={wdp} l=0.13u
XP2 d2 d1 VDD VDD sg13_lv_pmos w={wdp} l=0.13u
XN3 t ten VSS VSS sg13_lv_nmos w={wtl} l={ltl}  $ tail and standby switch
XN4 y d2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ inverter: y high when ip > in
XP4 y d2 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends cml_counter_c2c

.subckt cml_counter ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD VSS
* tail switches (docs/blocks.md): one per group, 4u per 0.5 mA of tails
XMS0 s0 ten VSS VSS sg13_lv_nmos w=12u l=0.13u   $ stage 0, its clock followers, q0c buffer: 1.3 mA
XMS1 s1 ten VSS VSS sg13_lv_nmos w=24u l=0.13u   $ stages 1..6 and their followers: 4.3 mA
XMS2 s2 ten VSS VSS sg13_lv_nmos w=16u l=0.13u   $ register, its clock buffers and follower: 1.8 mA
* stage 0 at the DCO rate
XEC ckc_p ckc_n c0p c0n vbn s0 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT0 c0p c0n r0p r0n m0p m0n vbn s0 VCC VSS cml_counter_tff rl=2u tl=4u tw=1u
* stage 1 (q1 goes to the TDC too), then stages 2..6: each clocked by the previous q inverted
XE1 r0p r0n c1n c1p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT1 c1p c1n r1p r1n m1p m1n vbn s1 VCC VSS cml_counter_tff rl=3u tl=4u tw=0.5u
XE2 r1p r1n c2n c2p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT2 c2p c2n r2p r2n m2p m2n vbn s1 VCC VSS cml_counter_tff rl=2u tl=4u tw=0.5u
XE3 r2p r2n c3n c3p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT3 c3p c3n r3p r3n m3p m3n vbn s1 VCC VSS cml_counter_tff rl=2u tl=4u tw=0.5u
XE4 r3p r3n c4n c4p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT4 c4p c4n r4p r4n m4p m4n vbn s1 VCC VSS cml_counter_tff rl=2u tl=4u tw=0.5u
XE5 r4p r4n c5n c5p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT5 c5p c5n r5p r5n m5p m5n vbn s1 VCC VSS cml_counter_tff rl=2u tl=4u tw=0.5u
XE6 r5p r5n c6n c6p vbn s1 VCC VSS cml_counter_ef tl=4u tw=0.5u
XT6 c6p c6n r6p r6n m6p m6n vbn s1 VCC VSS cml_counter_tff rl=2u tl=4u tw=0.5u
* q0c: CML copy of q0 for the retimer's flop
XQB1 q0c_n r0p tb VSS npn13G2 Nx=1
XQB2 q0c_p r0n tb VSS npn13G2 Nx=1
XRB1 VCC q0c_p VSS rppd w=0.5u l=2.4u     $ 1.36 kohm: 0.43 V at 0.32 mA
XRB2 VCC q0c_n VSS rppd w=0.5u l=2.4u
XQBT tb vbn eb VSS npn13G2 Nx=1
XRBE eb s0 VSS rppd w=1u l=4u
* register: q[6:1] on the rising edge of ckr_cml
* two slow CML buffers before the follower delay the sampling edge by about two ripple stages: they move
* the sample into the middle of the window in which q[6:1] are stable (the ripple is done; q1 changes
* next two DCO periods after the q0 fall). Its delay tracks the ripple stages over corners.
XQD1 kn ckr_cml_p td VSS npn13G2 Nx=1
XQD2 kp ckr_cml_n td VSS npn13G2 Nx=1
XRD1 VCC kp VSS rppd w=0.5u l=7.6u        $ 4 kohm: 0.4 V at 0.10 mA, slow on purpose
XRD2 VCC kn VSS rppd w=0.5u l=7.6u
XQDT td vbn ed VSS npn13G2 Nx=1
XRDE ed s2 VSS rppd w=0.5u l=8u           $ 0.10 mA
XQD3 jn kp tj VSS npn13G2 Nx=1            $ second, equal stage
XQD4 jp kn tj VSS npn13G2 Nx=1
XRD3 VCC jp VSS rppd w=0.5u l=7.6u
XRD4 VCC jn VSS rppd w=0.5u l=7.6u
XQDU tj vbn ej VSS npn13G2 Nx=1
XRDU ej s2 VSS rppd w=0.5u l=8u
XEG jp jn gp gn vbn s2 VCC VSS cml_counter_ef tl=4u tw=1u
XR1 r1p r1n gp gn b1p b1n vbn s2 VCC VSS cml_counter_dff
XR2 r2p r2n gp gn b2p b2n vbn s2 VCC VSS cml_counter_dff
XR3 r3p r3n gp gn b3p b3n vbn s2 VCC VSS cml_counter_dff
XR4 r4p r4n gp gn b4p b4n vbn s2 VCC VSS cml_counter_dff
XR5 r5p r5n gp gn b5p b5n vbn s2 VCC VSS cml_counter_dff
XR6 r6p r6n gp gn b6p b6n vbn s2 VCC VSS cml_counter_dff
* SH outputs for the TDC: q0 and q1 take their second Vbe below the clock followers of stages 1 and 2
XH0 c1n c1p q0_p q0_n ten VSS cml_counter_dsh
XH1 m0p m0n q0b_p q0b_n ten VCC VSS cml_counter_sh
XH2 c2n c2p q1_p q1_n ten VSS cml_counter_dsh
* CML to CMOS: each register output single-ended against a shared mid-swing reference, both shifted
* two Vbe down, then a small receiver. The reference is a half-value load on an equal tail.
XRR1 VCC rf VSS rppd w=0.5u l=6.4u        $ half of the register slave load
XQRT rf vbn er VSS npn13G2 Nx=1
XRRE er s2 VSS rppd w=0.5u l=16u
XHR rf hr ten VCC VSS cml_counter_sh1
XHC1 b1p h1 ten VCC VSS cml_counter_sh1
XHC2 b2p h2 ten VCC VSS cml_counter_sh1
XHC3 b3p h3 ten VCC VSS cml_counter_sh1
XHC4 b4p h4 ten VCC VSS cml_counter_sh1
XHC5 b5p h5 ten VCC VSS cml_counter_sh1
XHC6 b6p h6 ten VCC VSS cml_counter_sh1
XHC8 c3n c3p h8p h8n ten VSS cml_counter_dsh wpd=0.5u lpd=2u
XC1 h1 hr cnt1 ten VDD VSS cml_counter_c2c
XC2 h2 hr cnt2 ten VDD VSS cml_counter_c2c
XC3 h3 hr cnt3 ten VDD VSS cml_counter_c2c
XC4 h4 hr cnt4 ten VDD VSS cml_counter_c2c
XC5 h5 hr cnt5 ten VDD VSS cml_counter_c2c
XC6 h6 hr cnt6 ten VDD VSS cml_counter_c2c
XC8 h8p h8n ckv8 ten VDD VSS cml_counter_c2c wtl=1u ltl=0.5u wdp=2u
.ends cml_counter
