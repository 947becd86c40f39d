* SUSTEP whole transistor loop at one corner (deck template: benches/loop.py fills in the placeholders).
* Every analog block as transistors (cells/), the logic from rtl/ by d_cosim (model/ctrl_cosim.sp).
* Sequence: STANDBY high and RESET_N low at power-up (the logic's toff resets to 1, so every tail is off);
* RESET_N high; SPI writes of set point 0 (N = 32: band, C_mid, dC as this bench measured them) and CTRL.RUN
* with the ring off; the FREF domain computes the set point's gains; STANDBY low; the tails come up, bias_ok,
* the retimer opens CKR, the logic loads the set point, applies the feed-forward and closes the loop.
.include "$HEADER"
.include "$NETLIST"
.include "$ROOT/model/ctrl_cosim.sp"
$LOGIC_MODEL

vvdd VDD 0 {vdd}
vvcc VCC 0 {vcc}

* reference: 0/VDD, 100 ps edges, 50 ohm source into the TDC's FREF buffer
vfref frefs 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfref frefs fref 50

* pins
vstby standby 0 pwl(0 {vdd} $TWAKE {vdd} $TWAKE_E 0)
* RESET_N low from 1 ns (an edge after time 0 for the logic's asynchronous clears) to $$TRST
vrstn reset_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 $TRST 0 $TRST_E {vdd})
$NPINS
$SPI

* The blocks
xbias standby toff vbn ten bias_ok VCC VDD 0 bias
xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vbn ten
+ p0 p1 p2 p3 p4 p5 VCC VDD 0 dco_core
xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD 0 dco_buf
xcnt ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD 0 cml_counter
xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n fref_buf
+ th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD 0 tdc
xret fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD 0 retimer
xdrv ckd_p ckd_n vbn ten clk_p clk_n VCC VDD 0 out_drv
* the PHY's clock-tree load, 150 fF a side
clp clk_p 0 150f
cln clk_n 0 150f

* the logic
xlogic fref_buf ckr ckrd ckv8 th0 th1 th2 th3 th4 th5 q0s q0bs q1s cnt1 cnt2 cnt3 cnt4 cnt5 cnt6
+ n0 n1 n2 n3 n4 n5 standby reset_n sclk csn mosi bias_ok
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 toff lock lol miso
+ phe0 phe1 phe2 phe3 phe4 phe5 phe6 phe7 closed VDD 0 ctrl_cosim vdd={vdd}

* Transient analysis has no noise, and a ring of identical stages can sit at its balanced point: a 50 ps,
* 100 uA pulse into p0 once the tails are up stands in for the noise that starts a real ring.
ikick 0 p0 pulse(0 100u $TKICK 10p 10p 50p 1)

.control
set num_threads=1
* KLU, a 10 uV / 0.1 nA floor and trtol=1: the step follows the signals (about 50 a DCO cycle, long ones in standby)
option klu vntol=1e-5 abstol=1e-10 trtol=1
save $SAVE
tran $TSTEP $TSTOP 0 $TMAX
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata loop.dat $SAVE
.endc
