* dco_buf: phase buffers between the DCO ring and its loads (SUSTEP, IHP SG13G2).
*
* p0..p5   CML ring nodes (high near VCC; about 0.21 V pp single-ended at 3.2 GHz, up to 0.4 V at low f).
* ph0..ph5 SH copies for the TDC's sg13_lv sense amplifiers: ph(k) follows p(k) with gain, common mode
*          0.6-0.9 V (vref = 0.625 VDD).
* ckc_p/n  CML copy of p0 for the counter's first stage (to 7 GHz at fast).
* ckd_p/n  CML copy of p0 for out_drv.
*
* Phase path (review R17): the ring swings only about 0.21 V pp at 3.2 GHz, so no passive path can
* give the TDC its 0.25 V: each ring pair (p(k), p(k+3)), k = 0, 1, 2, drives one CML preamplifier
* whose two collectors o(k), o(k+3) are AC coupled into ph(k), ph(k+3). The pair is switched fully
* by the ring's 0.42 V pp differential swing, so o's swing is set by its tail and load, 0.375 mA x
* 1.3 kOhm = 0.49 V, filtered by its output pole (1.3 kOhm x about 55 fF, 70 ps, against a 78 ps
* quarter period at 3.2 GHz), not by the ring: ph swings 0.32 / 0.28 / 0.39 V pp at typ / slow / fast
* with the SAs deciding (tdc bench, commit d8f9b31). A 0.26 mA tail with 1.87 kOhm gave 0.26 V at slow
* with a 2u SA pair, whose offset in time proved too large (docs/blocks/tdc.md).
*  - Only the difference ph(k) - ph(k+3) matters to the TDC (flop k compares them), and each pair
*    makes that difference from the ring's own difference p(k) - p(k+3): the pair's mismatch adds a
*    delay, and no common-mode path shifts the crossing.
*  - The pair's base is the ring's only load from this path: about 12 fF a node at 3.2 GHz (Miller
*    included; 9.7 fF at a 0.25 mA tail, 13.7 at 0.5 mA, hand AC run), the same on all six nodes.
*  - ph's DC level comes from VDD alone: ph(k) is held at vref through 9 kOhm. In standby (ten = 0,
*    every tail gated) o rises to VCC, by 0.24 V on average, and ph follows by that AC step, then
*    settles to vref (estimate, not simulated on this cell: ph about 1.0 V at most).
*  - ph(k) and ph(k+3) sit on one vref with no DC current in their resistors: no offset between them.
* ckc and ckd: two emitter followers at 0.25 mA on p0 and p3 only (e0, e3) drive the two CML pairs as
* before; p1, p2, p4, p5 carry a 2 fF dummy for the follower base (measured 2.0 fF at 3.2 GHz, against
* 9.7 fF for a 0.25 mA pair base: a hand AC run at typ).
* Tails: the unit of docs/blocks.md is npn13G2 Nx=1 on vbn over rppd w=1u l=2u (0.5 mA). A half unit
* (0.25 mA: twice R_E, Vbe 18 mV lower) is the same npn over rppd l=4.2u, a three-quarter unit
* (0.375 mA) over l=2.75u; the three preamp tails share one R_E (w=3u) and the two follower tails another
* (w=2u), so the units stay exact in sum and each tail's share follows its npn's match. The tails share
* one sg13_lv switch on ten, 4u a unit (6.25 units: 25u).
* Power: 0.5 (followers) + 1.125 (preamps) + 1 (ckc) + 0.5 (ckd) = 3.1 mA from VCC; the tdc bench
*   measures 7.95 / 6.33 / 10.52 mW at typ / slow / fast (the plan's 6 mW is missed: ckc and ckd alone
*   take 3.75 mW). Standby: the vref divider, 5 uA from VDD (240 kOhm): 6.7 uW at typ.
* 42 kit devices and 7 cap_cmim (python3 benches/lib/devices.py cells/dco_buf.sp; cap_cmim left out of the budget, review R46).
* Wire loads (estimates until drawn): 8 fF on each o(k) (5 fF wire and about 3 fF of the MIM's
* Metal5 plate to substrate, which the kit's cap_cmim model leaves out), 5 fF on e0/e3, 15 fF on each
* ph(k), 20 fF on ckc, 30 fF on ckd.

.subckt dco_buf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD VSS
+ cdum=2f

* ---- tail switch, shared by all tails: 4u of width per 0.5 mA unit, 6.25 units
XMS es ten VSS VSS sg13_lv_nmos w=25u l=0.13u

* ---- three preamplifiers, one per ring pair: pair k's collector on the p(k) side is o(k+3) (it falls
* ---- when p(k) rises), the one on the p(k+3) side is o(k). Nx=1 at 0.19 mA a side.
XQA0 o3 p0 t0 VSS npn13G2 Nx=1
XQB0 o0 p3 t0 VSS npn13G2 Nx=1
XQA1 o4 p1 t1 VSS npn13G2 Nx=1
XQB1 o1 p4 t1 VSS npn13G2 Nx=1
XQA2 o5 p2 t2 VSS npn13G2 Nx=1
XQB2 o2 p5 t2 VSS npn13G2 Nx=1
* three-quarter-unit tails, one R_E for the three (3 x rppd w=1u l=2.75u in parallel)
XQT0 t0 vbn ept VSS npn13G2 Nx=1
XQT1 t1 vbn ept VSS npn13G2 Nx=1
XQT2 t2 vbn ept VSS npn13G2 Nx=1
XRPT ept es VSS rppd w=3u l=2.75u
* loads 1.3 kOhm rppd (+170 ppm/K; the tail's R_E is rppd too, so I R holds over corners): 0.49 V
* when fully settled (low DCO frequencies), so a collector low at VCC - 0.49 V against a base high
* near VCC forward-biases the collector junction by up to 0.45 V there; at 3.2 GHz the ring's base
* high is about VCC - 0.1 V and o reaches about VCC - 0.45 V: 0.35 V
XRL0 VCC o0 VSS rppd w=1u l=4.8u
XRL1 VCC o1 VSS rppd w=1u l=4.8u
XRL2 VCC o2 VSS rppd w=1u l=4.8u
XRL3 VCC o3 VSS rppd w=1u l=4.8u
XRL4 VCC o4 VSS rppd w=1u l=4.8u
XRL5 VCC o5 VSS rppd w=1u l=4.8u
CWO0 o0 VSS 8f
CWO1 o1 VSS 8f
CWO2 o2 VSS 8f
CWO3 o3 VSS 8f
CWO4 o4 VSS 8f
CWO5 o5 VSS 8f

* ---- SH outputs: 0.49 pF coupling (18x18 um MIM) against ph's load (15 fF wire, the SA gate's 7 fF
* ---- in reset to 22 fF deciding): ph keeps 0.93 to 0.96 of o's swing
XCC0 o0 ph0 cap_cmim w=18u l=18u
XCC1 o1 ph1 cap_cmim w=18u l=18u
XCC2 o2 ph2 cap_cmim w=18u l=18u
XCC3 o3 ph3 cap_cmim w=18u l=18u
XCC4 o4 ph4 cap_cmim w=18u l=18u
XCC5 o5 ph5 cap_cmim w=18u l=18u
* 9 kOhm rhigh to vref: high-pass corner 36 MHz (the DCO's lowest frequency is about 0.9 GHz at slow);
* thermal noise kT/C-limited to 90 uV rms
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
* vref = 0.625 VDD from a 90k / 150k rhigh divider (240 kOhm, 5 uA: review R15's >= 200 kOhm), both
* rhigh so the ratio holds over corners. Its 56 kOhm Thevenin resistance is slow, so vref carries
* 3 pF (45x45 um MIM): the six phases' currents cancel in run (ph(k+3) = -ph(k)); the common-mode
* charge of a wake (o falls about 0.24 V on average) moves vref by 6 x 0.49 x 0.24 / (3 + 2.9) = 0.12 V
* at most, which settles with 56k x 5.9 pF = 0.33 us: the SAs' common mode is then 0.63 V at typ,
* 0.59 V at slow for a while (estimates; no wake was simulated on this cell).
* A VCC ramp pushes the six coupling currents into vref: 6 x 0.49 pF x 2.5 V over 1 us is 7.4 uA, so
* vref and ph rise about 0.4 V (ph about 1.15 V, under the 1.32 V limit of the SA gates); a 100 ns
* ramp would lift ph past it. Condition of use: VDD first, then VCC ramped over 1 us or longer.
XRV1 VDD vref VSS rhigh w=0.5u l=27.7u
XRV2 vref VSS VSS rhigh w=0.5u l=46.2u
XCV vref VSS cap_cmim w=45u l=45u

* ---- followers for the CML taps, on p0 and p3 only; dummies for their bases on the other four nodes
XQF0 VCC p0 e0 VSS npn13G2 Nx=1
XQF3 VCC p3 e3 VSS npn13G2 Nx=1
XQFT0 e0 vbn eft VSS npn13G2 Nx=1
XQFT3 e3 vbn eft VSS npn13G2 Nx=1
XRFT eft es VSS rppd w=2u l=4.2u
CW0 e0 VSS 5f
CW3 e3 VSS 5f
CD1 p1 VSS {cdum}
CD2 p2 VSS {cdum}
CD4 p4 VSS {cdum}
CD5 p5 VSS {cdum}

* ---- ckc: CML copy of p0 for the counter. Pair on e0/e3, 2 units (1 mA), 400 Ohm loads: 0.4 V swing,
* ---- tau about 400 x 70 fF = 28 ps, so a 7 GHz clock (71 ps half period) keeps most of its swing.
* Loads: one rppd each (+170 ppm/K).
XQC1 ckc_n e0 ecc VSS npn13G2 Nx=1
XQC2 ckc_p e3 ecc VSS npn13G2 Nx=1
XQCT ecc vbn ect VSS npn13G2 Nx=2
XRCT ect es VSS rppd w=2u l=2u
XRC1 VCC ckc_p VSS rppd w=4u l=5.95u
XRC2 VCC ckc_n VSS rppd w=4u l=5.95u
CWC1 ckc_p VSS 20f
CWC2 ckc_n VSS 20f

* ---- ckd: CML copy of p0 for out_drv (input followers there). Pair on e0/e3, 1 unit, 800 Ohm loads:
* ---- 0.4 V swing, tau about 800 x 50 fF = 40 ps, ample at 3.2 GHz (156 ps half period).
XQD1 ckd_n e0 edc VSS npn13G2 Nx=1
XQD2 ckd_p e3 edc VSS npn13G2 Nx=1
XQDT edc vbn edt VSS npn13G2 Nx=1
XRDT edt es VSS rppd w=1u l=2u
XRD1 VCC ckd_p VSS rppd w=2u l=5.95u
XRD2 VCC ckd_n VSS rppd w=2u l=5.95u
CWD1 ckd_p VSS 30f
CWD2 ckd_n VSS 30f
.ends dco_buf
