* mode_step: test-mode channel stepped through every change of baseband mode
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* The modes run default, BW20, default, BW80, BW20, BW80, default, which makes each of the six
* changes once. Each is held for 1 us, far beyond the TIA's own settling, because the output
* common mode keeps a tail of a few tens of uV with a time constant near 0.4 us after a BW80
* change. With 400 ns dwells the end levels moved enough to read the slowest change 3 ns early.
.param tdwell=1u tedge=100p
.param vtest=5m
.csparam tstop={7*tdwell}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO static, test mode through 1 kohm
Xrf 0 rf 0 rf_port
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50
Rloen 0 lo_en 1k
Rtsten vdd tst_en 1k

* Mode lines as rx_ctrl drives them, through 1 kohm with 100 ps edges. Both lines switch on the
* same instant between BW20 and BW80.
Vbw20 bw20s 0 pwl(0 0 {tdwell} 0 {tdwell+tedge} {vdd} {2*tdwell} {vdd} {2*tdwell+tedge} 0
+ {4*tdwell} 0 {4*tdwell+tedge} {vdd} {5*tdwell} {vdd} {5*tdwell+tedge} 0)
Vbw80 bw80s 0 pwl(0 0 {3*tdwell} 0 {3*tdwell+tedge} {vdd} {4*tdwell} {vdd} {4*tdwell+tedge} 0
+ {5*tdwell} 0 {5*tdwell+tedge} {vdd} {6*tdwell} {vdd} {6*tdwell+tedge} 0)
Rbw20 bw20s bw20 1k
Rbw80 bw80s bw80 1k

* Tester at VICM through 50 ohm with a static differential level of 2 vtest, which every mode
* passes at the same gain R_F. The post's settling band is a fraction of the output level.
Vtp tp 0 {0.25+vtest}
Vtn tn 0 {0.25-vtest}
Rtp tp tst_p 50
Rtn tn tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* The test-mode operating point only converges through ngspice's transient fallback without a
* shunt, which ngspice adds from every node to ground at 1e12 ohm. At ff_cold with reltol 1e-4 it
* also needs more than the default 100 Newton iterations for its gmin stepping.
.option rshunt=1e12 itl1=1000
.option method=gear reltol=1e-4
.save v(vdd) v(bw20) v(bw80) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* seven dwells from the operating point
tran 0.2n $&tstop
let vdd = v(vdd)
let bw20 = v(bw20)
let bw80 = v(bw80)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata mode_step.dat vdd bw20 bw80 bbi_p bbi_n bbq_p bbq_n
.endc
.end
