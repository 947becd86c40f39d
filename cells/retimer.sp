* retimer: FREF retimed on q0's rising edge, the logic's clock CKR.  SUSTEP, IHP SG13G2.
* Ports: docs/blocks.md.
*
*   fref_buf (CMOS) -> switched-tail CMOS-to-CML -> CML master-slave flop clocked by q0c (rising edge)
*   -> CML AND with the enable -> ckr_cml_p/n -> followers -> hv NMOS comparator -> ckr (CMOS)
*   ckrd = ckr through an RC delay (about 2 ns).
*
* Enable (review case 3 of the second plan review):
*   run   = bias_ok seen high and ckv8 seen rising 3 times since (3-stage shift register of ones,
*           cleared while bias_ok is low)
*   en_q  = run through a latch that is transparent only while fref_buf has been low for about 2 ns
*           (g = nor(fref_buf, fref_buf delayed 2 ns)); by then the flop output is low as well
*           (it lags fref_buf by at most one q0 period plus clk-to-q, about 1.2 ns at 0.9 GHz)
*   D     = fref_buf (delayed 80 ps, so that en_q is settled before D can rise) and en_q
*   ckr_cml is forced low (a switched tail on ckr_cml_p's load) while en_q is low
*   ckr   = ckr_h and en_q, where ckr_h holds the converter output while bias_ok is low: when ten falls
*           (bias_ok falls at once) a CKR pulse in progress is neither cut by the tails going off nor by
*           q0c stopping; it ends when en_q closes, at least 2 ns after fref_buf falls
*   ten_rt = ten or en_q gates the retimer's own tails, so they stay on until the enable has closed
*
* Tails: unit tails of docs/blocks.md (npn13G2 at vbn, rppd R_E, lv switch), 0.5 mA at typ.
* Loads: the ring's recipe, rsil w=1u l=48u + rhigh w=4u l=1.1u, 760 Ohm: swing 0.38 V (0.37-0.39 V
* over corners and -40..125 C, since the unit current goes as 1/R_load).
*
.subckt retimer fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS

* ================================================================ CMOS control
* fref_buf delayed 80 ps (D path) and about 2 ns (enable window)
XI1 fref_buf f1 VDD VSS rt_inv wn=0.5u wp=1u
XI2 f1 f2 VDD VSS rt_inv wn=0.5u wp=1u
XI3 f2 f3 VDD VSS rt_inv wn=0.5u wp=1u
XI4 f3 frefd1 VDD VSS rt_inv wn=0.5u wp=1u
XDW fref_buf frefd2 VDD VSS rt_rcdel
XG1 fref_buf frefd2 g VDD VSS rt_nor2

* run: three DFFs shifting ones on ckv8's rising edge, cleared while bias_ok is low
XIC bias_ok okb VDD VSS rt_inv wn=0.5u wp=1u
XF1 VDD ckv8 bias_ok okb r1 VDD VSS rt_dffr
XF2 r1 ckv8 bias_ok okb r2 VDD VSS rt_dffr
XF3 r2 ckv8 bias_ok okb run VDD VSS rt_dffr

* enable latch, transparent while g is high
XLE run g en_q en_qb VDD VSS rt_dlat

* tail enable of the retimer: ten or en_q
XG2 ten en_q trb VDD VSS rt_nor2
XI5 trb ten_rt VDD VSS rt_inv wn=2u wp=4u

* D = frefd1 and en_q; the two switched tails of the CMOS-to-CML stage take d and not d, and ten_rt
XG3 frefd1 en_q dn VDD VSS rt_nand2
XI6 dn dd VDD VSS rt_inv wn=0.5u wp=1u
* gate of the tail on d_n's load: dd and ten_rt = nor(dn, trb); of the tail on d_p's load: nor(dd, trb)
XG4 dn trb sdn VDD VSS rt_nor2
XG5 dd trb sdp VDD VSS rt_nor2

* output AND: buffer tail on while en_q and ten_rt; force tail (on ckr_cml_p) while not en_q and ten_rt
XG6 en_qb trb son VDD VSS rt_nor2
XG7 en_q trb sof VDD VSS rt_nor2

* ================================================================ CMOS to CML (switched unit tails)
* fref high: the tail under d_n conducts, d_n = VCC - 0.38 V, d_p = VCC.  Common mode as any CML node.
XLD1 VCC d_p VSS rt_load
XLD2 VCC d_n VSS rt_load
XTD1 d_n sdn vbn VSS rt_tail
XTD2 d_p sdp vbn VSS rt_tail

* ================================================================ clock followers
* q0c (high near VCC) shifted down one Vbe: the clock pairs' emitters sit at about 0.8 V, leaving the
* unit tails' collectors 0.2 V above their saturation edge (Ic within 1% down to Vce 0.6 V at slow).
XQE1 VCC q0c_p ckp VSS npn13G2 Nx=1
XQE2 VCC q0c_n ckn VSS npn13G2 Nx=1
XTE1 ckp ten_rt vbn VSS rt_tail
XTE2 ckn ten_rt vbn VSS rt_tail

* ================================================================ master latch (transparent while q0c low)
XLM1 VCC m_p VSS rt_load
XLM2 VCC m_n VSS rt_load
XQM1 m_n d_p mt VSS npn13G2 Nx=1
XQM2 m_p d_n mt VSS npn13G2 Nx=1
XQM3 m_n m_p ml VSS npn13G2 Nx=1
XQM4 m_p m_n ml VSS npn13G2 Nx=1
XQM5 mt ckn mc VSS npn13G2 Nx=1
XQM6 ml ckp mc VSS npn13G2 Nx=1
XTM mc ten_rt vbn VSS rt_tail

* ================================================================ slave latch (transparent while q0c high)
XLS1 VCC s_p VSS rt_load
XLS2 VCC s_n VSS rt_load
XQS1 s_n m_p st VSS npn13G2 Nx=1
XQS2 s_p m_n st VSS npn13G2 Nx=1
XQS3 s_n s_p sl VSS npn13G2 Nx=1
XQS4 s_p s_n sl VSS npn13G2 Nx=1
XQS5 st ckp sc VSS npn13G2 Nx=1
XQS6 sl ckn sc VSS npn13G2 Nx=1
XTS sc ten_rt vbn VSS rt_tail

* ================================================================ output AND with the enable
* en_q high: a CML buffer of the slave.  en_q low: the force tail pulls ckr_cml_p down by 0.38 V,
* ckr_cml_n stays at VCC: a defined low for the counter's register.  Only one of the two tails is on.
XLO1 VCC ckr_cml_p VSS rt_load
XLO2 VCC ckr_cml_n VSS rt_load
XQO1 ckr_cml_n s_p oe VSS npn13G2 Nx=1
XQO2 ckr_cml_p s_n oe VSS npn13G2 Nx=1
XTO1 oe son vbn VSS rt_tail
XTO2 ckr_cml_p sof vbn VSS rt_tail

* ================================================================ CML to CMOS
* followers shift ckr_cml down one Vbe (1.66 / 1.28 V) onto the gates of an hv NMOS pair (the only
* devices here that may see 2.5 V gates); its drains stay in the VDD domain under lv PMOS loads.
XQC1 VCC ckr_cml_p cp VSS npn13G2 Nx=1
XQC2 VCC ckr_cml_n cn VSS npn13G2 Nx=1
XTC1 cp ten_rt vbn VSS rt_tail
XTC2 cn ten_rt vbn VSS rt_tail
* pair: M_b 1.5x M_a, so that equal inputs (tails off, both near VCC) read as a low ckr
XMA ya cp cs VSS sg13_hv_nmos w=2u l=0.45u
XMB yb cn cs VSS sg13_hv_nmos w=3u l=0.45u
XMPA ya yb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMPB yb yb VDD VDD sg13_lv_pmos w=2u l=0.13u
* pair tail about 100 uA while ten_rt is high, none otherwise: (VDD - Vgs) / 6 kOhm into a diode
XMT cs vbc VSS VSS sg13_lv_nmos w=4u l=0.5u
XMTD vbc vbc VSS VSS sg13_lv_nmos w=4u l=0.5u
XRT ten_rt vbc VSS rppd w=1u l=22u
* with the pair off, a weak pull-up holds ya high, so ckr_c is low
XMK ya ten_rt VDD VDD sg13_lv_pmos w=0.3u l=1u
XI7 ya ckr_c VDD VSS rt_inv wn=1u wp=2u

* hold latch: transparent while bias_ok is high, holds ckr_c from the moment ten falls
XLH ckr_c bias_ok ckr_h ckr_hb VDD VSS rt_dlat
XG8 ckr_h en_q ckn1 VDD VSS rt_nand2
XI8 ckn1 ckr VDD VSS rt_inv wn=2u wp=4u

* ckrd = ckr delayed about 2 ns
XDD ckr ckrd VDD VSS rt_rcdel

* ================================================================ local cells
* unit tail (docs/blocks.md, Tails): 0.5 mA at typ, switch gate g high = on
.subckt rt_tail c g vbn VSS
XQ c vbn e VSS npn13G2 Nx=1
XRE e s VSS rppd w=1u l=2u
XMS s g VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends rt_tail

* CML load: rsil and a series rhigh of 1.35x its value (zero TC), 760 Ohm at typ
.subckt rt_load a b VSS
XA a m VSS rsil w=1u l=48u
XB m b VSS rhigh w=4u l=1.1u
.ends rt_load

.subckt rt_inv a y VDD VSS wn=0.5u wp=1u
XN y a VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP y a VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends rt_inv

.subckt rt_nand2 a b y VDD VSS
XN1 y a n1 VSS sg13_lv_nmos w=1u l=0.13u
XN2 n1 b VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 y a VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 y b VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends rt_nand2

.subckt rt_nand3 a b c y VDD VSS
XN1 y a n1 VSS sg13_lv_nmos w=1.5u l=0.13u
XN2 n1 b n2 VSS sg13_lv_nmos w=1.5u l=0.13u
XN3 n2 c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP1 y a VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 y b VDD VDD sg13_lv_pmos w=1u l=0.13u
XP3 y c VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends rt_nand3

.subckt rt_nor2 a b y VDD VSS
XN1 y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN2 y b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 y a p1 VDD sg13_lv_pmos w=2u l=0.13u
XP2 p1 b VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends rt_nor2

* D latch, transparent while gg is high
.subckt rt_dlat d gg q qb VDD VSS
XI0 gg ggb VDD VSS rt_inv wn=0.5u wp=1u
XT1 d x gg ggb VDD VSS rt_tg
XI1 x qb VDD VSS rt_inv wn=0.5u wp=1u
XI2 qb q VDD VSS rt_inv wn=0.5u wp=1u
XT2 q x ggb gg VDD VSS rt_tg
.ends rt_dlat

* transmission gate: conducts while gn is high (gp low)
.subckt rt_tg a b gn gp VDD VSS
XN a gn b VSS sg13_lv_nmos w=0.5u l=0.13u
XP a gp b VDD sg13_lv_pmos w=0.5u l=0.13u
.ends rt_tg

* positive-edge D flip-flop, transmission-gate master-slave, clear while clrn is low (clr = not clrn)
.subckt rt_dffr d ck clrn clr q VDD VSS
XI0 ck ckb VDD VSS rt_inv wn=0.5u wp=1u
* master: transparent while ck is low
XT1 d m ckb ck VDD VSS rt_tg
XN1 m clrn mb VDD VSS rt_nand2
XI1 mb mf VDD VSS rt_inv wn=0.3u wp=0.3u
XT2 mf m ck ckb VDD VSS rt_tg
* slave: transparent while ck is high; q = nor(s, clr)
XT3 mb s ck ckb VDD VSS rt_tg
XN2 s clr q VDD VSS rt_nor2
XI2 q sf VDD VSS rt_inv wn=0.3u wp=0.3u
XT4 sf s ckb ck VDD VSS rt_tg
.ends rt_dffr

* delay of about 2 ns: two RC sections (rppd 6.3 kOhm into 0.15 pF cmim, tau about 1 ns), the second one
* fed through an inverter, so that each edge crosses one section rising and one falling: the inverters'
* threshold offset cancels between rise and fall.  tau is a fifth of a CKR half period, so a section
* settles to 1% before the next edge: the delay does not depend on the previous pulse.  XI1 is wide so
* that its slow-input output resistance stays small beside R2 (at 0.5u/1u the delay spread 1.87 to 3.30 ns).
* Alone (hand deck, rise / fall): 2.15 / 2.16 ns typ, 2.78 / 2.78 slow, 1.63 / 1.63 fast, against 1.5 to 3 ns.
.subckt rt_rcdel a y VDD VSS
XR1 a x1 VSS rppd w=0.5u l=12u
XC1 x1 VSS cap_cmim w=10u l=10u
XI1 x1 x1b VDD VSS rt_inv wn=1u wp=2u
XR2 x1b x2 VSS rppd w=0.5u l=12u
XC2 x2 VSS cap_cmim w=10u l=10u
XI2 x2 x2b VDD VSS rt_inv wn=0.5u wp=1u
XI3 x2b x3 VDD VSS rt_inv wn=0.5u wp=1u
XI4 x3 y VDD VSS rt_inv wn=1u wp=2u
.ends rt_rcdel

.ends retimer
