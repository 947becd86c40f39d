* retimer: FREF retimed on q0's rising edge, the logic's clock CKR.  SUSTEP, IHP SG13G2.
* Ports: docs/blocks.md.  Kit devices: 60 (python3 benches/lib/devices.py cells/retimer.sp).
* Datasheet: docs/blocks/retimer.md; bench: benches/retimer.py (signoff bench `retimer`).
*
*   fref_buf, en -> two switched tails make D = fref AND en (CMOS to CML)
*   -> CML master-slave flop clocked by q0c's rising edge, a tail for each latch (ckr_cml = slave output)
*   -> npn followers -> hv NMOS pair -> lv PMOS mirror against a sink -> inverter -> ckr
*   ckrd = ckr through two RC sections (1.13 ns at typ, 0.84 to 1.39 over corners).
*
* Enable (review case 3): en = bias_ok through a CMOS latch transparent while fref_buf is low, so it opens
* and closes only between FREF pulses.  en low: D = 0 (the flop clears on q0c's next edges) and the
* converter's output is held so that ckr is low whatever the flop holds (wake, standby).
* Standby entry: ten falls (toff from the CKR-clocked logic, so CKR and FREF are high); the CML and
* follower tails and the converter's tail stop at once, and the converter's sink keeps CKR high until
* en closes after FREF falls (the cut pulse: 4.9 to 5.5 ns in the bench).
* (If ten fell while CKR is low and FREF high, CKR would rise at once and end when FREF falls: a CKR
* pulse as long as the cut one.)  q0c must run when bias_ok rises (the ring starts a few ns after ten).
* ckv8 is not used.
*
* Tails (docs/blocks.md): one R_E of the unit's geometry (rppd w=1u l=2u) and one lv switch on ten
* under eleven npn13G2 emitters at vbn: master Nx=4, slave Nx=3, four follower tails Nx=1.  Tied
* emitters share the current by emitter area: about 54 uA an emitter at typ (a unit tail at a tenth of
* its current density: Vbe 60 mV lower, so about 0.6 mA through the unit's R_E).  The input stage's two
* tails have their own R_E (switched by the data).
* Loads: rppd alone (the swings need not track the ring's): 1.83 kOhm, 0.35 to 0.39 V.
* Power at typ (bench retimer): 0.67 mA from VCC, 0.24 mA from VDD (converter and CMOS): 1.95 mW.
*
.subckt retimer fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS

* ================================================================ shared tail
XRE e s VSS rppd w=1u l=2u
* 0.65 mA of tails: 6 um keeps its drop near 25 mV
XMS s ten VSS VSS sg13_lv_nmos w=6u l=0.13u
* standby: s (and through R_E the shared emitter) held at VDD, so every tail sits at Vbe = 0 instead of
* floating (with it floating, the deck's operating point with the bias cell failed)
XMSP s ten VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* master and slave each have their own tail (t, t2).  With one tail under both (the first cut) the
* slave's share rose whenever the master's pair was cut off: ckr_cml fell to 1.77 V against its 2.15 V
* low, the npn13G2 self-heating followed, and the loop and readout decks stopped 0.5 ns after FREF
* edges (docs/failures.md).  Separate tails: ckr_cml 2.16 to 2.52 V at typ.
XQT0 t vbn e VSS npn13G2 Nx=4
XQT0B t2 vbn e VSS npn13G2 Nx=3
XQT1 ckp vbn e VSS npn13G2 Nx=1
XQT2 ckn vbn e VSS npn13G2 Nx=1
XQT3 cvp vbn e VSS npn13G2 Nx=1
XQT4 cvn vbn e VSS npn13G2 Nx=1
C_e e VSS 5f
C_s s VSS 2f

* ================================================================ enable latch (transparent while fref_buf low)
* a PMOS pass (on while fref_buf is low) writes bias_ok into en.  It pulls en down only to about |Vtp|
* (0.45 V), so XIE1 is skewed to a threshold near 0.7 V, and the keeper's NMOS (gate enb) completes the
* low; the keeper's PMOS (2 uA) holds en high while fref_buf is high.  (An NMOS pass against this
* keeper stalled en at 0.42 V and never opened the enable: tried, failed.)  Every gate that en drives
* has its source at VSS, so nothing kicks the held node.
XIF fref_buf frefb VDD VSS rt_inv wn=0.5u wp=1u
XMPS bias_ok fref_buf en VDD sg13_lv_pmos w=1u l=0.13u
XIE1 en enb VDD VSS rt_inv wn=0.3u wp=1.5u
XIK enb en VDD VSS rt_inv_keep
C_en en VSS 2f
C_enb enb VSS 2f
C_frefb frefb VSS 2f

* ================================================================ CMOS to CML: D = fref_buf AND en
* two switched tails of the unit's form, one on at a time: QA (d_n low, D = 1) through fref_buf and en
* in series, QB (d_p low, D = 0) through frefb or enb.  The switches sit under R_E with their sources
* at VSS, so they see the whole VDD (between the emitters and a shared R_E they had 0.6 V of gate drive
* at slow and passed a quarter of the current: tried, failed).  R_E 10 kOhm: about 40 uA at typ.
* The side with no current sits at VCC, as the flop's quad needs (below).  Swing 40 uA x 5.8 kOhm =
* 0.23 V, enough to steer the quad fully; the small load keeps D's edge (tau 70 ps) short, which
* narrows the setup window where the flop's clk-to-q grows.
XQA d_n vbn ea VSS npn13G2 Nx=1
XREA ea sa VSS rppd w=0.5u l=19u
XMF sa fref_buf sa2 VSS sg13_lv_nmos w=2u l=0.13u
XME sa2 en VSS VSS sg13_lv_nmos w=2u l=0.13u
XQB d_p vbn eb VSS npn13G2 Nx=1
XREB eb sb VSS rppd w=0.5u l=19u
XMFB sb frefb s VSS sg13_lv_nmos w=1u l=0.13u
XMEB sb enb s VSS sg13_lv_nmos w=1u l=0.13u
XLD1 VCC d_p VSS rppd w=0.5u l=11u
XLD2 VCC d_n VSS rppd w=0.5u l=11u
C_dp d_p VSS 3f
C_dn d_n VSS 3f
C_ea ea VSS 1f
C_sa sa VSS 1f
C_sa2 sa2 VSS 1f
C_eb eb VSS 1f
C_sb sb VSS 1f

* ================================================================ clock followers
* q0c shifted one Vbe: the clock pair's emitters t sit near 0.8 V, the flop tail's collector 0.4 V
* above its emitter.  54 uA each: the falling side slews 0.4 V in about 80 ps into 10 fF, the crossing
* is set by the rising side.
XQCP VCC q0c_p ckp VSS npn13G2 Nx=1
XQCN VCC q0c_n ckn VSS npn13G2 Nx=1
C_ckp ckp VSS 3f
C_ckn ckn VSS 3f

* ================================================================ master-slave flop, a tail each
* master clock pair on t: x while q0c is high (master holds), y while q0c is low (master follows D).
* slave clock pair on t2: x2 while q0c is high (slave follows the master), y2 while q0c is low (slave
* holds).  Master about 215 uA (swing 0.39 V, more than enough to steer the slave's data pair), slave
* about 160 uA into the same loads.
XQK1 x ckp t VSS npn13G2 Nx=1
XQK2 y ckn t VSS npn13G2 Nx=1
XQK3 x2 ckp t2 VSS npn13G2 Nx=1
XQK4 y2 ckn t2 VSS npn13G2 Nx=1
* x: master latch pair; x2: slave data pair (bases m_p, m_n)
XQM3 m_n m_p x VSS npn13G2 Nx=1
XQM4 m_p m_n x VSS npn13G2 Nx=1
XQS1 ckr_cml_n m_p x2 VSS npn13G2 Nx=1
XQS2 ckr_cml_p m_n x2 VSS npn13G2 Nx=1
* y: master data pair (bases d_p, d_n); y2: slave latch pair (bases ckr_cml_p, ckr_cml_n)
XQM1 m_n d_p y VSS npn13G2 Nx=1
XQM2 m_p d_n y VSS npn13G2 Nx=1
XQS3 ckr_cml_n ckr_cml_p y2 VSS npn13G2 Nx=1
XQS4 ckr_cml_p ckr_cml_n y2 VSS npn13G2 Nx=1
* loads 1.83 kOhm: the slave swings about 0.35 V; with about 30 fF on ckr_cml (counter register, converter,
* wire) tau is about 55 ps: q0c to ckr_cml 50 to 65 ps at typ
XLM1 VCC m_p VSS rppd w=0.5u l=3.4u
XLM2 VCC m_n VSS rppd w=0.5u l=3.4u
XLS1 VCC ckr_cml_p VSS rppd w=0.5u l=3.4u
XLS2 VCC ckr_cml_n VSS rppd w=0.5u l=3.4u
C_t t VSS 3f
C_x x VSS 3f
C_y y VSS 3f
C_t2 t2 VSS 3f
C_x2 x2 VSS 3f
C_y2 y2 VSS 3f
C_mp m_p VSS 3f
C_mn m_n VSS 3f
C_op ckr_cml_p VSS 5f
C_on ckr_cml_n VSS 5f

* ================================================================ CML to CMOS
* npn followers shift ckr_cml down one Vbe to 1.7 / 1.3 V (tails XQT3, XQT4); the hv pair below them
* (Vth near 1 V; only hv gates may see the 2 V the followers float to in standby) steers the converter
* tail (gate ten, about 110 uA from VDD) into M_b while ckr_cml is low; M_b's current, mirrored 3:1 by
* lv PMOS, pulls zc high against a 100 uA sink; ckr = not zc.  (An hv follower shifted 1.2 V and left
* the pair without drive at slow; a PMOS load on the pair's drain could not pull below the pair's
* source: both tried, both failed at slow.)
* The sink's gate is en, and a PMOS on en holds zc high while en is low: ckr is low whatever the flop
* holds (wake, standby), and no current flows in standby.  (With the sink on VDD the two fought in
* standby: 100 uA, and at slow the sink won and CKR sat high: tried, failed.)  When ten falls with CKR
* high, the tail stops, the sink (still on through en) keeps zc low and CKR stays high until en closes
* after FREF falls.
XQVP VCC ckr_cml_p cvp VSS npn13G2 Nx=1
XQVN VCC ckr_cml_n cvn VSS npn13G2 Nx=1
XMA VDD cvp cs VSS sg13_hv_nmos w=4u l=0.45u
XMB zd cvn cs VSS sg13_hv_nmos w=4u l=0.45u
XMT cs ten VSS VSS sg13_lv_nmos w=1.2u l=1u
XMPD zd zd VDD VDD sg13_lv_pmos w=2u l=0.13u
XMPO zc zd VDD VDD sg13_lv_pmos w=6u l=0.13u
XMSK zc en VSS VSS sg13_lv_nmos w=0.6u l=0.5u
XMCL zc en VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIO zc ckr VDD VSS rt_inv wn=1u wp=2u
C_cvp cvp VSS 2f
C_cvn cvn VSS 2f
C_cs cs VSS 2f
C_zd zd VSS 2f
C_zc zc VSS 2f
C_ckr ckr VSS 3f

* ================================================================ ckrd = ckr delayed about 1.15 ns
* two RC sections (rhigh 7.7 kOhm into 63 fF cmim, tau 0.5 ns), the second fed inverted, so that each
* edge crosses one section rising and one falling: the inverters' threshold offsets cancel.  A CKR
* pulse is at least 3.9 ns, more than 7 tau: the delay does not depend on the previous pulse.  rhigh,
* not rppd: the slow corner is hot, where rhigh's -2300 ppm/K cancels its +corner (one rppd measured
* 7.9 / 7.0 / 6.3 kOhm at slow / typ / fast, one rhigh 9.9 / 10.0 / 8.9), so the delay stays within
* 0.8 to 1.5 ns (0.84 fast, 1.13 typ, 1.39 slow).
XR1 ckr c1 VSS rhigh w=1u l=4.6u
XC1 c1 VSS cap_cmim w=6.5u l=6.5u
XI1 c1 c1b VDD VSS rt_inv wn=1u wp=2u
XR2 c1b c2 VSS rhigh w=1u l=4.6u
XC2 c2 VSS cap_cmim w=6.5u l=6.5u
XI2 c2 ckrd VDD VSS rt_inv wn=1u wp=2u
C_c1b c1b VSS 2f
C_ckrd ckrd VSS 3f

* ================================================================ local cells
.subckt rt_inv a y VDD VSS wn=0.5u wp=1u
XN y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends rt_inv

* keeper of the enable latch: NMOS about 20 uA (completes a low), PMOS about 2 uA (holds a high); the
* 1 um pass overrides either
.subckt rt_inv_keep a y VDD VSS
XN y a VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XP y a VDD VDD sg13_lv_pmos w=0.15u l=2u
.ends rt_inv_keep


.ends retimer
