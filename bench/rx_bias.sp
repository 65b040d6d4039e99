* rx_bias: inverter currents of the schematic core
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO static with the P phases high
Xrf 0 rf 0 rf_port
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* normal mode through 1 kohm, tester pins parked at VICM
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.control
set num_threads=1

* Device currents by instance name exist only in the schematic, because extraction renumbers
* devices, so this bench runs with --schematic alone.
op
let i_fb = 1e3 * @n.xdut.xfront.xcore.xfb.xmn.nsg13_lv_nmos[ids]
let i_gmi = 0
let i_gmq = 0
let k = 1
while k le 8
  let i_gmi = i_gmi + 1e3 * @n.xdut.xfront.xcore.xgi.xmn{$&k}.nsg13_lv_nmos[ids]
  let i_gmq = i_gmq + 1e3 * @n.xdut.xfront.xcore.xgq.xmn{$&k}.nsg13_lv_nmos[ids]
  let k = k + 1
end
echo "i_lnta_fb_ma = $&i_fb"
echo "i_lnta_gm_i_ma = $&i_gmi"
echo "i_lnta_gm_q_ma = $&i_gmq"
.endc
.end
