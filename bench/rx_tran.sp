* rx_tran: three-tone conversion transient and test-mode response
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param arf=2m
.param tmode=0

* Tones at B/2, B and 5 B of the baseband mode (20, 40 and 200 MHz in the default mode). The
* window after 50 ns of settling is one period of B/2.
.param fref={bw*0.5e6} fdroop={bw*1e6} freject={bw*5e6}
.csparam tsettle=50n
.csparam tstop={50n + 2/(bw*1e6)}
.csparam fref={bw*0.5e6}
.csparam freject={bw*5e6}

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF tones -50 dBm available each
Vtref e1 0 dc 0 sin(0 {arf} {flo+fref})
Vtdroop e2 e1 dc 0 sin(0 {arf} {flo+fdroop})
Vtreject e3 e2 dc 0 sin(0 {arf} {flo+freject})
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

.option method=gear reltol=1e-3
.save v(vdd) v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(tst_p) v(tst_n) i(vdd) v(xdut.xfront.vicm) v(xdut.xfront.xcore.gip)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal mode
op
let vicm_rf = v(xdut.xfront.vicm)
echo "vicm_rf_v = $&vicm_rf"
* settle, then the window
tran 2.5p $&tstop $&tsettle
meas tran idd_avg avg i(vdd) from=$&tsettle to=$&tstop
meas tran vdd_avg avg v(vdd) from=$&tsettle to=$&tstop
let power = -idd_avg*vdd_avg*1e3
echo "power_mw = $&power"
meas tran gate_high_v max v(xdut.xfront.xcore.gip) from=$&tsettle to=$&tstop
meas tran gate_low_v min v(xdut.xfront.xcore.gip) from=$&tsettle to=$&tstop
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
ac lin 181 $&fref $&freject
let tst = v(tst_p) - v(tst_n)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata testmode.dat tst bbi_p bbi_n bbq_p bbq_n
.endc
.end
