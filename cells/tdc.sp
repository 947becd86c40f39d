* SUSTEP tdc: FREF buffer and nine sense-amplifier flops (ports: docs/blocks.md).
* On FREF's rising edge: th(k) = ph(k) > ph(k+3 mod 6), q0s = q0_p > q0_n, q0bs = q0b_p > q0b_n,
* q1s = q1_p > q1_n. Inputs at the SH level (common mode 0.6..0.9 V, 0.25..0.5 V pp single-ended),
* outputs CMOS 0/VDD, valid within 1 ns of FREF rising and held to the next rising edge.
* Every device is sg13_lv on VDD (1.2 V): no terminal pair can exceed VDD, and the inputs stay below
* 1.15 V by the SH level. VCC is not used.
* Wire loads (Rw, Cw) stand for the drawn wiring until the block is drawn: one star from fref_buf with
* the same branch to every flop; every phase sees two identical flop inputs (flop k and flop k+3).

.subckt tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n
+ fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS

* FREF buffer: four inverters, fan-out about 3 to 5 each (PMOS 3x: sg13_lv PMOS is weak), into the
* nine clock pins (estimated 40 fF each: tail 16u/0.26u and four reset PMOS), the retimer's input and
* the star wiring (about 450 fF in all). Even count: fref_buf follows FREF.
Xb1 fref n1 VDD VSS tdc_inv wn=1u   wp=3u
Xb2 n1   n2 VDD VSS tdc_inv wn=3u   wp=9u
Xb3 n2   n3 VDD VSS tdc_inv wn=8u   wp=24u
Xb4 n3 fref_buf VDD VSS tdc_inv wn=20u wp=60u
Cwf fref_buf VSS 20f      $ trunk of the clock star

* Clock star: one identical branch per flop (about 150 um of M3 each)
Rw0 fref_buf ck0 10
Rw1 fref_buf ck1 10
Rw2 fref_buf ck2 10
Rw3 fref_buf ck3 10
Rw4 fref_buf ck4 10
Rw5 fref_buf ck5 10
Rw6 fref_buf ck6 10
Rw7 fref_buf ck7 10
Rw8 fref_buf ck8 10
Cw0 ck0 VSS 5f
Cw1 ck1 VSS 5f
Cw2 ck2 VSS 5f
Cw3 ck3 VSS 5f
Cw4 ck4 VSS 5f
Cw5 ck5 VSS 5f
Cw6 ck6 VSS 5f
Cw7 ck7 VSS 5f
Cw8 ck8 VSS 5f

* Phase flops: flop k and flop k+3 share one wire pair with swapped sides, so each phase carries one
* positive and one negative input: equal loading of the six phases.
Xf0 ck0 ph0 ph3 th0 VDD VSS tdc_saff
Xf1 ck1 ph1 ph4 th1 VDD VSS tdc_saff
Xf2 ck2 ph2 ph5 th2 VDD VSS tdc_saff
Xf3 ck3 ph3 ph0 th3 VDD VSS tdc_saff
Xf4 ck4 ph4 ph1 th4 VDD VSS tdc_saff
Xf5 ck5 ph5 ph2 th5 VDD VSS tdc_saff
* Counter flops: the same cell and the same clock branch
Xf6 ck6 q0_p  q0_n  q0s  VDD VSS tdc_saff
Xf7 ck7 q0b_p q0b_n q0bs VDD VSS tdc_saff
Xf8 ck8 q1_p  q1_n  q1s  VDD VSS tdc_saff
.ends tdc

* Sense-amplifier flop: StrongARM (evaluates while ck is high, resets while low) and an SR latch
* that holds the decision through the reset phase. q = 1 when inp > inn at ck's rising edge.
.subckt tdc_saff ck inp inn q VDD VSS
* input pair: area for offset (A_VT 3.9 mV um each: W*L = 5 um2 gives 2.5 mV sigma of the pair);
* L = 0.5 um, off the short-channel roll-off, so the kit's 2 nm absolute length mismatch moves Vth
* little (at 16u/0.3u seed 1 kept a 2.7 ps flop); NMOS because the SH common mode (0.6..0.9 V)
* leaves a PMOS pair no headroom at 1.14 V. Input load: about 30 fF in reset, 110 fF evaluating
XM1 xp inp tl VSS sg13_lv_nmos w=10u l=0.5u ng=5
XM2 xn inn tl VSS sg13_lv_nmos w=10u l=0.5u ng=5
* clocked tail: its current sets when the pair's drains reach the latch's threshold, i.e. the flop's
* sampling instant; at 8u/0.13u the kit's 2 nm length mismatch (1.5 % of current) moved it by about
* 1 ps, so L = 0.26 um (0.8 %) and W = 16 um to keep the tail node falling in a few ps
XM0 tl ck VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8
* regenerative latch: NMOS on the pair's drains, PMOS to VDD; outn falls when inp > inn.
* Its mismatch reaches the input divided by the pair's integration gain (about 3): at 4u/0.13u it
* doubled the offset (1.4 ps sigma in three seeds), so L = 0.26 um and W*L about 2 um2 (NMOS), 1 um2
* (PMOS, whose A_VT is 2.2 mV um)
XM3 outn outp xp VSS sg13_lv_nmos w=8u l=0.26u ng=4
XM4 outp outn xn VSS sg13_lv_nmos w=8u l=0.26u ng=4
XM5 outn outp VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
XM6 outp outn VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
* reset to VDD while ck is low: outputs and the pair's drains, so no memory of the last decision
XM7 outn ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM8 outp ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM9 xp   ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM10 xn  ck VDD VDD sg13_lv_pmos w=2u l=0.13u
* each SA output drives only one inverter, whose input load does not depend on the held decision
* (a latch gate on the SA node would load outn and outp unequally by the last decision: hysteresis)
Xi1 outn sn VDD VSS tdc_inv wn=0.5u wp=1u
Xi2 outp sp VDD VSS tdc_inv wn=0.5u wp=1u
* second inverters give the active-low copies for the pull-ups
Xi3 sn snb VDD VSS tdc_inv wn=0.5u wp=1u
Xi4 sp spb VDD VSS tdc_inv wn=0.5u wp=1u
* SR latch: weak cross-coupled keepers, set and reset driven both ways (an NMOS pulls one node down
* while a PMOS pulls the other up), so q turns as fast to 0 as to 1; all four drivers are off in reset
Xk1 qq qx VDD VSS tdc_inv wn=0.3u wp=0.3u
Xk2 qx qq VDD VSS tdc_inv wn=0.3u wp=0.3u
XMns qx sn  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMps qq snb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMnr qq sp  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpr qx spb VDD VDD sg13_lv_pmos w=2u l=0.13u
* output driver for the logic's wiring (q = not qx = qq), and the same load on qq
Xo1 qx q  VDD VSS tdc_inv wn=1u wp=2u
Xo2 qq qd VDD VSS tdc_inv wn=1u wp=2u
.ends tdc_saff

.subckt tdc_inv a y VDD VSS wn=1u wp=2u
XMn y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMp y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends tdc_inv
