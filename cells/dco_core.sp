* dco_core: SUSTEP's DCO core, a three-stage differential npn13G2 CML ring on IHP SG13G2.
*
* Ports (docs/blocks.md): b[4:0] band, f[7:0] fine (CMOS 0/VDD, frequency rises with either code),
* vbn tail bias, ten tail enable (high = on), p0..p5 ring nodes: p(k) lags p(k-1) by T/6 and
* p(k+3) is the complement of p(k). Stage k drives (p(k), p(k+3)) from (p(k-1), p(k+2)).
*
* Period T ~ 6 * 0.6 * R_load * C_node. Every bank hangs on the 2.1..2.5 V ring nodes only through
* cap_cmim; the plates behind the cmims are biased by 20 kohm rppd, the fine plates from vfb (2/3 VDD,
* ~0.8 V), the band plates from vb(k) (2/3 of the bit: 0.8 V while the switch is off, 0 V while on), so
* no sg13_lv device sees more than VDD plus a fraction of the 0.4 V ring swing between two terminals.
*
* Band bank: 5-bit binary, one cmim + nmos switch per bit on all six nodes. A set bit b(k) turns its
* switch OFF (gate driven by nb(k) = not b(k)), leaving only the cmim in series with the switch's
* drain junction: capacitance falls, frequency rises.
* Fine bank: 8-bit binary sg13_lv nmos capacitors on p0 and p3 only. Per side all MOS gates share one
* floating plate g behind one large cmim, biased at vfb; each bit's source/drain is its code line.
* f(k)=0: Vgs = +0.8 V, inverted, C = Cox; f(k)=1: Vgs = -0.4 V, depleted, C ~ 0.4 Cox: frequency rises.
* Gate-source 0.8 V, gate-bulk 0.8 V, junction VDD: all within 1.32 V. One shared plate keeps the
* bias resistor count at one a side, its loss small, and the binary weights exact (m = 2^k units).
* Dummies on p1/p4, p2/p5: the same cmim and plate with the fine bank's mid code (128) hard-wired:
* 128 units depleted (S/D at VDD), 127 inverted (S/D at VSS), so the three stage delays match at
* mid code and track the MOS corner.
*
* 145 kit devices and 42 cap_cmim (python3 benches/lib/devices.py cells/dco_core.sp; cap_cmim left out of the budget, review R46).
*
* Wire loads: nothing is drawn yet. Each node carries an estimated wire capacitance, doubled on the
* ring nodes (15 fF estimated, 30 fF placed); remove them once the extracted layout replaces this.
*
.subckt dco_core b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 VCC VDD VSS

* ---- ring: three CML stages, 2 mA each (4 unit tails) at the bias cell's typ unit current: 15.0 mW from 2.5 V ----
X0 p5 p2 p0 p3 vbn ten VCC VSS dco_core_stage
X1 p0 p3 p1 p4 vbn ten VCC VSS dco_core_stage
X2 p1 p4 p2 p5 vbn ten VCC VSS dco_core_stage

* ---- fine and dummy plate bias vfb = 2/3 VDD: 20k/40k rppd divider (20 uA), decoupled so the six
* ---- plates (each through its own 20k) do not couple the ring nodes to each other
XRV1 VDD vfb VSS rppd w=0.5u l=38.5u      ; 20 kohm
XRV2 vfb VSS VSS rppd w=0.5u l=77u        ; 40 kohm
XCV vfb VSS cap_cmim w=36u l=36u          ; ~2 pF: 25 ohm at 3 GHz against the plates' 20 kohm
* ---- run divider on vfb while the tails are on (ten high): 1k/2k, 0.4 mA (0.48 mW). A wake moves the ring's
* ---- common mode down about 0.1 V and the six plates' cmims pull about 0.6 pC out of vfb; on the 20k/40k
* ---- divider alone vfb dropped 0.1 V and came back with the plates over about 150 ns (13.3k x 11 pF), the ring
* ---- 0.7% fast for hundreds of ns after each wake (hand run of the ring woken in a transient). With this divider
* ---- (Thevenin 0.67k) the plates' charge comes back through their own 20k in about 35 ns. Switched at both ends,
* ---- so standby keeps only the 20 uA divider and vfb holds its level through a wake.
XMVI tenb ten VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; tenb = not ten
XMVJ tenb ten VDD VDD sg13_lv_pmos w=1u l=0.13u
XMVP va tenb VDD VDD sg13_lv_pmos w=10u l=0.13u       ; about 0.15 kohm on
XRV3 va vfb VSS rppd w=1u l=2.96u         ; 0.77 kohm: with the switch, vfb as the 20k/40k divider gives it
XRV4 vfb vc VSS rppd w=1u l=7.1u          ; 1.85 kohm: 2 kohm with the switch
XMVN vc ten VSS VSS sg13_lv_nmos w=4u l=0.13u         ; about 0.15 kohm on
CWv1 tenb VSS 1f                           ; wire estimates
CWv2 va VSS 1f
CWv3 vc VSS 1f

* ---- band code drivers (VDD domain), one a bit, shared by the six nodes: nb(k) = not b(k) drives the
* ---- switch gates; vb(k) = 2/3 b(k) biases the switch drains, so an off switch's plate sits at 0.8 V and
* ---- an on switch carries no DC current
XIB0 b0 nb0 vb0 VDD VSS dco_core_bdrv
XIB1 b1 nb1 vb1 VDD VSS dco_core_bdrv
XIB2 b2 nb2 vb2 VDD VSS dco_core_bdrv
XIB3 b3 nb3 vb3 VDD VSS dco_core_bdrv
XIB4 b4 nb4 vb4 VDD VSS dco_core_bdrv

* ---- band bank: every ring node, bits 0..4 as m = 1, 2, 4, 8, 16 unit cells ----
XB0 p0 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band
XB1 p1 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band
XB2 p2 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band
XB3 p3 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band
XB4 p4 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band
XB5 p5 nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS dco_core_band

* ---- fine bank on p0 and p3; mid-code dummies on the other two pairs ----
XF0 p0 f0 f1 f2 f3 f4 f5 f6 f7 vfb VSS dco_core_fine
XF3 p3 f0 f1 f2 f3 f4 f5 f6 f7 vfb VSS dco_core_fine
XD1 p1 VDD vfb VSS dco_core_dummy
XD4 p4 VDD vfb VSS dco_core_dummy
XD2 p2 VDD vfb VSS dco_core_dummy
XD5 p5 VDD vfb VSS dco_core_dummy

* ---- wire loads on the ring nodes: 15 fF estimated, doubled (nothing drawn) ----
CW0 p0 VSS 30f
CW1 p1 VSS 30f
CW2 p2 VSS 30f
CW3 p3 VSS 30f
CW4 p4 VSS 30f
CW5 p5 VSS 30f
.ends dco_core

* One CML stage: out = delayed in. 2 mA tail, 205 ohm loads: 0.4 V single-ended swing.
.subckt dco_core_stage inp inn outp outn vbn ten VCC VSS
* load 205 ohm (typ, 27 C) = rppd 252 ohm in parallel with rhigh 1088 ohm: rhigh carries 19% of the load's
* conductance, so the load drifts about -400 ppm/K, which cancels the ring's own drift at a fixed load
* (about -310 ppm/K at typ, 0.77 of a load drift reaching f; R16). In parallel, rhigh's share grows as it
* falls with temperature, so the load's slope steepens at hot, where the ring's own drift is steepest (in
* series with rsil, as before, the slope flattened at hot: -280 ppm/K at slow, 105 to 125 C). rppd, not
* rsil, beside it: rppd's own slope (+40 ppm/K at 27 C) is nearly flat, so rhigh's share alone sets the drift.
XRPa VCC outp VSS rppd w=4u l=3.62u        ; 252 ohm, 4 um wide: 0.4 mA/um at the full 1.6 mA it carries
XRHa VCC outp VSS rhigh w=4u l=3.02u       ; 1088 ohm (incl. heads)
XRPb VCC outn VSS rppd w=4u l=3.62u
XRHb VCC outn VSS rhigh w=4u l=3.02u
* switching pair Nx=2: 2 mA is at Nx=1's high-injection knee (ikf 2.25 mA), Nx=2 keeps the gain at slow
XQa outn inp t VSS npn13G2 Nx=2
XQb outp inn t VSS npn13G2 Nx=2
* tail: 4 unit tails of docs/blocks.md in one device each (Nx=4, R_E w=4u, switch 4x wide)
XQT t vbn e VSS npn13G2 Nx=4
XRE e s VSS rppd w=4u l=2u
XMS s ten VSS VSS sg13_lv_nmos w=16u l=0.13u
CWt t VSS 5f                               ; wire estimate, tail node
.ends dco_core_stage

* Band bit driver: inverter for the switch gates (static: codes change only at CKR edges), and the drain
* bias vb = 2/3 b from a 20k/40k rppd divider on the code line (20 uA while the bit is set), decoupled
* by 1 pF so the six nodes' plates (20k each) do not talk through it
.subckt dco_core_bdrv a y vb VDD VSS
XMN y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP y a VDD VDD sg13_lv_pmos w=1u l=0.13u
XR1 a vb VSS rppd w=0.5u l=38.5u           ; 20 kohm
XR2 vb VSS VSS rppd w=0.5u l=77u           ; 40 kohm
XC vb VSS cap_cmim w=26u l=26u             ; 1 pF
.ends dco_core_bdrv

* Band bank of one node: bit k = 2^k unit cells (m). Unit: cmim 4.6 x 4.6 um (~32 fF) to plate d,
* switch 3 um (Ron ~0.3 kohm: Q ~ 6 at 4.6 GHz), plate biased at vb = 0.8 V by 20 kohm when the switch
* is off (10x the plate's reactance at 3 GHz, so the off cell loses little; one resistor a bit, not
* scaled with m, so the bank's loss stays ~0.2 mS against the 5 mS load).
.subckt dco_core_band n nb0 nb1 nb2 nb3 nb4 vb0 vb1 vb2 vb3 vb4 VSS
XC0 n d0 cap_cmim w=4.6u l=4.6u m=1
XM0 d0 nb0 VSS VSS sg13_lv_nmos w=3u l=0.13u m=1
XR0 d0 vb0 VSS rppd w=0.5u l=38.5u
XC1 n d1 cap_cmim w=4.6u l=4.6u m=2
XM1 d1 nb1 VSS VSS sg13_lv_nmos w=3u l=0.13u m=2
XR1 d1 vb1 VSS rppd w=0.5u l=38.5u
XC2 n d2 cap_cmim w=4.6u l=4.6u m=4
XM2 d2 nb2 VSS VSS sg13_lv_nmos w=3u l=0.13u m=4
XR2 d2 vb2 VSS rppd w=0.5u l=38.5u
XC3 n d3 cap_cmim w=4.6u l=4.6u m=8
XM3 d3 nb3 VSS VSS sg13_lv_nmos w=3u l=0.13u m=8
XR3 d3 vb3 VSS rppd w=0.5u l=38.5u
XC4 n d4 cap_cmim w=4.6u l=4.6u m=16
XM4 d4 nb4 VSS VSS sg13_lv_nmos w=3u l=0.13u m=16
XR4 d4 vb4 VSS rppd w=0.5u l=38.5u
CW0 d0 VSS 1f                              ; wire estimates, plates
CW1 d1 VSS 1f
CW2 d2 VSS 1f
CW3 d3 VSS 1f
CW4 d4 VSS 1f
.ends dco_core_band

* Fine bank of one node: one floating plate g behind a 1.2 pF cmim (about 3.5x the MOS capacitance, so
* the series connection keeps the code-to-C curve nearly linear and g nearly still when a bit flips),
* biased at vfb by 20 kohm (tau ~ 30 ns, loss ~ 30 uS). Unit MOS capacitor 0.15 x 0.15 um (rfmode=1);
* bit k = 2^k units, so the binary weights, and so the carries, are exact.
.subckt dco_core_fine n f0 f1 f2 f3 f4 f5 f6 f7 vfb VSS
XC n g cap_cmim w=28.3u l=28.3u
XR g vfb VSS rppd w=0.5u l=38.5u
XM0 f0 g f0 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=1
XM1 f1 g f1 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=2
XM2 f2 g f2 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=4
XM3 f3 g f3 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=8
XM4 f4 g f4 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=16
XM5 f5 g f5 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=32
XM6 f6 g f6 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=64
XM7 f7 g f7 VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=128
CWg g VSS 10f                              ; wire estimate, plate bus across the eight bits
.ends dco_core_fine

* Mid-code dummy: the fine bank at code 128 (bit 7 set: 128 units depleted, 127 inverted)
.subckt dco_core_dummy n VDD vfb VSS
XC n g cap_cmim w=28.3u l=28.3u
XR g vfb VSS rppd w=0.5u l=38.5u
XMH VDD g VDD VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=128
XML VSS g VSS VSS sg13_lv_nmos w=0.15u l=0.15u rfmode=1 m=127
CWg g VSS 10f                              ; wire estimate
.ends dco_core_dummy
