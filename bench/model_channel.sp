* model_channel: channel conversion gain at B/2, B and 5 B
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

* RF tones at B/2, B and 5 B above the LO, -50 dBm available each, as in rx_tran
Vt1 e1 0 dc 0 sin(0 2m {flo+@TONE1@})
Vt2 e2 e1 dc 0 sin(0 2m {flo+@TONE2@})
Vt3 e3 e2 dc 0 sin(0 2m {flo+@TONE3@})
Xrf e3 rf 0 rf_port

* LO at 6.0 GHz, normal mode, tester parked at VICM through 50 ohm
Xlo loi_p loi_n loq_p loq_n 0 lo_port
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-3
.save v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle, then a window of 2/B (whole periods of every tone)
tran 2.5p @STOP@ @SETTLE@
linearize
let rf = v(rf)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata tones.dat rf bbi_p bbi_n bbq_p bbq_n
.endc
.end
