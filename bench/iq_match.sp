* iq_match: I/Q gain mismatch of the transconductors and the test-mode baseband
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param tmode=0

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port, unit ac in normal mode
Vrf e1 0 dc 0 ac {1-tmode}
Xrf e1 rf 0 rf_port

* LO static with the P phases high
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

* channel with both TIAs; each mixer RF tap is held at AC ground at its own DC level
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Vsi tap_i gnd_i 0
Vsq tap_q gnd_q 0
Cgi gnd_i 0 10n
Cgq gnd_q 0 10n
Xtia_i bbi_inp bbi_inn bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q bbq_inp bbq_inn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f              ; output wire, as in midband_rx
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* untrimmed output offset, normal mode with the LO static, worse of I and Q
op
let offset_i = abs(v(bbi_p) - v(bbi_n))
let offset_q = abs(v(bbq_p) - v(bbq_n))
let offset = 1e3 * ((offset_i ge offset_q) * offset_i + (offset_i lt offset_q) * offset_q)
echo "offset_mv = $&offset"

* transconductor currents into the taps at 6.02 GHz
ac lin 3 6.01e9 6.03e9
let ii = i(vsi)
let iq = i(vsq)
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
