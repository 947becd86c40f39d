* dco_buf: phase buffers between the DCO ring and its loads (SUSTEP, IHP SG13G2).
*
* p0..p5   CML ring nodes (high near VCC, 0.3-0.5 V swing); each carries one npn13G2 Nx=1 follower base.
* ph0..ph5 SH copies for the TDC's sg13_lv sense amplifiers: ph(k) follows p(k), common mode 0.6-0.9 V.
* ckc_p/n  CML copy of p0 for the counter's first stage (to 7 GHz at fast).
* ckd_p/n  CML copy of p0 for out_drv.
*
* The SH level is made by AC coupling: each follower output e(k) drives a MIM capacitor into ph(k),
* and ph(k) is held at vref (0.625 VDD, made here from VDD) through a large resistor. So
*  - ph's DC level comes from VDD alone: it can never rise above VDD, in run, standby (ten = 0, every
*    tail gated, ring nodes at VCC) or wake; the only current kept alive in standby is the vref divider
*    on VDD (94 uA, 0.11 mW). This is review finding R2's fix without a 2.5 V kept-alive bias.
*  - ph(k) and ph(k+3) sit on one vref with no DC current in their resistors, so follower Vbe and tail
*    mismatch give no offset between them: only delay mismatch moves a crossing.
*  - high-pass corner 1/(2 pi R C) = 1/(2 pi 9k 0.49p) = 36 MHz, far below the lowest DCO frequency
*    (about 0.9 GHz at slow). Common-mode steps of e (standby entry, wake, VCC ramp) do reach ph and
*    settle through vref (tau about 12 ns); a VCC ramp must take 100 ns or more with VDD up (see vref).
* Every tail is the unit of docs/blocks.md (npn13G2 on vbn, rppd w=1u l=2u); the nine units share one
* sg13_lv switch on ten, 4u wide per unit. 46 kit devices (python3 benches/lib/devices.py cells/dco_buf.sp;
* docs/blocks.md, "Simulation budget").
* The six follower paths are identical; e0/e3 also carry the ckc and ckd pair bases, so e1, e2, e4, e5
* carry dummy capacitors (cdum = 12 fF: the drv bench's ph skew at typ was 0.79 ps with none, 0.05 ps with
* 12 fF, 0.92 ps with 24 fF; 0.03 ps in the final cell).
* Wire loads (estimates until drawn): 5 fF on each e(k), 15 fF on each ph(k), 20 fF on ckc, 30 fF on ckd.
* Power at typ: 9 unit tails (4.5 mA) from VCC, 94 uA from VDD: 11.6 mW; standby 0.11 mW (vref only).

.subckt dco_buf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD VSS
+ cdum=12f

* ---- tail switch, shared by all nine units (docs/blocks.md: 4u of width per unit, so the same drop)
XMS es ten VSS VSS sg13_lv_nmos w=36u l=0.13u

* ---- six emitter followers, one unit tail each: 0.5 mA into about 50 fF (wire, coupling capacitor in
* ---- series with ph's load, pair bases or dummy) pulls down at 10 V/ns, above the ring's steepest edge
* ---- (pi f Vpp = 8.8 V/ns for 0.4 V at 7 GHz)
XQF0 VCC p0 e0 VSS npn13G2 Nx=1
XQT0 e0 vbn et0 VSS npn13G2 Nx=1
XRT0 et0 es VSS rppd w=1u l=2u
XQF1 VCC p1 e1 VSS npn13G2 Nx=1
XQT1 e1 vbn et1 VSS npn13G2 Nx=1
XRT1 et1 es VSS rppd w=1u l=2u
XQF2 VCC p2 e2 VSS npn13G2 Nx=1
XQT2 e2 vbn et2 VSS npn13G2 Nx=1
XRT2 et2 es VSS rppd w=1u l=2u
XQF3 VCC p3 e3 VSS npn13G2 Nx=1
XQT3 e3 vbn et3 VSS npn13G2 Nx=1
XRT3 et3 es VSS rppd w=1u l=2u
XQF4 VCC p4 e4 VSS npn13G2 Nx=1
XQT4 e4 vbn et4 VSS npn13G2 Nx=1
XRT4 et4 es VSS rppd w=1u l=2u
XQF5 VCC p5 e5 VSS npn13G2 Nx=1
XQT5 e5 vbn et5 VSS npn13G2 Nx=1
XRT5 et5 es VSS rppd w=1u l=2u
* wire loads, follower to coupling capacitor
CW0 e0 VSS 5f
CW1 e1 VSS 5f
CW2 e2 VSS 5f
CW3 e3 VSS 5f
CW4 e4 VSS 5f
CW5 e5 VSS 5f
* dummies for the ckc and ckd pair bases on e0/e3 (see header)
CD1 e1 VSS {cdum}
CD2 e2 VSS {cdum}
CD4 e4 VSS {cdum}
CD5 e5 VSS {cdum}

* ---- SH outputs: 0.49 pF coupling (18x18 um MIM), 30x the ph load, so ph keeps 0.95 of e's swing
XCC0 e0 ph0 cap_cmim w=18u l=18u
XCC1 e1 ph1 cap_cmim w=18u l=18u
XCC2 e2 ph2 cap_cmim w=18u l=18u
XCC3 e3 ph3 cap_cmim w=18u l=18u
XCC4 e4 ph4 cap_cmim w=18u l=18u
XCC5 e5 ph5 cap_cmim w=18u l=18u
* 9 kOhm rhigh to vref: tau 4.4 ns, thermal noise kT/C-limited to 90 uV rms (< 0.03 ps at the crossing)
XRB0 ph0 vref VSS rhigh w=1u l=6u
XRB1 ph1 vref VSS rhigh w=1u l=6u
XRB2 ph2 vref VSS rhigh w=1u l=6u
XRB3 ph3 vref VSS rhigh w=1u l=6u
XRB4 ph4 vref VSS rhigh w=1u l=6u
XRB5 ph5 vref VSS rhigh w=1u l=6u
CWP0 ph0 VSS 15f
CWP1 ph1 VSS 15f
CWP2 ph2 VSS 15f
CWP3 ph3 VSS 15f
CWP4 ph4 VSS 15f
CWP5 ph5 VSS 15f
* vref = 0.625 VDD: 0.71 / 0.75 / 0.79 V at slow / typ / fast; both rhigh, so the ratio holds over corners.
* 12.8 kOhm from VDD, always on (the standby kept-alive bias): 94 uA, 0.11 mW. Its 3 kOhm Thevenin
* resistance takes the six coupling capacitors' common-mode current when the followers' outputs move
* together (power-up, standby entry): a VCC ramp of 100 ns lifts ph by about 0.3 V (a 48 kOhm divider,
* the first cut, let ph reach 1.37 V).
XRV1 VDD vref VSS rhigh w=1u l=3.14u
XRV2 vref VSS VSS rhigh w=1u l=5.3u
* 1 pF decoupling (26x26 um MIM). The six phases' currents into vref cancel (ph(k+3) = -ph(k)), so vref
* needs little; a small capacitor keeps the common-mode recovery after a wake short (tau about
* 3k x (1 + 6 x 0.49) pF = 12 ns, settled well within bias_ok's 50 ns).
XCV vref VSS cap_cmim w=26u l=26u

* ---- ckc: CML copy of p0 for the counter. Pair on e0/e3, 2 units (1 mA), 400 Ohm loads: 0.4 V swing,
* ---- tau about 400 x 70 fF = 28 ps, so a 7 GHz clock (71 ps half period) keeps most of its swing.
* Loads: one rppd each (+170 ppm/K; one device where the ring's rsil + rhigh pair would cost two).
XQC1 ckc_n e0 ecc VSS npn13G2 Nx=1
XQC2 ckc_p e3 ecc VSS npn13G2 Nx=1
XQCT ecc vbn ect VSS npn13G2 Nx=2
XRCT ect es VSS rppd w=2u l=2u
XRC1 VCC ckc_p VSS rppd w=4u l=5.95u
XRC2 VCC ckc_n VSS rppd w=4u l=5.95u
CWC1 ckc_p VSS 20f
CWC2 ckc_n VSS 20f

* ---- ckd: CML copy of p0 for out_drv (input followers there). Pair on e0/e3, 1 unit, 800 Ohm loads:
* ---- 0.4 V swing, tau about 800 x 50 fF = 40 ps, ample at 3.2 GHz (156 ps half period). Two units
* ---- (twice the edge slope) were tried: out_drv's duty spread under mismatch moved only from 0.71% to
* ---- 0.67% (1 sigma, 30 seeds), as most of it comes from the followers' offset on e0/e3, so one unit.
XQD1 ckd_n e0 edc VSS npn13G2 Nx=1
XQD2 ckd_p e3 edc VSS npn13G2 Nx=1
XQDT edc vbn edt VSS npn13G2 Nx=1
XRDT edt es VSS rppd w=1u l=2u
XRD1 VCC ckd_p VSS rppd w=2u l=5.95u
XRD2 VCC ckd_n VSS rppd w=2u l=5.95u
CWD1 ckd_p VSS 30f
CWD2 ckd_n VSS 30f
.ends dco_buf
