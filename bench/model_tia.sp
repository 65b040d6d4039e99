* model_tia: TIA response through the test path
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/midband_rx.sp
.include @ROOT@/spice/tia.sp
.include @ROOT@/bench/ports.inc
.param bw=@BW@

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO static
Xrf 0 rf 0 rf_port
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* test mode, tester EMF differential through 50 ohm at VICM
Rloen 0 lo_en 1k
Rtsten vdd tst_en 1k
Vtp tp 0 dc 0.25 ac 0.5
Vtn tn 0 dc 0.25 ac 0.5 180
Rtp tp tst_p 50
Rtn tn tst_n 50

* channel with the TIA inputs behind current sense
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Vsip bbi_inp tip 0
Vsin bbi_inn tin 0
Vsqp bbq_inp tqp 0
Vsqn bbq_inn tqn 0
Xtia_i tip tin bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q tqp tqn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, kept for the level check
op
echo $&v(tip) $&v(tin) $&v(bbi_p) $&v(bbi_n) $&v(tqp) $&v(tqn) $&v(bbq_p) $&v(bbq_n) > levels.txt

ac dec 50 1meg 1g
let tst = v(tp) - v(tn)
let vid = v(tip) - v(tin)
let idiff = i(vsip) - i(vsin)
let vod = v(bbi_p) - v(bbi_n)
wrdata tia_i.dat tst vid idiff vod
let vid = v(tqp) - v(tqn)
let idiff = i(vsqp) - i(vsqn)
let vod = v(bbq_p) - v(bbq_n)
wrdata tia_q.dat tst vid idiff vod
.endc
.end
