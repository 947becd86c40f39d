* drv bench: out_drv on its real neighbours: the bias cell, dco_core at the code nearest 3.2 GHz, dco_buf,
* out_drv into 150 fF a side (deck template: benches/drv.py fills in the placeholders and reads what it prints).
* Four analyses in one ngspice process: a short probe that sets the fine code, the run (3.2 GHz, standby
* entry, standby, wake), the ring's top code (band 31, fine 255, no standby) and the standby operating point.
.include "$HEADER"
.include "$NETLIST"
$RSHUNT
* KLU, a 10 uV / 0.1 nA floor (benches/lib/tune.py's OPTIONS); a dot option, so that it holds after each reset
.$OPTIONS
.option numdgt=7

* supplies: one pair per block, so that each block's power is measured alone
vcca vcca 0 {vcc}
vdda vdda 0 {vdd}
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}
vccb vccb 0 {vcc}
vddb vddb 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}

* STANDBY: high from TSBY0 to TSBY1 in the run; sbyop = 1 holds it high for the standby operating point.
* toff is held high (its value in standby and at a wake), so ten = not(standby) and STANDBY alone gates the tails.
.param sbyop=0
vsb standby 0 pwl(0 {sbyop*vdd} $TSBY0 {sbyop*vdd} $TSBY0E {vdd} $TSBY1 {vdd} $TSBY1E {sbyop*vdd})
vto toff 0 {vdd}
xbias standby toff vbn ten bias_ok vcca vdda 0 bias

* DCO code: band and fine as numbers, one source a bit
.param band=$BAND fine=$FINE
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vf0 f0 0 {vdd*(fine-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}

* the chain
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 vccr vddr 0 dco_core
xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n vccb vddb 0 dco_buf
* out_drv's vbn through an ammeter: its tails' base current, which the bias cell supplies
vbnd vbn vbnd 0
xdrv ckd_p ckd_n vbnd ten clk_p clk_n vccd vddd 0 out_drv

* loads: the PHY's clock tree, 150 fF a side; the TDC's sense-amplifier input on each ph; the counter's
* first-stage clock pairs on ckc
cclkp clk_p 0 150f
cclkn clk_n 0 150f
cph0 ph0 0 15f
cph1 ph1 0 15f
cph2 ph2 0 15f
cph3 ph3 0 15f
cph4 ph4 0 15f
cph5 ph5 0 15f
cckcp ckc_p 0 30f
cckcn ckc_n 0 30f

* Transient analysis has no noise, and a ring of identical stages can sit at its balanced point: a 50 ps,
* 100 uA pulse into p0 at 0.3 ns (as in benches/lib/tune.py) starts it, and another 1 ns after the wake.
ikick 0 p0 pwl(0 0 0.3n 0 0.31n 100u 0.36n 100u 0.37n 0 $TKICK2 0 $TKICK2A 100u $TKICK2B 100u $TKICK2C 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- probe: the ring at the first guess $FINE (benches/drv.py: tune.py's curve, unloaded and at coarser steps),
* 8 cycles from T0; then one step of the fine code toward 3.2 GHz by the curve's relative slope there, $KREL a code
tran $TMAX $TPROBE 0 $TMAX
let dp = v(p0)-v(p3)
meas tran tp1 when dp=0 rise=1 from=$T0
meas tran tp2 when dp=0 rise=9 from=$T0
let fprobe_ghz = 8/(tp2-tp1)/1e9
print fprobe_ghz
let fine_run = floor($FINE + ($FRUN/1e9 - fprobe_ghz)/($KREL*fprobe_ghz) + 0.5)
if fine_run > 255
  let fine_run = 255
end
if fine_run < 0
  let fine_run = 0
end
print fine_run
* a variable, not a vector: the vectors of an analysis are not seen from the next one
set fine_code = $$&fine_run
alterparam fine = $$fine_code
reset

* ---- run: 10 cycles from T0 (the ring has settled 1.5 ns after the kick), standby entry at TSBY0, wake at TSBY1
tran $TMAX $TSTOP 0 $TMAX
let dp = v(p0)-v(p3)
meas tran ta when dp=0 rise=1 from=$T0
meas tran tb when dp=0 rise=$NCYC1 from=$T0
let f_ghz = $NCYC/(tb-ta)/1e9
print f_ghz
meas tran clkp_pp pp v(clk_p) from=$T0 to=$T1
meas tran clkn_pp pp v(clk_n) from=$T0 to=$T1
meas tran ckdp_pp pp v(ckd_p) from=$T0 to=$T1
meas tran ckdn_pp pp v(ckd_n) from=$T0 to=$T1
meas tran ckcp_pp pp v(ckc_p) from=$T0 to=$T1
meas tran ckcn_pp pp v(ckc_n) from=$T0 to=$T1
meas tran p0_pp pp v(p0) from=$T0 to=$T1
meas tran p3_pp pp v(p3) from=$T0 to=$T1
meas tran ph0_pp pp v(ph0) from=$T0 to=$T1
meas tran ph1_pp pp v(ph1) from=$T0 to=$T1
meas tran ph2_pp pp v(ph2) from=$T0 to=$T1
meas tran ph3_pp pp v(ph3) from=$T0 to=$T1
meas tran ph4_pp pp v(ph4) from=$T0 to=$T1
meas tran ph5_pp pp v(ph5) from=$T0 to=$T1
let ph_sum = v(ph0)+v(ph1)+v(ph2)+v(ph3)+v(ph4)+v(ph5)
meas tran ph_sum_avg avg ph_sum from=$T0 to=$T1
* supply currents (into the positive terminal: negative when the block draws)
meas tran i_vccd avg i(vccd) from=$T0 to=$T1
meas tran i_vddd avg i(vddd) from=$T0 to=$T1
meas tran i_vccb avg i(vccb) from=$T0 to=$T1
meas tran i_vddb avg i(vddb) from=$T0 to=$T1
meas tran i_vbnd avg i(vbnd) from=$T0 to=$T1
* standby: ph at its highest through the entry and standby, out_drv's power over the standby's last 5 ns;
* wake: ph at its lowest
let p_drv = v(vccd)*i(vccd)+v(vddd)*i(vddd)
meas tran drv_sby_run avg p_drv from=$TLATE to=$TSBY1
meas tran ph0_sby max v(ph0) from=$TSBY0 to=$TSBY1
meas tran ph1_sby max v(ph1) from=$TSBY0 to=$TSBY1
meas tran ph2_sby max v(ph2) from=$TSBY0 to=$TSBY1
meas tran ph3_sby max v(ph3) from=$TSBY0 to=$TSBY1
meas tran ph4_sby max v(ph4) from=$TSBY0 to=$TSBY1
meas tran ph5_sby max v(ph5) from=$TSBY0 to=$TSBY1
meas tran ph0_wake min v(ph0) from=$TSBY1 to=$TSTOP
meas tran ph1_wake min v(ph1) from=$TSBY1 to=$TSTOP
meas tran ph2_wake min v(ph2) from=$TSBY1 to=$TSTOP
meas tran ph3_wake min v(ph3) from=$TSBY1 to=$TSTOP
meas tran ph4_wake min v(ph4) from=$TSBY1 to=$TSTOP
meas tran ph5_wake min v(ph5) from=$TSBY1 to=$TSTOP
* the ring runs again after the wake
meas tran tw when dp=0 rise=$NCYC1 from=$TSBY1
wrdata drv_run.txt $SAVE

* ---- the ring's top code: band 31, fine 255, 10 cycles from T0 (STANDBY's edge at TSBY0 lies past TTOP)
alterparam band=31
alterparam fine=255
reset
tran $TMAXTOP $TTOP 0 $TMAXTOP
let dp = v(p0)-v(p3)
meas tran ta_top when dp=0 rise=1 from=$T0
meas tran tb_top when dp=0 rise=$NCYC1 from=$T0
let ftop_ghz = $NCYC/(tb_top-ta_top)/1e9
print ftop_ghz
wrdata drv_top.txt $SAVE

* ---- standby operating point: STANDBY high, every tail off, the code of the run
alterparam band=$BAND
alterparam fine = $$fine_code
alterparam sbyop=1
reset
op
wrdata drv_sby.txt $SAVE
quit
.endc
.end
