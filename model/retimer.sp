* SUSTEP behavioural retimer: same ports and meanings as cells/retimer.sp (docs/blocks.md).
* A CML flop samples fref_buf on q0c's rising edge: ckr_cml (CML pair), ckr (CMOS), ckrd = ckr + 2 ns.
* The enable is bias_ok, taken through a latch that is transparent only while fref_buf is low, so CKR
* opens and closes glitch-free (review case R3). The cell's second condition, ckv8 seen toggling, holds
* by construction in the model (the model DCO runs whenever its tails are on); ckv8 is unused here.
* Every bridge and flop has its delay set.
.subckt retimer fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS
+ params: vdd=1.2 vcc=2.5 tcq=50p tcmos=80p tdly=2n
ain [%vd(fref_buf VSS) %vd(bias_ok VSS)] [fb bok] rt_cmos
.model rt_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aq0 [%vd(q0c_p q0c_n)] [q0] rt_cml
.model rt_cml adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
* enable latch, transparent while fref_buf is low
ainv fb fbn rt_inv
.model rt_inv d_inverter rise_delay=5p fall_delay=5p
alat bok fbn null null en null rt_lat
.model rt_lat d_dlatch data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
aand [fb en] dq rt_and
.model rt_and d_and rise_delay=5p fall_delay=5p
* the CML flop on q0's rising edge
aff dq q0 null null ck ckn rt_ff
.model rt_ff d_dff clk_delay={tcq-5p} set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=0
acml [ck ckn] [ckr_cml_p ckr_cml_n] rt_cmlout
.model rt_cmlout dac_bridge out_low={vcc-0.4} out_high={vcc} out_undef={vcc-0.2} t_rise=20p t_fall=20p
* CML to CMOS, and the 2 ns delay for the logic's capture clock
acv ck ckc rt_conv
.model rt_conv d_buffer rise_delay={tcmos} fall_delay={tcmos}
adl ckc ckcd rt_dly
.model rt_dly d_buffer rise_delay={tdly} fall_delay={tdly}
aout [ckc ckcd] [ckr ckrd] rt_out
.model rt_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p
.ends retimer
