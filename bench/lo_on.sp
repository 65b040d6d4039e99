* lo_on: conversion gain recovery after LO_EN rises
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param arf=2m
.param ton=5n
.param tstop=85n
.csparam tstop={tstop}

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF tone at +20 MHz, -50 dBm available
Vt20 e1 0 dc 0 sin(0 {arf} {flo+20e6})
Xrf e1 rf 0 rf_port

* LO at 6.0 GHz from the start
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* LO_EN low from the operating point, rising at ton through 1 kohm with a 50 ps edge
* The operating point with LO_EN low converges only through ngspice's transient op. The outputs
* then move by less than 10 uV in the first nanosecond, so a short hold is enough.
Vloen loen 0 pwl(0 0 {ton} 0 {ton+50p} {vdd})
Rloen loen lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-4
.save v(lo_en) v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.xfront.vgb)
+ v(xdut.xfront.xcore.gip) v(xdut.xfront.xcore.gin) v(xdut.xfront.xcore.gqp) v(xdut.xfront.xcore.gqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* off state from the operating point, then the LO_EN edge
tran 2.5p $&tstop
linearize
let lo_en = v(lo_en)
let rf = v(rf)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
let vgb = v(xdut.xfront.vgb)
let gip = v(xdut.xfront.xcore.gip)
let gin = v(xdut.xfront.xcore.gin)
let gqp = v(xdut.xfront.xcore.gqp)
let gqn = v(xdut.xfront.xcore.gqn)
wrdata recovery.dat lo_en rf bbi_p bbi_n bbq_p bbq_n vgb gip gin gqp gqn
.endc
.end
