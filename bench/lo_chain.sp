* lo_chain: switch gate levels, duty and overlap with the LO at 6.0 GHz
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO at 6.0 GHz
Xrf 0 rf 0 rf_port
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* normal mode through 1 kohm
Vloen loen 0 {vdd}
Vtsten tsten 0 0
Rloen loen lo_en 1k
Rtsten tsten tst_en 1k

* tester pins parked at VICM through 50 ohm
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* front end with the LNTA loop closed
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front

* hold the TIA inputs at VICM and give the TIA sinks a load
Vhip bbi_inp 0 0.25
Vhin bbi_inn 0 0.25
Vhqp bbq_inp 0 0.25
Vhqn bbq_inn 0 0.25
Rsink_i vdd ib_tiai 1k
Rsink_q vdd ib_tiaq 1k

* Start each coupling capacitor near the charge it holds with the LO running. Otherwise that
* charge moves through the bias resistors into VGB, whose 2 pF recover through the replica with a
* time constant near 30 ns. The start level is VGB less VDD/2 (the driver mean), raised by the
* drop of the gate mean below VGB that a first short run shows (lift).
.param vgb0=0.88 lift=0
.ic v(xfront.xcore.gip)={vgb0-vdd/2+lift} v(xfront.xcore.gin)={vgb0-vdd/2+lift}
.ic v(xfront.xcore.gqp)={vgb0-vdd/2+lift} v(xfront.xcore.gqn)={vgb0-vdd/2+lift} v(xfront.vgb)={vgb0}

.option method=gear reltol=1e-4
.save v(xfront.xcore.gip) v(xfront.xcore.gin) v(xfront.xcore.gqp) v(xfront.xcore.gqn) v(xfront.vgb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take VGB from the operating point with the LO static
op
let vgb_op = v(xfront.vgb)
set vgb_static = $&vgb_op
alterparam vgb0 = $vgb_static
reset

* read the gate mean over the second LO period
tran 1p 0.33333n 0.16667n
let gate_area = integ(v(xfront.xcore.gip))
let gate_mean = gate_area[length(gate_area)-1] / (time[length(time)-1] - time[0])
let lift = $vgb_static - gate_mean
alterparam lift = $&lift
reset

* Let the gate coupling settle for 16 ns, eight of its 2 ns time constants, then record
* six whole LO periods on a 1 ps grid.
tran 1p 17n 16n
linearize
let gip = v(xfront.xcore.gip)
let gin = v(xfront.xcore.gin)
let gqp = v(xfront.xcore.gqp)
let gqn = v(xfront.xcore.gqn)
let vgb = v(xfront.vgb)
wrdata lo_chain.dat gip gin gqp gqn vgb
.endc
.end
