* bias: bandgap, V-to-I on a copy of the ring loads, unit-tail reference with a vbn buffer that
* sources and sinks, the tail enable ten and the bias_ok flag.  SUSTEP, IHP SG13G2.  Ports: docs/blocks.md.
* 31 kit devices and 4 cap_cmim (python3 benches/lib/devices.py cells/bias.sp; cap_cmim left out of the budget, review R46).
*
*   ten     = not(standby and toff)       CMOS NAND2, drives every tail switch (about 100 gates, 1 pF)
*   vbn     = base bias of every unit tail (docs/blocks.md, Tails): a unit carries 0.5 mA at typ, as
*             1/R_load (rsil + rhigh copy of the ring load), so every CML swing I*R holds; kept up in standby
*   bias_ok = high once the tails have settled after ten rises (an RC on ten); low at once when ten
*             falls; held low while the bandgap is not up or VCC is low (R20)
*
* Power-up sequence: VDD first, with STANDBY high; then VCC ramped from 0 (20 ns or slower). A start-up
* switch on the bandgap's mirror, held on from VDD while the bandgap is off, and a 0.6 uA leak into c1
* remove the all-off state: VBG is within 1% 12 to 18 ns after a 20 ns ramp ends (bench, startup_fast_ns:
* typ 15.2, slow 17.5, fast 12.1), and within 2% before a 1 us ramp ends.
* Currents at typ: bandgap 2 x 5 uA, V-to-I 20 uA, reference 40 uA + 2.5 uA PTAT, vbn buffer 8 uA in
* standby, 0.25 mA pull-down added while ten is high (the sink for avalanche base current); the start-up
* switch draws only while the bandgap is off.
* Standby about 80 uA from VCC (0.2 mW), run about 0.15 mA net from VCC (bench: benches/bias.py).
*
* How the unit current is set: the reference leg is a unit tail scaled down by k = 12.5 (npn13G2
* Nx=1 at I_u/k, emitter resistor and switch scaled by k) fed with I_ref = 2 VBG/R_copy. Its lower current
* density lowers its Vbe by Vt ln k; a PTAT copy of the bandgap current (dVbe/R1, the same rppd) into the
* reference's emitter resistor adds that back, so a unit tail at vbn carries k I_ref over temperature
* (its size trimmed in simulation: the swing I_u R_load is within 0.6% from -40 to 125 C at typ).
*
.subckt bias standby toff vbn ten bias_ok VCC VDD VSS

* ---------------------------------------------------------------- bandgap (Brokaw, 5 uA a side)
* Q2 is 8x Q1: dVbe = Vt ln 8 = 54 mV across R1 (10.7 kOhm) sets 5 uA PTAT in each side, small for
* standby.  VBG = Vbe1 + 2 (R2/R1) dVbe: R2 trimmed for a flat VBG with the leak below in it (1.034 V,
* +-1 mV from -40 to 125 C); the DC trims (R2, R_copy) are those of the cell before the start-up switch.
XQ1 c1 vbg e1 VSS npn13G2 Nx=1
XQ2 c2 vbg e2 VSS npn13G2 Nx=8
XR1 e2 e1 VSS rppd w=1u l=41u
XR2 e1 VSS VSS rppd w=1u l=110u
* hv PMOS mirror (up to 2.5 V across it in standby and power-up); l=2u for output resistance.
* Diode on Q2's side, output on Q1's collector: if vbg rises, I1 outgrows I2, c1 falls, vbg falls.
XMP2 c2 c2 VCC VCC sg13_hv_pmos w=2u l=2u
XMP1 c1 c2 VCC VCC sg13_hv_pmos w=2u l=2u
* c1 drives vbg through the follower Q3.  The loop's Gm is small, 14.5 uS (R2 degenerates both sides: 0.3 uA
* into c1 moves vbg 21 mV, hand run at typ), so c1's capacitance sets its settling.  c1 has no capacitor of
* its own: about 60 fF of the devices on it (MP1, Q1, Q3, the leak) and a wire load.  With 55 fF more the
* start took 18 to 21 ns, with 0.25 pF about 300 ns (bench, startup_fast_ns); without it VBG settles for
* good 12 to 18 ns after the ramp, its overshoot 9 to 13% (startup_fast_peak_pct), no ringing.
CW6 c1 VSS 2f
* leak: 0.6 uA into c1.  Not for the start (the switch below does that in the transient) but for the
* operating point: without a DC current into c1 the bandgap's only way out of its all-off state is the
* switch, whose gate nd hangs on 240 kOhm, and Newton's gmin stepping landed far less often.  Operating
* points of tune.py's QOFF and loaded decks at +-1 C x +-1% VCC (9 points a corner, the sign-off netlist,
* hand runs): switch alone 3 and 2 of 9 converged at fast (the nominal point failed in both); with this
* leak QOFF 9 / 7 / 9 and loaded 9 / 9 / 8 (typ / slow / fast), every nominal point; the cell before the
* switch 8 and 5 at fast.  Its VBG shift is in the R2 trim; +-5% of VCC moves VBG by about +-3 mV.
XRST VCC c1 VSS rhigh w=0.5u l=400u
* start-up switch: its gate is nd (bias_ok below), which sits at VDD whenever the bandgap is off (xb is held
* at VDD by XPD in standby and by XPV while vbn is down) and falls near 0 once rc2 turns XMNS on.  While on,
* it pulls the mirror's gate c2 down, so MP1 charges c1 with the switch's current (peak 15 uA at typ, 8 at
* slow, 24 at fast; it halves at 84 to 90% of VBG; sized with 55 fF on c1 and no leak).  It always
* overshoots (VBG up to 13% high, where XMNS trips late), and the overshoot decays with the loop; weaker
* (w=0.4u) VBG crept in from below at hot.  Off (nd at 10 to 50 mV), it leaks under 3 pA into c2 (hand DC
* runs).  hv: c2 sits up to 1.5 V above nd.
XMST c2 nd VSS VSS sg13_hv_nmos w=0.5u l=0.7u

* ---------------------------------------------------------------- V-to-I on a copy of the loads
* Q3 follows c1 onto vbg and carries I_vi = VBG / R_copy = 20 uA (typ).
* R_copy: the ring load's former recipe (dco_core: rsil w=2u l=21u + rhigh w=11.4u l=0.96u, 207 Ohm,
* rhigh/rsil 1.66) scaled by 256 in two straight strips with the same rhigh/rsil ratio, so I_vi goes as
* 1/R_load over temperature and corners (the heads, a smaller share here, leave about 1.5%).
XQ3 cvi c1 vbg VSS npn13G2 Nx=1
XRCS vbg rc2 VSS rsil w=0.5u l=1434u
XRCH rc2 VSS VSS rhigh w=1u l=23u
* wide hv PMOS diode (|Vgs| near Vth, 0.8 V) keeps Q3's collector above its base (c1 1.78 V)
XMD cvi cvi VCC VCC sg13_hv_pmos w=40u l=1u
* mirror 1:2 into the reference leg: I_ref = 40 uA
XM4 nref cvi VCC VCC sg13_hv_pmos w=80u l=1u

* ---------------------------------------------------------------- reference leg
* Q_R: the scaled unit tail, base at vbn, collector nref (high impedance, fed by I_ref)
XQR nref vbn er VSS npn13G2 Nx=1
* R_E of the unit (rppd w=1u l=2u, 587 Ohm) times k: 9.2 kOhm, one segment (its heads differ from
* 12.5 unit heads by 1% over the res corners)
XRER er sr VSS rppd w=1u l=34u
* always-on switch, 1/10 of the unit's 4u for 1/12 of its current (I_ref + PTAT, 42.5 uA): about the
* unit's drop, the rest in the R_ER trim; it tracks the unit switch over MOS corners and VDD
XMSR sr VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* PTAT correction: 0.6 x the bandgap's dVbe/R1 current into R_ER (adds Vt ln k; trimmed for a flat swing)
XM5 er c2 VCC VCC sg13_hv_pmos w=1.25u l=2u
* nref: dominant pole of the vbn loop (hand estimate: G_R = 1/R_ER about 0.1 mS into 0.1 pF and the
* parasitics, about 80 MHz); 0.5 pF here (with 20 uA in the leg) made the unit settle in 31 ns, not 10
XCCR nref VSS cap_cmim w=8u l=8u

* ---------------------------------------------------------------- vbn buffer: sources and sinks
* emitter follower from nref onto vbn: sources the tails' base current (up to 0.2 mA at slow)
XQB VCC nref vbn VSS npn13G2 Nx=1
* vbn decoupling: holds vbn while the 90-odd tails' emitters switch; its pole stays above the loop's
XCVB vbn VSS cap_cmim w=36u l=36u
* standby pull-down, 8 uA: keeps the follower biased (and the loop stable) while the tails are off
XRPS vbn VSS VSS rhigh w=0.5u l=50u
* run pull-down, 0.25 mA while ten is high: the sink for tails whose collectors sit near VCC and
* return avalanche base current (-2.8 uA each at typ, -3.5 uA at fast) into vbn; the follower supplies
* the rest, so vbn holds whichever way the load's current flows.  hv switch: its drain sits at vbn.
XRPR vbn pd VSS rppd w=1u l=18.3u
XMPR pd ten VSS VSS sg13_hv_nmos w=10u l=0.45u

* ---------------------------------------------------------------- ten = not(standby and toff)
* one NAND2 drives the tail switches' gates directly: about 2 ns 10-90% into the bench's 91 units + 0.3 pF.
* toff on top: at a wake STANDBY falls first (toff still high), so na is left near ten - Vth, not at 0,
* when the logic then clears toff.  C_NA holds na if the bottom device turns off while the top one is off
* (a STANDBY pulse shorter than the logic's synchroniser): an edge couples na below VSS through the
* gate (-0.12 V with 10 fF at fast), which would put ten - na above 1.32 V.
XN1 ten toff na VSS sg13_lv_nmos w=8u l=0.13u
XN2 na standby VSS VSS sg13_lv_nmos w=8u l=0.13u
XCNA na VSS cap_cmim w=5u l=5u
XP1 ten standby VDD VDD sg13_lv_pmos w=6u l=0.13u
XP2 ten toff VDD VDD sg13_lv_pmos w=6u l=0.13u

* ---------------------------------------------------------------- bias_ok
* xb is held at VDD by XPD while ten is low; when ten rises it falls through R_D (rhigh 240 kOhm) into
* C_D (0.15 pF) and the inverter turns bias_ok on about 30 ns later (slow: longer, like the tails'
* settling).  "Settled" means within 2% of the final current, a few mV on vbn, below any simple
* comparator's offset: an RC has no threshold to miss and cannot hang.  ten falling resets xb at once.
* Bandgap and VCC (R20): the discharge runs through XMNS, whose gate is R_copy's tap rc2 = 0.62 VBG
* (0.65 V): it conducts only once VBG is above about 0.7 V, i.e. the bandgap has started and VCC is above
* about 1.5 V (the bandgap now follows VCC up: 2.1 V while it crept up on its former leak).  nd, XMNS's
* drain, also holds the bandgap's start-up switch XMST on until then.  XPV holds xb at VDD while vbn is
* below about 0.5 V (xb starts at 0 at a power-up with STANDBY low).  Neither gate is on vbg itself: a MOS
* gate on the bandgap's base node made the operating point of a deck with the retimer fail at typ (gmin
* and source stepping), as in review R13.
* In standby XPD and the discharge path share 5 uA from VDD (6 uW).
XPD xb ten VDD VDD sg13_lv_pmos w=4u l=0.13u
XPV xb vbn VDD VDD sg13_hv_pmos w=1u l=0.45u
XRD xb nd VSS rhigh w=0.5u l=80u
XMNS nd rc2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XCD xb VSS cap_cmim w=10u l=10u
XNI bias_ok xb VSS VSS sg13_lv_nmos w=1u l=0.13u
XPI bias_ok xb VDD VDD sg13_lv_pmos w=2u l=0.13u

* ---------------------------------------------------------------- wire loads (estimates until drawn)
* every node without a capacitor of its own, so that trap never meets a node without capacitance;
* bias_ok: its wire to the logic and the retimer
CW1 e1 VSS 2f
CW2 e2 VSS 2f
CW3 c2 VSS 2f
CW4 vbg VSS 2f
CW5 cvi VSS 2f
CW7 rc2 VSS 2f
CW8 er VSS 2f
CW9 sr VSS 2f
CW10 pd VSS 2f
CW12 nd VSS 2f
CW13 bias_ok VSS 5f
CW14 ten VSS 5f

.ends bias
