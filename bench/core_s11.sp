* core_s11: input match of the drawn core alone, LO static
.include ../spice/tia.sp
.include ../spice/tia_ota.sp
.include ../spice/tia_net.sp
.include ports.inc

* supply
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines

* drive the RF pin from a unit source behind 50 ohm, pad and shunt inductor
Vrf vs 0 dc 0 ac 1
Xrf vs rf 0 rf_port

* LO static at the lo_drv inputs, P phases high, through 50 ohm
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* bias references as the bias block gives them: 50 and 65 uA sinks, VGB behind 10 kohm
Ifb ib_fb 0 50u
Rfb ib_fb 0 1Meg
Igm ib_gm 0 65u
Rgm ib_gm 0 1Meg
Vgb vgbs 0 0.87
Rgb vgbs vgb 10k
Cgb vgb 0 2p

* drawn core with the LNTA feedback joined, tap ports left open
Xcore rf fb fb loi_p loi_n loq_p loq_n mip min mqp mqn tap_i tap_q ib_fb ib_gm vgb vdd 0 rx_core

* TIAs as the mixer load, with their VOCM and bias sinks from bench sources
Vocm vocms 0 0.55
Rocm vocms vocm 10k
Cocm vocm 0 1p
Iti ib_i 0 50u
Rti ib_i 0 1Meg
Itq ib_q 0 50u
Rtq ib_q 0 1Meg
Xtia_i mip min bbi_p bbi_n vocm ib_i bw20 bw80 vdd 0 tia
Xtia_q mqp mqn bbq_p bbq_n vocm ib_q bw20 bw80 vdd 0 tia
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
