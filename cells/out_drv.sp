* out_drv: output clock driver (SUSTEP, IHP SG13G2).
*
* ckd_p/n  CML copy of p0 from dco_buf (high near VCC, about 0.4 V swing).
* clk_p/n  emitter-follower outputs into 150 fF per side (pads and package); clk_p follows ckd_p.
* Input followers (1 unit each) keep the pair's input capacitance off dco_buf's ckd and keep the pair's
* base-collector junctions reverse biased (bases one Vbe below ckd); the pair (1 unit, 800 Ohm) makes
* 0.4 V; output followers (2 units each, 1 mA) slew 150 fF at 6.7 V/ns: a 0.4 V falling edge in 60 ps
* of the 156 ps half period at 3.2 GHz (review R14: sized for the load, not the old 2 mA).
* Every tail is the unit of docs/blocks.md, k units as Nx=k with rppd w=k*1u l=2u; the seven units share
* one sg13_lv switch on ten, 4u wide per unit. 19 kit devices (python3 benches/lib/devices.py cells/out_drv.sp).
* Power at typ: 7 units, 3.50 mA from VCC, 8.76 mW on the bias cell (drv bench, typ); none from VDD (its pin is unused).
* Standby (ten low): every tail off, under 0.4 uW (drv bench, drv_standby_mw). Wire loads (estimates until
* drawn): 5 fF internal.

.subckt out_drv ckd_p ckd_n vbn ten clk_p clk_n VCC VDD VSS

* ---- tail switch, shared by all seven units (docs/blocks.md: 4u of width per unit, so the same drop)
XMS es ten VSS VSS sg13_lv_nmos w=28u l=0.13u

* ---- input followers, 1 unit each
XQI1 VCC ckd_p ip VSS npn13G2 Nx=1
XQIT1 ip vbn iet1 VSS npn13G2 Nx=1
XRIT1 iet1 es VSS rppd w=1u l=2u
XQI2 VCC ckd_n in VSS npn13G2 Nx=1
XQIT2 in vbn iet2 VSS npn13G2 Nx=1
XRIT2 iet2 es VSS rppd w=1u l=2u
CWI1 ip VSS 5f
CWI2 in VSS 5f

* ---- CML pair, 1 unit (0.5 mA): 800 Ohm rppd loads (+170 ppm/K, one device each) give 0.4 V per side;
*      800 Ohm against about 20 fF (pair Cbc, follower input, wire; an estimate) is about 16 ps
XQ1 cn ip ec VSS npn13G2 Nx=1
XQ2 cp in ec VSS npn13G2 Nx=1
XQT ec vbn et VSS npn13G2 Nx=1
XRT et es VSS rppd w=1u l=2u
XRL1 VCC cp VSS rppd w=2u l=5.95u
XRL2 VCC cn VSS rppd w=2u l=5.95u
CWC1 cp VSS 5f
CWC2 cn VSS 5f

* ---- output followers, 2 units (1 mA) each; Nx=2 so the emitter stays near peak fT through the rising
*      edge's 3.1 mA peak (14 V/ns into 150 fF, typ); the tail alone pulls the falling edge (6.9 V/ns)
XQO1 VCC cp clk_p VSS npn13G2 Nx=2
XQOT1 clk_p vbn oet1 VSS npn13G2 Nx=2
XROT1 oet1 es VSS rppd w=2u l=2u
XQO2 VCC cn clk_n VSS npn13G2 Nx=2
XQOT2 clk_n vbn oet2 VSS npn13G2 Nx=2
XROT2 oet2 es VSS rppd w=2u l=2u
.ends out_drv
