* lo_off: mixer gates and VGB after LO_EN falls
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

.param toff=20n

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO running
Xrf 0 rf 0 rf_port
Xlo loi_p loi_n loq_p loq_n 0 lo_port

* LO_EN falls at toff through 1 kohm with a 50 ps edge, test path stays off
Vloen loen 0 pwl(0 {vdd} {toff} {vdd} {toff+50p} 0)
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
.save v(lo_en) v(xdut.xfront.vgb) v(xdut.xfront.vicm) v(xdut.xfront.xcore.gip) v(xdut.xfront.xcore.gin)
+ v(xdut.xfront.xcore.gqp) v(xdut.xfront.xcore.gqn)

.control
set num_threads=1
op
let vicm = v(xdut.xfront.vicm)
echo "vicm_v = $&vicm"

* switch off: gate less than 0.2 V above the switch source at VICM
let vth = vicm + 0.2
set vth = "$&vth"

* 20 ns with the LO running, then 100 ns after LO_EN falls
tran 2.5p 120n
meas tran vgb_on_v avg v(xdut.xfront.vgb) from=10n to=20n
meas tran t_vgb when v(xdut.xfront.vgb)=0.05 fall=last
meas tran t_gip when v(xdut.xfront.xcore.gip)=$vth fall=last
meas tran t_gin when v(xdut.xfront.xcore.gin)=$vth fall=last
meas tran t_gqp when v(xdut.xfront.xcore.gqp)=$vth fall=last
meas tran t_gqn when v(xdut.xfront.xcore.gqn)=$vth fall=last
meas tran gate_end_v max v(xdut.xfront.xcore.gip) from=110n to=120n

* latest gate to fall, in ns after LO_EN
let t_gate = t_gip
if t_gin > t_gate
  let t_gate = t_gin
end
if t_gqp > t_gate
  let t_gate = t_gqp
end
if t_gqn > t_gate
  let t_gate = t_gqn
end
let vgb_off = (t_vgb - 20n) * 1e9
let gate_off = (t_gate - 20n) * 1e9
echo "vgb_off_ns = $&vgb_off"
echo "gate_off_ns = $&gate_off"
.endc
.end
