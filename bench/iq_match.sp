* iq_match: I/Q gain mismatch of the transconductors and the test-mode baseband
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param tmode=0

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port, small signal only in the normal-mode run
Vrf e1 0 dc 0 ac {1-tmode}
Xrf e1 rf 0 rf_port

* LO static, P phases on
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* mode pins, static through 1 kohm
Vloen loen 0 {vdd*(1-tmode)}
Vtsten tsten 0 {vdd*tmode}
Rloen loen lo_en 1k
Rtsten tsten tst_en 1k

* tester, 50 ohm at VICM, differential ac in the test-mode run
Vtp tp 0 dc 0.25 ac {0.5*tmode}
Vtn tn 0 dc 0.25 ac {0.5*tmode} 180
Rtp tp tst_p 50
Rtn tn tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* untrimmed output offset, normal mode with the LO static
op
let offset_i = abs(v(bbi_p) - v(bbi_n))
let offset_q = abs(v(bbq_p) - v(bbq_n))
let offset = 1e3 * (offset_i > offset_q ? offset_i : offset_q)
echo "offset_mv = $&offset"

* transconductor currents at 6.02 GHz, taken as the voltage across the equal coupling capacitors
ac lin 3 6.01e9 6.03e9
let ii = v(xdut.xfront.xcore.di) - v(xdut.xfront.xcore.rfi)
let iq = v(xdut.xfront.xcore.dq) - v(xdut.xfront.xcore.rfq)
wrdata gm.dat ii iq

* test-mode baseband at 20 MHz
alterparam tmode=1
reset
ac lin 3 19e6 21e6
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata tm.dat bbi_p bbi_n bbq_p bbq_n
.endc
.end
