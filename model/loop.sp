* SUSTEP behavioural loop (deck template: model/run.py fills in the placeholders and runs it)
* FREF 100 MHz through 50 ohm, the Verilog-A DCO (model/dco.va), the behavioural TDC, retimer, counter
* register and bias (model/*.sp), and the logic (rtl/) by d_cosim (model/ctrl_cosim.sp).
* Sequence, the same as the transistor loop's: STANDBY high and RESET_N low at power-up (toff resets
* to 1: tails, i.e. the model DCO, off); RESET_N high; SPI writes of the set points, QOFF and CTRL; N pins
* at the first set point; STANDBY low; the logic loads the set point and closes the loop. A run may add a
* second standby (the DCO's temperature moving by V(dt) kelvin during it), a switch of the N pins, or a
* phase-modulated reference.

.param vdd=$VDD vcc=$VCC
.include $ROOT/model/tdc.sp
.include $ROOT/model/retimer.sp
.include $ROOT/model/cntreg.sp
.include $ROOT/model/bias.sp
.include $ROOT/model/ctrl_cosim.sp
$LOGIC_MODEL

vvdd VDD 0 {vdd}
vvcc VCC 0 {vcc}
VVSS VSS 0 0

* reference: 0/VDD, 100 ps edges, rising at 2 ns + k*10 ns, 50 ohm source into the TDC's FREF buffer (about 50 fF)
$FREF
rfref frefs fref 50
cfref fref 0 50f

* pins
$STANDBY
vrstn reset_n 0 pwl(0 0 $TRST 0 $TRST_E {vdd})
$NPINS
$SPI
* temperature offset of the DCO, kelvin
$DTEMP

* the DCO: dco_core, dco_buf and the counter's outputs (model/dco.va)
ndco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ten dt
+ ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n cq1 cq2 cq3 cq4 cq5 cq6 ckv8 VDD VSS dco_fit
.model dco_fit dco
$DCO_PARAMS

xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n fref_buf
+ th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD VSS tdc vdd={vdd}
xrt fref_buf q0_p q0_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD VSS retimer
+ vdd={vdd} vcc={vcc} $RT_PARAMS
xcr cq1 cq2 cq3 cq4 cq5 cq6 ckr_cml_p ckr_cml_n cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 VCC VDD VSS cntreg vdd={vdd}
xbias standby toff vbn ten bias_ok VCC VDD VSS bias vdd={vdd}
xlogic fref_buf ckr ckrd ckv8 th0 th1 th2 th3 th4 th5 q0s q0bs q1s cnt1 cnt2 cnt3 cnt4 cnt5 cnt6
+ n0 n1 n2 n3 n4 n5 standby reset_n sclk csn mosi bias_ok
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 toff lock lol miso
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7 closed VDD VSS ctrl_cosim vdd={vdd}

* output on the tstep grid only (interp): the step itself stays at tmax, well under a TDC step
.options interp
.control
set num_threads=1
save $SAVE
tran $TSTEP $TSTOP 0 $TMAX
set wr_singlescale
set wr_vecnames
* 12 digits: the DCO's phase (up to 1e5 cycles) to 1e-7 cycle, so 1 ppm of a reference period shows
option numdgt=12
wrdata loop.dat $SAVE
rusage time
.endc
.end
