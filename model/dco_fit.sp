* SUSTEP model bench: the DCO's period and ring-phase crossings at a list of codes, as the loop has the ring
* (dco_core with dco_buf and the bias cell, the loop deck's simulator settings: benches/lib/tune.py).
* Template: model/run.py fills in @HEADER, @NETLIST, @OPTIONS, @RSHUNT, @TMAX, @TSTOP, @TEMP (C) and @CODES
* (code = 1000*band + fine).
* For each code one transient: the first and seventh rises of ph0 - ph3 after 1.5 ns give the period (six
* cycles; from 1.5 ns on the period is within 0.01% of the one over 5 to 9 ns, typ, band 25), and the first
* rising and falling crossings of the three buffered pairs ph(k) - ph(k+3) after the first give the TDC's
* thresholds. Printed as: RES code temp ta tb r1 r2 f0 f1 f2 (seconds; -1 where a crossing was not found), then
* tp = tb - ta with 12 digits (echo gives 6, 5 ppm of a period; meas keeps 7 of each crossing, 0.1 ppm).
.include @HEADER
.include @NETLIST
@RSHUNT
.param code=16128
vvdd VDD 0 {vdd}
vvcc VCC 0 {vcc}
* tails on at the operating point (no latch in this deck)
vsb standby 0 0
vto toff 0 0
xbias standby toff vbn ten bias_ok VCC VDD 0 bias
* band and fine code bits at CMOS levels
vb0 b0 0 {vdd*(floor(floor(code/1000)/1)%2)}
vb1 b1 0 {vdd*(floor(floor(code/1000)/2)%2)}
vb2 b2 0 {vdd*(floor(floor(code/1000)/4)%2)}
vb3 b3 0 {vdd*(floor(floor(code/1000)/8)%2)}
vb4 b4 0 {vdd*(floor(floor(code/1000)/16)%2)}
vf0 f0 0 {vdd*(floor((code%1000)/1)%2)}
vf1 f1 0 {vdd*(floor((code%1000)/2)%2)}
vf2 f2 0 {vdd*(floor((code%1000)/4)%2)}
vf3 f3 0 {vdd*(floor((code%1000)/8)%2)}
vf4 f4 0 {vdd*(floor((code%1000)/16)%2)}
vf5 f5 0 {vdd*(floor((code%1000)/32)%2)}
vf6 f6 0 {vdd*(floor((code%1000)/64)%2)}
vf7 f7 0 {vdd*(floor((code%1000)/128)%2)}
xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 vbn ten p0 p1 p2 p3 p4 p5 VCC VDD 0 dco_core
xbuf p0 p1 p2 p3 p4 p5 vbn ten ph0 ph1 ph2 ph3 ph4 ph5 ckc_p ckc_n ckd_p ckd_n VCC VDD 0 dco_buf
* start-up kick: a transient has no noise; the first five cycles (amplitude still growing) are not counted
ikick 0 p0 pulse(0 100u 0.3n 10p 10p 50p 1)
.control
set num_threads=1
@OPTIONS
set numdgt=12
foreach c @CODES
  alterparam code=$c
  reset
  option temp=@TEMP
  tran 2p @TSTOP 0 @TMAX
  let d0 = v(ph0)-v(ph3)
  let d1 = v(ph1)-v(ph4)
  let d2 = v(ph2)-v(ph5)
  let ta = -1
  let tb = -1
  let r1 = -1
  let r2 = -1
  let f0 = -1
  let f1 = -1
  let f2 = -1
  meas tran ta when d0=0 rise=1 from=1.5n
  meas tran tb when d0=0 rise=7 from=1.5n
  meas tran r1 when d1=0 rise=1 from=$&ta
  meas tran r2 when d2=0 rise=1 from=$&ta
  meas tran f0 when d0=0 fall=1 from=$&ta
  meas tran f1 when d1=0 fall=1 from=$&ta
  meas tran f2 when d2=0 fall=1 from=$&ta
  echo "RES $c @TEMP $&ta $&tb $&r1 $&r2 $&f0 $&f1 $&f2"
  let tp = tb - ta
  print tp
  destroy all
end
quit
.endc
.end
