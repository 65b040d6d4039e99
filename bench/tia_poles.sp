* tia_poles: mixer source resistance with the LO running, TIA response through the test path
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* run: 1 mixer R_S transient, 2 mixer state, 3 test state, 4 parked
.param run=2
.param loen={run<=2 ? 1 : 0} tsten={run==3 ? 1 : 0}

* the transient drives the TIA inputs from sources, the other runs close the TIAs
.param rdrive={run==1 ? 1m : 1T} rtia={run==1 ? 1T : 1m}
.param vstep=20m iin_i=0 iin_q=0
.csparam step={vstep}

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO at 6.0 GHz (static at its starting levels outside the transient)
Xrf 0 rf 0 rf_port
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* mode pins through 1 kohm, tester pins parked at VICM through 50 ohm
Vloen loen 0 {vdd*loen}
Rloen loen lo_en 1k
Vtsten tsten 0 {vdd*tsten}
Rtsten tsten tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* front end
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front

* TIAs behind current sense, with a differential injection at their inputs. I and Q are
* injected in turn, because both test paths share the tester's 50 ohm.
Vsip bbi_inp sip 0
Vsin bbi_inn sin 0
Vsqp bbq_inp sqp 0
Vsqn bbq_inn sqn 0
Rtip sip tip {rtia}
Rtin sin tin {rtia}
Rtqp sqp tqp {rtia}
Rtqn sqn tqn {rtia}
Iip 0 tip dc 0 ac {iin_i}
Iin 0 tin dc 0 ac {-iin_i}
Iqp 0 tqp dc 0 ac {iin_q}
Iqn 0 tqn dc 0 ac {-iin_q}
Xtia_i tip tin bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q tqp tqn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f              ; output wire, as in midband_rx
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* Mixer R_S drive: the TIA inputs are held at VICM plus or minus half a differential step.
* The I step comes first and the Q step later, so that the pull of each path on the other
* through the LNTA cancels in each difference.
Vdip dip 0 pwl(0 {0.25+vstep/2} 12n {0.25+vstep/2} 12.1n {0.25-vstep/2})
Vdin din 0 pwl(0 {0.25-vstep/2} 12n {0.25-vstep/2} 12.1n {0.25+vstep/2})
Vdqp dqp 0 pwl(0 {0.25+vstep/2} 20n {0.25+vstep/2} 20.1n {0.25-vstep/2})
Vdqn dqn 0 pwl(0 {0.25-vstep/2} 20n {0.25-vstep/2} 20.1n {0.25+vstep/2})
Rdip dip sip {rdrive}
Rdin din sin {rdrive}
Rdqp dqp sqp {rdrive}
Rdqn dqn sqn {rdrive}

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input and output levels of both TIAs in every source state
let k = 1
foreach st mixer test parked
  let k = k + 1
  alterparam run = $&k
  reset
  op
  echo $&v(tip) $&v(tin) $&v(bbi_p) $&v(bbi_n) $&v(tqp) $&v(tqn) $&v(bbq_p) $&v(bbq_n) > op_{$st}.txt
end

* closed-loop transimpedance in the test state
alterparam run = 3
alterparam iin_i = 0.5
reset
ac dec 50 1meg 5g
let vod = v(bbi_p) - v(bbi_n)
let vid = v(tip) - v(tin)
let isrc = i(vsin) - i(vsip)
wrdata zt_i.dat vod vid isrc
alterparam iin_i = 0
alterparam iin_q = 0.5
reset
ac dec 50 1meg 5g
let vod = v(bbq_p) - v(bbq_n)
let vid = v(tqp) - v(tqn)
let isrc = i(vsqn) - i(vsqp)
wrdata zt_q.dat vod vid isrc

* mixer R_S per side from 4 ns windows of whole LO periods before and after each step
alterparam run = 1
alterparam iin_q = 0
reset
save i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 2.5p 28n 7n
meas tran ip1 avg i(vsip) from=8n to=12n
meas tran in1 avg i(vsin) from=8n to=12n
meas tran ip2 avg i(vsip) from=16n to=20n
meas tran in2 avg i(vsin) from=16n to=20n
meas tran qp2 avg i(vsqp) from=16n to=20n
meas tran qn2 avg i(vsqn) from=16n to=20n
meas tran qp3 avg i(vsqp) from=24n to=28n
meas tran qn3 avg i(vsqn) from=24n to=28n
let rs_i = -2 * step / ((ip1 - in1) - (ip2 - in2))
let rs_q = -2 * step / ((qp2 - qn2) - (qp3 - qn3))
echo $&rs_i $&rs_q > rs_mixer.txt
.endc
.end
