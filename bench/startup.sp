* startup: supply ramp, then release from outputs forced to VDD
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param forced=0

* supply and reference, ramped over 1 us unless the forced start is run
Vdd vdd 0 pwl(0 {vdd*forced} 1u {vdd})
Iref vdd iref pwl(0 {50u*forced} 1u 50u)
Riref vdd iref 1Meg
Xbw bw20 bw80 vdd 0 mode_lines

* RF port idle, LO static (P phases high)
Xrf 0 rf 0 rf_port
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Rtp tpin tst_p 50
Rtn tpin tst_n 50
Vtpin tpin 0 0.25

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* external pull-up holding every output at VDD until 1 ns in the forced start
Vforce force 0 pwl(0 {forced} 1n 0)
Sip bbi_p vdd force 0 hold
Sin bbi_n vdd force 0 hold
Sqp bbq_p vdd force 0 hold
Sqn bbq_n vdd force 0 hold
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12

.option method=gear reltol=1e-4
.save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n) v(xdut.xfront.vicm) v(xdut.vocm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply ramp from zero
tran 5n 10u uic
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
let vicm = v(xdut.xfront.vicm)
wrdata start_ramp.dat bbi_p bbi_n bbq_p bbq_n vicm

* outputs held at VDD, then released
alterparam forced=1
reset
tran 5n 10u
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
let vicm = v(xdut.xfront.vicm)
wrdata start_forced.dat bbi_p bbi_n bbq_p bbq_n vicm
.endc
.end
