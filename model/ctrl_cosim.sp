* SUSTEP logic harness: rtl/sustep_cosim.sv (the wrapper of rtl/sustep_ctrl.sv) run by Icarus Verilog
* inside ngspice through d_cosim, with its co-simulation port exactly as docs/blocks.md's table:
* one input vector din[30:0], one output vector dout[25:0]. Inputs are judged at VDD/2, outputs
* drive 0/VDD. Every bridge and the d_cosim instance have their delays set (the default is 1 ns).
* The behavioural loop (model/) and the transistor loop (benches/) both include this file.
*
* The including deck defines the d_cosim model card, because only it knows where the compiled
* logic is (one run folder a worker):
*   .model sustep_logic d_cosim simulation="ivlng" delay=10p
*   + sim_args=["build/sustep_cosim.vvp"]
* with the .vvp's path relative to the deck's folder, since ngspice folds a .model line to lower case
* (model/run.py writes that line: logic_model_line, deck_path); `make -f model/model.mk` builds the .vvp.
* d_cosim gives a Verilog vector's most significant bit to the first node of its list (checked on this
* ngspice 45 and Icarus 13), so the d_cosim lists run from bit 30 (25) down to bit 0, and the bridges
* name node di(k) for din[k], do(k) for dout[k].
*
* vdd: the CMOS supply of the corner; tin: input bridge delay; trf: output edges.
.subckt ctrl_cosim fref ckr ckrd ckv8 th0 th1 th2 th3 th4 th5 q0s q0bs q1s cnt1 cnt2 cnt3 cnt4 cnt5
+ cnt6 n0 n1 n2 n3 n4 n5 standby reset_n sclk csn mosi bias_ok band0 band1 band2 band3 band4 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 toff lock lol miso phe0 phe1 phe2 phe3 phe4 phe5 phe6
+ phe7 closed VDD VSS
+ params: vdd=1.2 tin=1p trf=40p
* inputs: din[0] .. din[30]
ain [%vd(fref VSS) %vd(ckr VSS) %vd(ckrd VSS) %vd(ckv8 VSS) %vd(th0 VSS) %vd(th1 VSS) %vd(th2 VSS)
+ %vd(th3 VSS) %vd(th4 VSS) %vd(th5 VSS) %vd(q0s VSS) %vd(q0bs VSS) %vd(q1s VSS) %vd(cnt1 VSS)
+ %vd(cnt2 VSS) %vd(cnt3 VSS) %vd(cnt4 VSS) %vd(cnt5 VSS) %vd(cnt6 VSS) %vd(n0 VSS) %vd(n1 VSS)
+ %vd(n2 VSS) %vd(n3 VSS) %vd(n4 VSS) %vd(n5 VSS) %vd(standby VSS) %vd(reset_n VSS) %vd(sclk VSS)
+ %vd(csn VSS) %vd(mosi VSS) %vd(bias_ok VSS)]
+ [di0 di1 di2 di3 di4 di5 di6 di7 di8 di9 di10 di11 di12 di13 di14 di15 di16 di17 di18 di19 di20
+ di21 di22 di23 di24 di25 di26 di27 di28 di29 di30] lg_in
.model lg_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={tin} fall_delay={tin}
* the logic
alogic [di30 di29 di28 di27 di26 di25 di24 di23 di22 di21 di20 di19 di18 di17 di16 di15 di14 di13
+ di12 di11 di10 di9 di8 di7 di6 di5 di4 di3 di2 di1 di0]
+ [do25 do24 do23 do22 do21 do20 do19 do18 do17 do16 do15 do14 do13 do12 do11 do10 do9 do8 do7 do6
+ do5 do4 do3 do2 do1 do0] sustep_logic
* outputs: dout[0] .. dout[25]
aout [do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15 do16 do17 do18 do19 do20
+ do21 do22 do23 do24 do25]
+ [band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 toff lock lol miso
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7 closed] lg_out
.model lg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={trf} t_fall={trf}
.ends ctrl_cosim
