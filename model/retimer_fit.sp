* SUSTEP model bench: the retimer's delays for the behavioural retimer (model/retimer.sp), as the loop clocks it.
* Template: model/run.py fills in @HEADER, @NETLIST, @OPTIONS, @RSHUNT, @TMAX, @BIAS (benches/lib/bias_ideal.sp),
* @QPER and @QHI (q0's period, the DCO's at N = 32 doubled, and its high time less an edge) and @VH (VDD/2).
* The retimer cell with vbn from the ideal bias fixture, from a power-up (every node at 0 V, 'uic': the operating
* point of the retimer with separate master and slave tails failed at slow, docs/failures.md) with the supplies
* switched on at time 0 (ramped, the fixture's ideal current source ran away, or its vbn forward-biased the tails
* into a VCC still at 0); ten rises at 32 ns, bias_ok at 50 ns; fref_buf 100 MHz CMOS; q0c an ideal CML square,
* 30 ps edges. Printed: RT ckr_cml ckr ckrd, the times of the first rising crossings after 70 ns of ckr_cml_p -
* ckr_cml_n, of ckr and of ckrd at VDD/2 (model/run.py finds the q0 edge that took FREF: the last before
* ckr_cml's); and RTF the same for the falling edges after 75 ns.
.include @HEADER
.include @NETLIST
.include @BIAS
@RSHUNT
vvdd VDD 0 {vdd}
vvcc VCC 0 {vcc}
xbi vbn VDD 0 bias_ideal
vten ten 0 pwl(0 0 32n 0 32.05n {vdd})
vbok bias_ok 0 pwl(0 0 50n 0 50.05n {vdd})
vfr fref_buf 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
vqp q0c_p 0 pulse({vcc - 0.4} {vcc} 0.1n 30p 30p @QHI @QPER)
vqn q0c_n 0 pulse({vcc} {vcc - 0.4} 0.1n 30p 30p @QHI @QPER)
vck8 ckv8 0 0
xrt fref_buf q0c_p q0c_n ckv8 bias_ok vbn ten ckr_cml_p ckr_cml_n ckr ckrd VCC VDD 0 retimer
* the counter's register and wire on ckr_cml, the logic's inputs on ckr and ckrd (as in benches/retimer.py)
clp ckr_cml_p 0 10f
cln ckr_cml_n 0 10f
clk ckr 0 3f
cld ckrd 0 3f
.control
set num_threads=1
@OPTIONS
tran 2p 80n 0 @TMAX uic
let dq = v(q0c_p)-v(q0c_n)
let dc = v(ckr_cml_p)-v(ckr_cml_n)
let tc = -1
let tk = -1
let td = -1
let uc = -1
let uk = -1
let ud = -1
meas tran tc when dc=0 rise=1 from=70n
meas tran tk when v(ckr)=@VH rise=1 from=70n
meas tran td when v(ckrd)=@VH rise=1 from=70n
meas tran uc when dc=0 fall=1 from=75n
meas tran uk when v(ckr)=@VH fall=1 from=75n
meas tran ud when v(ckrd)=@VH fall=1 from=75n
echo "RT $&tc $&tk $&td"
echo "RTF $&uc $&uk $&ud"
quit
.endc
.end
