* iq_switch: I/Q transconductor currents with the mixers switching
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port: a -50 dBm tone at 6.1 GHz
Vrf e1 0 dc 0 sin(0 2m 6.1e9)
Xrf e1 rf 0 rf_port

* LO at 6.0 GHz
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* normal mode, static through 1 kohm
Vloen loen 0 {vdd}
Vtsten tsten 0 0
Rloen loen lo_en 1k
Rtsten tsten tst_en 1k

* tester pins parked at VICM through 50 ohm
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-4
.save v(xdut.xfront.xcore.di) v(xdut.tap_i) v(xdut.xfront.xcore.dq) v(xdut.tap_q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read each transconductor current as the voltage across its coupling capacitor, whose I and Q
* copies are drawn equal. 20 ns settle the gate coupling, and the 10 ns window holds whole
* periods of 6.0 and 6.1 GHz.
tran 2.5p 30n 20n
linearize
let ii = v(xdut.xfront.xcore.di) - v(xdut.tap_i)
let iq = v(xdut.xfront.xcore.dq) - v(xdut.tap_q)
wrdata gm_switch.dat ii iq
.endc
.end
