* SUSTEP behavioural TDC: same ports and meanings as cells/tdc.sp (docs/blocks.md).
* On FREF's rising edge (judged at VDD/2): th(k) = ph(k) > ph(k+3 mod 6), q0s = q0_p > q0_n,
* q0bs = q0b_p > q0b_n, q1s = q1_p > q1_n; CMOS outputs valid 1 ns after FREF rises, held to the
* next rising edge. fref_buf: FREF buffered (CMOS) for the retimer.
* XSPICE: every bridge and flop has its delay set (the default is 1 ns). The comparators add at most
* one analog time step of jitter to the sampling instant: run with a step well under T/6.
.subckt tdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n fref_buf
+ th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS
+ params: vdd=1.2 tbuf=30p tcq=0.9n
* FREF input: CMOS threshold at VDD/2; the flops sample at this crossing
afref [%vd(fref VSS)] [fr] tdc_cmos
.model tdc_cmos adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* nine differential decisions, sign of the difference (sense amplifier without offset)
acmp [%vd(ph0 ph3) %vd(ph1 ph4) %vd(ph2 ph5) %vd(ph3 ph0) %vd(ph4 ph1) %vd(ph5 ph2)
+ %vd(q0_p q0_n) %vd(q0b_p q0b_n) %vd(q1_p q1_n)] [d0 d1 d2 d3 d4 d5 dq0 dq0b dq1] tdc_sa
.model tdc_sa adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
* the flops: output tcq + 10 ps after FREF (clk_delay + rise/fall delay)
af0 d0 fr null null s0 null tdc_ff
af1 d1 fr null null s1 null tdc_ff
af2 d2 fr null null s2 null tdc_ff
af3 d3 fr null null s3 null tdc_ff
af4 d4 fr null null s4 null tdc_ff
af5 d5 fr null null s5 null tdc_ff
af6 dq0 fr null null sq0 null tdc_ff
af7 dq0b fr null null sq0b null tdc_ff
af8 dq1 fr null null sq1 null tdc_ff
.model tdc_ff d_dff clk_delay={tcq-10p} set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
* fref_buf: the FREF buffer's delay
abuf fr frb tdc_buf
.model tdc_buf d_buffer rise_delay={tbuf} fall_delay={tbuf}
aout [s0 s1 s2 s3 s4 s5 sq0 sq0b sq1 frb] [th0 th1 th2 th3 th4 th5 q0s q0bs q1s fref_buf] tdc_out
.model tdc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.ends tdc
