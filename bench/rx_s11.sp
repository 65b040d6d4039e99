* rx_s11: input match with the LO held static
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* power the channel and its reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* drive the RF pin from a unit source behind 50 ohm
Vrf vs 0 dc 0 ac 1
Xrf vs rf 0 rf_port

* hold the LO static with the P phases high
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* set normal mode through 1 kohm
Vloen loen 0 {vdd}
Vtsten tsten 0 0
Rloen loen lo_en 1k
Rtsten tsten tst_en 1k

* park the tester pins at VICM through 50 ohm
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* load the channel
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep 4 to 8 GHz in 50 MHz steps so that 5.2, 6.0 and 6.8 GHz are grid points
ac lin 81 4e9 8e9
let vs = v(vs)
let vpin = v(rf)
wrdata s11.dat vs vpin
.endc
.end
