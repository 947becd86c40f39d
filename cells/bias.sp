* bias: bandgap, V-to-I on a copy of the CML loads, unit-tail reference with its vbn buffer,
* the tail enable ten and the bias_ok flag.  SUSTEP, IHP SG13G2.  Ports: docs/blocks.md.
*
*   ten     = not(standby and toff)                      CMOS, drives every tail switch (about 100 gates)
*   vbn     = base bias of every unit tail (docs/blocks.md, Tails); kept up in standby
*   bias_ok = ten delayed by an RC sized at the slow corner; falls with ten at once
*
* Current plan (typ): bandgap 2 x 10 uA, V-to-I 52 uA, reference leg 52 + 10 uA, vbn follower 50 uA:
* about 175 uA from VCC, all of it kept in standby (bandgap on, tails off).
*
* How the unit current is set: the reference leg is a unit tail scaled down by k = 10 (one npn13G2
* Nx=1 at I_u/10, ten series R_E segments, a switch 1/8 as wide) fed with I_vi = VBG/R_copy.  Its
* smaller current density lowers its Vbe by Vt ln 10; a PTAT current from the bandgap
* (dVbe/R1, the same rppd) through the 10 R_E segments adds that Vt ln 10 back, so that a unit tail
* at vbn carries 10 I_vi over temperature.  R_copy is 30 DCO/buffer loads (rsil + 1.35x rhigh) in
* series, so I_u goes as 1/R_load and every CML swing I_u R_load holds over corners.
*
.subckt bias standby toff vbn ten bias_ok VCC VDD VSS

* ---------------------------------------------------------------- bandgap (Brokaw, 10 uA a side)
* Q2 is 8x Q1: dVbe = Vt ln 8 = 54 mV across R1 (5.4 kOhm) sets 10 uA PTAT in each side.
* VBG = Vbe1 + 2 (R2/R1) dVbe, about 1.2 V; R2 trimmed in simulation for a flat VBG at 27 C.
XQ1 c1 vbg e1 VSS npn13G2 Nx=1
XQ2 c2 vbg e2 VSS npn13G2 Nx=8
XR1 e2 e1 VSS rppd w=1u l=20.5u
XR2 e1 VSS VSS rppd w=1u l=55u
* hv PMOS mirror (2.5 V across it in standby is allowed for hv only); long L for output resistance.
* Diode on the Q2 side, output on Q1's collector: if vbg rises, I1 outgrows I2, c1 falls, vbg falls.
XMP2 c2 c2 VCC VCC sg13_hv_pmos w=4u l=2u
XMP1 c1 c2 VCC VCC sg13_hv_pmos w=4u l=2u
* c1 drives vbg through the V-to-I follower Q3 (below); 0.5 pF sets the loop's dominant pole.
XCC1 c1 VSS cap_cmim w=18u l=18u
* start-up: about 0.5 uA into c1 so that the all-off state cannot hold (error it adds: trimmed in R2)
XRST VCC c1 VSS rhigh w=0.5u l=200u

* ---------------------------------------------------------------- V-to-I on a copy of the loads
* Q3 follows c1 onto vbg and carries I_vi = VBG / R_copy (plus the bandgap's base currents, < 0.1 uA).
* R_copy: 30 loads of the ring/buffer recipe in series, rsil w=1u l=48u + rhigh w=4u l=1.1u (760 Ohm
* each at typ, 913 slow, 612 fast), 22.8 kOhm: I_vi = 52 uA at typ.
XQ3 cvi c1 vbg VSS npn13G2 Nx=1
XRC vbg VSS VSS bias_rcopy
* wide hv PMOS diode: |Vgs| near Vth keeps Q3's collector high (Vbc <= 0.5 V forward)
XMD cvi cvi VCC VCC sg13_hv_pmos w=40u l=2u
* mirror 1:1 into the reference leg
XM4 nref cvi VCC VCC sg13_hv_pmos w=42u l=2u

* ---------------------------------------------------------------- reference leg and vbn buffer
* Q_R: the scaled unit tail, base at vbn, collector nref (high impedance, fed by I_vi)
XQR nref vbn er VSS npn13G2 Nx=1
* ten R_E segments of the unit's own geometry (rppd w=1u l=2u), so the ratio is exact
XRR1 er r1 VSS rppd w=1u l=2u
XRR2 r1 r2 VSS rppd w=1u l=2u
XRR3 r2 r3 VSS rppd w=1u l=2u
XRR4 r3 r4 VSS rppd w=1u l=2u
XRR5 r4 r5 VSS rppd w=1u l=2u
XRR6 r5 r6 VSS rppd w=1u l=2u
XRR7 r6 r7 VSS rppd w=1u l=2u
XRR8 r7 r8 VSS rppd w=1u l=2u
XRR9 r8 r9 VSS rppd w=1u l=2u
XRR10 r9 sr VSS rppd w=1u l=2u
* switch always on, 1/8 of the unit's width for about 1/8 of its current: same drop as a unit switch
XMSR sr VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PTAT correction: a copy of the bandgap's dVbe/R1 current into the R_E chain (adds Vt ln 10)
XM5 er c2 VCC VCC sg13_hv_pmos w=4u l=2u
* nref compensation: dominant pole of the vbn loop (Gm about 0.13 mS into 1 pF: 20 MHz)
XCCR nref VSS cap_cmim w=26u l=26u
* buffer: emitter follower from nref onto vbn; it supplies every tail's base current
XQB VCC nref vbn VSS npn13G2 Nx=1
* follower pull-down: 50 uA kept in standby (24 kOhm rppd)
XRPD vbn VSS VSS rppd w=0.5u l=47u
* vbn decoupling: holds vbn while the 80-odd tails' emitters switch
XCVB vbn VSS cap_cmim w=58u l=58u

* ---------------------------------------------------------------- ten = not(standby and toff)
* NAND2, then two inverters; the last one drives about 100 tail switches (w=4u each, about 1 pF)
XN1 tenn standby na VSS sg13_lv_nmos w=1u l=0.13u
XN2 na toff VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 tenn standby VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 tenn toff VDD VDD sg13_lv_pmos w=1u l=0.13u
* tenb = standby and toff
XN3 tenb tenn VSS VSS sg13_lv_nmos w=1u l=0.13u
XP3 tenb tenn VDD VDD sg13_lv_pmos w=2u l=0.13u
XN4 ten tenb VSS VSS sg13_lv_nmos w=6u l=0.13u
XP4 ten tenb VDD VDD sg13_lv_pmos w=12u l=0.13u

* ---------------------------------------------------------------- bias_ok
* RC delay, chosen over a replica tail and comparator: "settled" means within 2% of the final current,
* i.e. a few mV on vbn, below any simple comparator's offset; an RC has no such threshold and cannot hang.
* x charges from ten through R_D (rppd 100 kOhm) into C_D (cmim about 0.3 pF); tenb discharges it at once.
* Sized at the slow corner (R, C and the threshold all slowest there) to stay under 50 ns, and
* at the fast corner to stay longer than the tails' settling there (bench: bias_ok_ns, tail_settle_ns).
XRD ten x VSS rppd w=0.5u l=195u
XCD x VSS cap_cmim w=14u l=14u
XND x tenb VSS VSS sg13_lv_nmos w=1u l=0.13u
* two inverters square the slow ramp, then bias_ok = x and ten (falls with ten)
XN5 xb x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP5 xb x VDD VDD sg13_lv_pmos w=1u l=0.13u
XN6 xd xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP6 xd xb VDD VDD sg13_lv_pmos w=1u l=0.13u
XN7 okn xd nb VSS sg13_lv_nmos w=1u l=0.13u
XN8 nb ten VSS VSS sg13_lv_nmos w=1u l=0.13u
XP7 okn xd VDD VDD sg13_lv_pmos w=1u l=0.13u
XP8 okn ten VDD VDD sg13_lv_pmos w=1u l=0.13u
XN9 bias_ok okn VSS VSS sg13_lv_nmos w=1u l=0.13u
XP9 bias_ok okn VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---------------------------------------------------------------- R_copy
* 30 loads of the ring's recipe in series, each with its own heads (a serpentine with bends would
* add bend squares that the loads do not have)
.subckt bias_rcopy a b VSS
XL1 a m1 VSS bias_load
XL2 m1 m2 VSS bias_load
XL3 m2 m3 VSS bias_load
XL4 m3 m4 VSS bias_load
XL5 m4 m5 VSS bias_load
XL6 m5 m6 VSS bias_load
XL7 m6 m7 VSS bias_load
XL8 m7 m8 VSS bias_load
XL9 m8 m9 VSS bias_load
XL10 m9 m10 VSS bias_load
XL11 m10 m11 VSS bias_load
XL12 m11 m12 VSS bias_load
XL13 m12 m13 VSS bias_load
XL14 m13 m14 VSS bias_load
XL15 m14 m15 VSS bias_load
XL16 m15 m16 VSS bias_load
XL17 m16 m17 VSS bias_load
XL18 m17 m18 VSS bias_load
XL19 m18 m19 VSS bias_load
XL20 m19 m20 VSS bias_load
XL21 m20 m21 VSS bias_load
XL22 m21 m22 VSS bias_load
XL23 m22 m23 VSS bias_load
XL24 m23 m24 VSS bias_load
XL25 m24 m25 VSS bias_load
XL26 m25 m26 VSS bias_load
XL27 m26 m27 VSS bias_load
XL28 m27 m28 VSS bias_load
XL29 m28 m29 VSS bias_load
XL30 m29 b VSS bias_load
.ends bias_rcopy

* one load: rsil and a series rhigh of 1.35x its value (zero TC), 760 Ohm at typ
.subckt bias_load a b VSS
XA a m VSS rsil w=1u l=48u
XB m b VSS rhigh w=4u l=1.1u
.ends bias_load

.ends bias
