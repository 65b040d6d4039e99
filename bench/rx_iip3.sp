* rx_iip3: out-of-band two-tone intermodulation at +180 and +340 MHz
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* -50 dBm reference tone, -25 dBm blockers (available power)
.param aref=2m ablk=35.6m

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF tones. The reference sits at the image, LO - 20 MHz, so that I + jQ
* separates it from the IM3 product at LO + 20 MHz in the same run.
Vt20 e1 0 dc 0 sin(0 {aref} {flo-20e6})
Vt180 e2 e1 dc 0 sin(0 {ablk} {flo+180e6})
Vt340 e3 e2 dc 0 sin(0 {ablk} {flo+340e6})
Xrf e3 rf 0 rf_port

* LO at 6.0 GHz and normal mode
Xlo loi_p loi_n loq_p loq_n 0 lo_port
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtpin tpin 0 0.25
Rtp tpin tst_p 50
Rtn tpin tst_n 50

* device and loads
Xdut rf loi_p loi_n loq_p loq_n bbi_p bbi_n bbq_p bbq_n tst_p tst_n lo_en tst_en bw20 bw80 iref vdd 0 midband_rx
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-4
.save v(rf) v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reference and both blockers
tran 2.5p 150n 100n
linearize
let rf = v(rf)
let bbi_p = v(bbi_p)
let bbi_n = v(bbi_n)
let bbq_p = v(bbq_p)
let bbq_n = v(bbq_n)
wrdata iip3.dat rf bbi_p bbi_n bbq_p bbq_n
.endc
.end
