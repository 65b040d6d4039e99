* lnta_loop: LNTA shunt-feedback loop gain
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* set the injection amplitudes, one run each
.param vinj=0 iinj=0

* power the channel and its reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* terminate the RF port and hold the LO static with the P phases high
Xrf 0 rf 0 rf_port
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

* build the channel with the LNTA feedback open, both TIAs and their loads
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fba fbb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Xtia_i bbi_inp bbi_inn bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q bbq_inp bbq_inn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f              ; output wire, as in midband_rx
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* insert the double-injection probe, FBA driving and FBB loading
Vmy fba brk 0
Iinj 0 brk dc 0 ac {iinj}
Vinj brk fbb dc 0 ac {vinj}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject a voltage
alterparam vinj = 1
reset
ac dec 50 1meg 50g
let vx_run = v(fbb)
let vy_run = v(fba)
set vplot = $curplot

* inject a current, both currents taken along the loop
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 50 1meg 50g
let vx = {$vplot}.vx_run
let vy = {$vplot}.vy_run
let ix = i(vinj)
let iy = i(vmy)
wrdata lnta_fb.dat vx vy ix iy
.endc
.end
