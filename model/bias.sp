* SUSTEP behavioural bias: same ports and meanings as cells/bias.sp (docs/blocks.md).
* ten = not(standby and toff) (CMOS); bias_ok rises tok after ten rises (tails settled), falls at once
* when ten falls. vbn is held at a nominal tail bias for a block that reads it. Every gate has its delay.
.subckt bias standby toff vbn ten bias_ok VCC VDD VSS
+ params: vdd=1.2 tten=200p tok=40n
ain [%vd(standby VSS) %vd(toff VSS)] [sb to] bi_cmos
.model bi_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
anand [sb to] tn bi_nand
.model bi_nand d_nand rise_delay={tten} fall_delay={tten}
aok tn ok bi_ok
.model bi_ok d_buffer rise_delay={tok} fall_delay=10p
aout [tn ok] [ten bias_ok] bi_out
.model bi_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rvbn vbn VSS 1k
ivbn VSS vbn 0.9m
.ends bias
