* iq_match: I/Q gain mismatch of the transconductors and the test-mode baseband
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param tmode=0

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port: a -50 dBm tone at 6.1 GHz for the transient, unit ac for the static run
Vrf e1 0 dc 0 ac {1-tmode} sin(0 {2m*(1-tmode)} 6.1e9)
Xrf e1 rf 0 rf_port

* LO at 6.0 GHz; static at its starting levels in the .ac runs
Xlo loi_p loi_n loq_p loq_n 0 lo_port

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

.option method=gear reltol=1e-4
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.xfront.xcore.di) v(xdut.xfront.xcore.rfi) v(xdut.xfront.xcore.dq) v(xdut.xfront.xcore.rfq)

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

* Measure each transconductor current with the mixers switching, as the voltage across its
* coupling capacitor (I and Q capacitors are drawn equal). With the LO static both switches
* sit at VGB near threshold, a state the mixer never has, which magnifies switch mismatch.
* 20 ns settle the gate coupling; the 10 ns window holds whole periods of 6.0 and 6.1 GHz.
tran 2.5p 30n 20n
linearize
let ii = v(xdut.xfront.xcore.di) - v(xdut.xfront.xcore.rfi)
let iq = v(xdut.xfront.xcore.dq) - v(xdut.xfront.xcore.rfq)
wrdata gm.dat ii iq

* same ratio from the .ac with the LO static, for reading
ac lin 3 6.01e9 6.03e9
let ii = v(xdut.xfront.xcore.di) - v(xdut.xfront.xcore.rfi)
let iq = v(xdut.xfront.xcore.dq) - v(xdut.xfront.xcore.rfq)
wrdata gm_static.dat ii iq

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
