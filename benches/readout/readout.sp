* SUSTEP read-out chain at one code (deck template: benches/readout.py fills in the placeholders).
* DCO core, phase buffers, counter, TDC, retimer and bias as transistors; FREF's period is longer than 10 ns by
* a 64th of the DCO period, so 64 reference edges walk once over the DCO period.
.include "$HEADER"
.include "$NETLIST"
$RSHUNT
* The deck starts from a power-up, as the whole-loop deck does (benches/loop/loop.sp says why: the operating
* point of these decks converges by chance): every node at 0 V ('uic'), VDD over 0 to 5 ns, then VCC over 5 to
* 25 ns, with STANDBY and toff high (ten = not(STANDBY and toff) low: every tail off); STANDBY falls at $TWAKE,
* once the bandgap is up (benches/readout.py, T_POWERED).
vvdd VDD 0 pwl(0 0 5n {vdd})
vvcc VCC 0 pwl(0 0 5n 0 25n {vcc})
vsb standby 0 pwl(0 0 5n {vdd} $TWAKE {vdd} $TWAKE_E 0)
vto toff 0 pwl(0 0 5n {vdd})
$CODES
vfref frefs 0 pulse(0 {vdd} $TF0 100p 100p $THIGH $TPER)
rfref frefs fref 50
xbias standby toff vbn ten bias_ok VCC VDD 0 bias
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 VCC VDD 0 dco_core
xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD 0 dco_buf
xcnt ckc_p ckc_n ckr_cml_p ckr_cml_n vbn ten q0c_p q0c_n q0_p q0_n q0b_p q0b_n q1_p q1_n
+ cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ckv8 VCC VDD 0 cml_counter
xtdc fref ph0 ph1 ph2 ph3 ph4 ph5 q0_p q0_n q0b_p q0b_n q1_p q1_n fref_buf
+ th0 th1 th2 th3 th4 th5 q0s q0bs q1s VCC VDD 0 tdc
xret fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD 0 retimer
* start-up kick once the tails are coming up: transient analysis has no noise
ikick 0 p0 pulse(0 100u $TKICK 10p 10p 50p 1)
.control
set num_threads=1
* trap (from the header) and KLU at the default trtol: the loop deck's settings (benches/lib/tune.py); then looser
* absolute floors, which the read-out does not depend on (its ideal count is taken from this deck's own ring edges):
* 0.1 mV is a tenth of what reltol already allows on a node at 1 V, and 10 nA is far under any current that decides
* a latch here. At typ, 3.2 GHz code (hand runs of this deck woken at 45 ns, to 95 ns after the wake, cells of
* 35ccd01): Newton iterations 12% fewer before the wake and 4% fewer after it, the ring's frequency the same to five
* digits (3.1557 GHz). trtol 20 (the fastest code's steps at the 10 ps cap: 12% less CPU after the wake at typ) was
* tried and dropped: the fastest code's deck at typ then stopped with "timestep too small" in dco_buf's ckc tail
* (xbuf.xqct) at 720.6 ns, at a FREF fall (hand run of the bench on ebb5eb5; docs/failures.md).
$OPTIONS
option abstol=1e-8 vntol=1e-4
save v(p0) v(p3) v(ph0) v(ph3) v(q0_p) v(q0_n) v(fref) v(ckrd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5)
+ v(q0s) v(q0bs) v(q1s) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6)
* output from 2 ns before the first FREF edge
tran $TSTEP $TSTOP $TSAVE $TMAX uic
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata readout_$TAG.dat v(p0) v(p3) v(ph0) v(ph3) v(q0_p) v(q0_n) v(fref) v(ckrd) v(th0) v(th1) v(th2) v(th3)
+ v(th4) v(th5) v(q0s) v(q0bs) v(q1s) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6)
.endc
