* SUSTEP tdc: FREF buffer and six sense-amplifier flops (ports: docs/blocks.md). 88 kit devices
* (python3 benches/lib/devices.py cells/tdc.sp): buffer 4, three phase flops of 15, three counter flops
* of 13 (one output inverter; the other SA node carries the inverter's gate capacitance).
*
* On FREF's rising edge: th(k) = ph(k) > ph(k+3), and th(k+3) = not th(k) by that definition, so three
* flops decide the thermometer: flop k (k = 0, 1, 2) compares ph(k) with ph(k+3) and its two output
* inverters give th(k) and th(k+3). q0s = q0_p > q0_n, q0bs = q0b_p > q0b_n, q1s = q1_p > q1_n from
* three more flops of the same core with one output inverter (tdc_saq).
* Timing contract: each flop is a StrongARM sense amplifier with no hold latch; it decides on FREF's
* rising edge and holds its decision statically (a cross-coupled CMOS latch) while FREF is high. The
* outputs are valid from at most 1 ns after FREF rises until FREF falls; the logic captures them on
* CKRD (at most about 4.5 ns after FREF's rise). While FREF is low every output reads 0 (both SA
* outputs reset to VDD, both inverters low): an all-zero thermometer, which the logic never captures.
* Inputs at the SH level (common mode 0.6..0.9 V, 0.25..0.5 V pp single-ended), outputs CMOS 0/VDD.
* Every phase carries exactly one SA input (flop k's positive or negative gate): the six phases see
* equal loads.
* Stress: every device is sg13_lv on VDD (1.2 V, 1.26 V at fast); the inputs stay below 1.15 V by the
* SH level; no terminal pair can exceed VDD. VCC is not used.
* Wire loads (Rw, Cw) stand for the drawn wiring until the block is drawn; every internal node (SA
* drains, latch nodes, inverter outputs) carries an explicit capacitor so that trap never meets a node
* without capacitance.

.subckt tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n
+ fref_buf th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS

* FREF buffer: two inverters, so fref_buf follows FREF. Load: six clock pins (tail 16u/0.26u and four
* reset PMOS, about 45 fF each), the retimer's input and the star's wiring, about 330 fF. Stage 2 at
* 16u/48u (about 90 fF of gate) drives it at fan-out 4; stage 1 at 2u/6u drives stage 2 at fan-out 8
* and loads the FREF pin with 10 fF. PMOS 3x: sg13_lv PMOS carries about a third of the NMOS current.
Xb1 fref n1 VDD VSS tdc_inv wn=2u  wp=6u
Xb2 n1 fref_buf VDD VSS tdc_inv wn=16u wp=48u
Cn1 n1 VSS 3f             $ wire between the two stages
Cwf fref_buf VSS 20f      $ trunk of the clock star

* Clock star: one identical branch per flop (about 150 um of M3 each), so all six decide together
Rw0 fref_buf ck0 10
Rw1 fref_buf ck1 10
Rw2 fref_buf ck2 10
Rw3 fref_buf ck3 10
Rw4 fref_buf ck4 10
Rw5 fref_buf ck5 10
Cw0 ck0 VSS 5f
Cw1 ck1 VSS 5f
Cw2 ck2 VSS 5f
Cw3 ck3 VSS 5f
Cw4 ck4 VSS 5f
Cw5 ck5 VSS 5f

* Phase flops: flop k compares ph(k) (positive gate) with ph(k+3) (negative gate); y1 = th(k) is 1
* when ph(k) > ph(k+3), y2 = th(k+3) is its complement once the flop has decided.
Xf0 ck0 ph0 ph3 th0 th3 VDD VSS tdc_sa
Xf1 ck1 ph1 ph4 th1 th4 VDD VSS tdc_sa
Xf2 ck2 ph2 ph5 th2 th5 VDD VSS tdc_sa
* Counter flops: the same core and the same clock branch, one output
Xf3 ck3 q0_p  q0_n  q0s  VDD VSS tdc_saq
Xf4 ck4 q0b_p q0b_n q0bs VDD VSS tdc_saq
Xf5 ck5 q1_p  q1_n  q1s  VDD VSS tdc_saq
.ends tdc

* StrongARM sense amplifier with two output inverters: evaluates while ck is high and then holds its
* decision (the cross-coupled pair is a static CMOS latch with the tail on); resets while ck is low.
* y1 = 1 when inp > inn at ck's rising edge, y2 = 1 when inn > inp; both 0 while ck is low.
.subckt tdc_sa ck inp inn y1 y2 VDD VSS
Xc ck inp inn outn outp VDD VSS tdc_core
* output inverters: each SA node drives one equal inverter, so its load does not depend on the
* decision; 1u/2u drives the logic's input and 10 fF of wiring in about 30 ps
Xi1 outn y1 VDD VSS tdc_inv wn=1u wp=2u
Xi2 outp y2 VDD VSS tdc_inv wn=1u wp=2u
Cy1 y1 VSS 2f
Cy2 y2 VSS 2f
.ends tdc_sa

* The same flop with one output (y1 = 1 when inp > inn): outp carries the gate capacitance of the
* inverter it lacks (1u/2u at L = 0.13 um, about 4 fF with its Miller share), so both SA nodes see
* the same load.
.subckt tdc_saq ck inp inn y1 VDD VSS
Xc ck inp inn outn outp VDD VSS tdc_core
Xi1 outn y1 VDD VSS tdc_inv wn=1u wp=2u
Cy1 y1 VSS 2f
Cdm outp VSS 4.2f
.ends tdc_saq

* StrongARM core: outn falls when inp > inn at ck's rising edge; both nodes at VDD while ck is low.
.subckt tdc_core ck inp inn outn outp VDD VSS
* input pair: NMOS because the SH common mode (0.6..0.9 V) leaves a PMOS pair no headroom at 1.14 V.
* W*L = 2 um2 (A_VT 3.9 mV um each: 3.9 mV sigma of the pair). dco_buf's preamplifiers give the
* phases 0.3 V pp or more, about twice the slope of the 0.2 V that the 10u/0.5u pair (2.5 mV) met,
* so the offset in time stays about 0.6 to 0.8 ps, and the gate load falls from 56 to about 22 fF
* while deciding (16 to 7 fF in reset). L = 0.5 um, off the short-channel roll-off, so the kit's
* 2 nm absolute length mismatch moves Vth little.
XM1 xp inp tl VSS sg13_lv_nmos w=4u l=0.5u ng=2
XM2 xn inn tl VSS sg13_lv_nmos w=4u l=0.5u ng=2
* clocked tail: its current sets when the pair's drains reach the latch's threshold, i.e. the flop's
* sampling instant; L = 0.26 um keeps the kit's 2 nm length mismatch at 0.8 % of its current (at
* 0.13 um it moved the instant by about 1 ps); W = 16 um keeps the tail node falling in a few ps
XM0 tl ck VSS VSS sg13_lv_nmos w=16u l=0.26u ng=8
* regenerative latch: NMOS on the pair's drains, PMOS to VDD; outn falls when inp > inn. Its
* mismatch reaches the input divided by the pair's integration gain, so L = 0.26 um and
* W*L about 2 um2 (NMOS), 1 um2 (PMOS, whose A_VT is 2.2 mV um)
XM3 outn outp xp VSS sg13_lv_nmos w=8u l=0.26u ng=4
XM4 outp outn xn VSS sg13_lv_nmos w=8u l=0.26u ng=4
XM5 outn outp VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
XM6 outp outn VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2
* reset to VDD while ck is low: outputs and the pair's drains, so no memory of the last decision
* (2 um: the drains are back at VDD within 0.1 ns of ck's fall)
XM7 outn ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM8 outp ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM9 xp   ck VDD VDD sg13_lv_pmos w=2u l=0.13u
XM10 xn  ck VDD VDD sg13_lv_pmos w=2u l=0.13u
* wire and junction estimates on the internal nodes (trap needs a capacitance on every node)
Cxp xp VSS 2f
Cxn xn VSS 2f
Ctl tl VSS 2f
Con outn VSS 2f
Cop outp VSS 2f
.ends tdc_core

.subckt tdc_inv a y VDD VSS wn=1u wp=2u
XMn y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMp y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends tdc_inv
