* SUSTEP behavioural counter register (the last part of cells/cml_counter.sp): the count bits q[6:1]
* (cq1..cq6 of model/dco.va, CMOS levels) sampled on the rising edge of ckr_cml, then CML to CMOS:
* cnt[6:1]. ckr_cml follows a rising edge of q0, where q[6:1] are a whole DCO period from their next
* change (q1 toggles when q0 falls), so the sample is clean while tcq of the retimer stays under T.
.subckt cntreg cq1 cq2 cq3 cq4 cq5 cq6 ckr_cml_p ckr_cml_n cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 VCC VDD VSS
+ params: vdd=1.2 tcq=60p tcmos=80p
aq [%vd(cq1 VSS) %vd(cq2 VSS) %vd(cq3 VSS) %vd(cq4 VSS) %vd(cq5 VSS) %vd(cq6 VSS)] [d1 d2 d3 d4 d5 d6] cr_cmos
.model cr_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ack [%vd(ckr_cml_p ckr_cml_n)] [ck] cr_cml
.model cr_cml adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
af1 d1 ck null null s1 null cr_ff
af2 d2 ck null null s2 null cr_ff
af3 d3 ck null null s3 null cr_ff
af4 d4 ck null null s4 null cr_ff
af5 d5 ck null null s5 null cr_ff
af6 d6 ck null null s6 null cr_ff
* CML flop, then the CML-to-CMOS converter's delay
.model cr_ff d_dff clk_delay={tcq+tcmos-5p} set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=0
aout [s1 s2 s3 s4 s5 s6] [cnt1 cnt2 cnt3 cnt4 cnt5 cnt6] cr_out
.model cr_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p
.ends cntreg
