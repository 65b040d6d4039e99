* rx_tran: three-tone conversion transient and test-mode response
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param arf=2m
.param tmode=0

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF tones at +20, +40 and +200 MHz, -50 dBm available each
Vt20 e1 0 dc 0 sin(0 {arf} {flo+20e6})
Vt40 e2 e1 dc 0 sin(0 {arf} {flo+40e6})
Vt200 e3 e2 dc 0 sin(0 {arf} {flo+200e6})
Xrf e3 rf 0 rf_port

* LO at 6.0 GHz
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* mode pins, static through 1 kohm
Vloen loen 0 {vdd*(1-tmode)}
Vtsten tsten 0 {vdd*tmode}
Rloen loen lo_en 1k
Rtsten tsten tst_en 1k

* tester, 50 ohm at VICM, differential ac for the test-mode run
Vtp tp 0 dc 0.25 ac 0.5
Vtn tn 0 dc 0.25 ac 0.5 180
Rtp tp tst_p 50
Rtn tn tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-4
.save v(vdd) v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(tst_p) v(tst_n) i(vdd) v(xdut.xfront.vicm) v(xdut.xfront.xcore.gip)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal mode
op
let vicm_rf = v(xdut.xfront.vicm)
echo "vicm_rf_v = $&vicm_rf"
* settle 100 ns, then a 50 ns window (one period of 20 MHz)
tran 2.5p 150n 100n
meas tran idd_avg avg i(vdd) from=100n to=150n
meas tran vdd_avg avg v(vdd) from=100n to=150n
let power = -idd_avg*vdd_avg*1e3
echo "power_mw = $&power"
meas tran gate_high_v max v(xdut.xfront.xcore.gip) from=100n to=150n
meas tran gate_low_v min v(xdut.xfront.xcore.gip) from=100n to=150n
linearize
let rf = v(rf)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata tones.dat rf bbi_p bbi_n bbq_p bbq_n

* test mode
alterparam tmode=1
reset
op
let vicm_tm = v(xdut.xfront.vicm)
echo "vicm_tm_v = $&vicm_tm"
ac lin 181 20e6 200e6
let tst = v(tst_p) - v(tst_n)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata testmode.dat tst bbi_p bbi_n bbq_p bbq_n
.endc
.end
