* mode_ac: test-path response of the channel in every baseband mode
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port idle, LO static, test mode through 1 kohm
Xrf 0 rf 0 rf_port
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50
Rloen 0 lo_en 1k
Rtsten vdd tst_en 1k

* tester, 50 ohm at VICM, differential ac
Vtp tp 0 dc 0.25 ac 0.5
Vtn tn 0 dc 0.25 ac 0.5 180
Rtp tp tst_p 50
Rtn tn tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* The test-mode operating point only converges through ngspice's transient fallback without a
* shunt, which ngspice adds from every node to ground at 1e12 ohm.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each mode from B/2 to 5 B
foreach mode 20 40 80
  alterparam bw = $mode
  reset
  op
  let fstart = $mode * 0.5e6
  let fstop = $mode * 5e6
  ac lin 181 $&fstart $&fstop
  let tst = v(tst_p) - v(tst_n)
  let bbi_p = v(bbi_p)
  let bbi_n = v(bbi_n)
  let bbq_p = v(bbq_p)
  let bbq_n = v(bbq_n)
  wrdata testmode_bw{$mode}.dat tst bbi_p bbi_n bbq_p bbq_n
end
.endc
.end
