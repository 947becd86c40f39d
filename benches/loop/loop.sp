* SUSTEP whole transistor loop at one corner (deck template: benches/loop.py fills in the placeholders).
* Every analog block as transistors (cells/), the logic from rtl/ by d_cosim (model/ctrl_cosim.sp).
* Two runs use it: the warm start (started in lock from a state restored over SPI, then a reference step) and
* the whole lock (make loop-full). Sequence: power-up from 0 V (every node at 0 V at time 0, 'uic': no operating point), VDD and then VCC
* ramped with STANDBY high and RESET_N low (the logic's toff resets to 1, so every tail stays off); RESET_N high;
* SPI writes of set point 0 (N = 32: band, C_mid, dC as this bench measured them) and CTRL.RUN with the ring off;
* the FREF domain computes the set point's gains; the bandgap is within 1% about 40 ns after time 0 (its start-up
* switch: power-up hand runs of this deck at typ and fast, 28dd085); STANDBY low; the tails come up, bias_ok, the
* retimer opens CKR, the logic loads the set point, applies the feed-forward, learns QOFF and closes the loop.
* Why no operating point: the deck's DC operating point converged or failed by chance (the first Newton step
* ends in NaN, and dynamic gmin stepping lands or not, whatever the options: docs/failures.md); the power-up
* transient starts from an exact state; its first 450 ns ran at typ, slow and fast (hand runs).
* The netlist is the cells' with npn13G2 self-heating off (benches/lib/tune.py, no_self_heating, says why).
.include "$HEADER"
.include "$NETLIST"
.include "$ROOT/model/ctrl_cosim.sp"
$LOGIC_MODEL

$RSHUNT
* power-up: VDD over 0 to 5 ns, then VCC over 5 to 25 ns (the pin table's order)
vvdd VDD 0 pwl(0 0 5n {vdd})
vvcc VCC 0 pwl(0 0 5n 0 25n {vcc})

* reference: 0/VDD, 100 ps edges, 50 ohm source into the TDC's FREF buffer (rising edges at 2 ns + k 10 ns, the
* grid benches/loop.py samples on; in the warm start, the edges from one on come a reference step early)
$FREF
rfref frefs fref 50

* pins
vstby standby 0 pwl(0 0 5n {vdd} $TWAKE {vdd} $TWAKE_E 0)
* RESET_N low from 1 ns (an edge after time 0 for the logic's asynchronous clears) to $$TRST
vrstn reset_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 $TRST 0 $TRST_E {vdd})
$NPINS
$SPI

* d_cosim's outputs read 0 until the logic first runs, so the bias takes toff through an OR with a pulse that
* stands for the logic's reset value until RESET_N has reset it (RESET_N falls at 1 ns).
vpor por 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
btoff toff_b 0 V = max(v(toff), v(por))

* The blocks
xbias standby toff_b vbn ten bias_ok VCC VDD 0 bias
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

* Transient analysis has no noise, and a ring of identical stages can sit at its balanced point: two 50 ps,
* 100 uA pulses into p0 while the tails come up (5 and 25 ns after the wake) stand in for the noise that starts
* a real ring.
ikick 0 p0 pwl(0 0 $TKICK1 0 $TKICK1E 100u $TKICK1F 0 $TKICK2 0 $TKICK2E 100u $TKICK2F 0)

.control
set num_threads=1
* trap (from the header) and KLU at the default trtol, a 10 uV / 0.1 nA floor, the largest step TMAX (review R13).
* ngspice sets trtol to 1 in any deck with an XSPICE 'A' device (here the logic and its bridges) unless xtrtol says
* otherwise: that took the step to about 1.3 ps. xtrtol = 7 keeps the default, as in the decks that measured the
* DCO's gain (benches/lib/tune.py).
$OPTIONS
set xtrtol=7
save $SAVE
$RUN
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata loop.dat $SAVE
.endc
