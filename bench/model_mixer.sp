* model_mixer: mixer Norton current and the TIA with the mixer as its source, LO running
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/midband_rx.sp
.include @ROOT@/spice/tia.sp
.include @ROOT@/bench/ports.inc
.param bw=@BW@

.param ainj=30u

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* one -50 dBm tone 2 B above the LO
Vrf e1 0 dc 0 sin(0 2m {flo+@MIXOFFSET@})
Xrf e1 rf 0 rf_port

* LO at 6.0 GHz, normal mode, tester parked at VICM through 50 ohm
Xlo loi_p loi_n loq_p loq_n 0 lo_port
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* The I inputs are shorted at baseband by 100 nF behind current sense, so the I mixer delivers its
* Norton current; the I TIA stays to hold the DC levels.
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Vsip bbi_inp sip 0
Vsin bbi_inn sin 0
Csi sip sin 100n
Xtia_i bbi_inp bbi_inn bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q bbq_inp bbq_inn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* differential current into the Q TIA inputs at B/2, B, 1.5 B and 5 B, its source the switching Q mixer
Vsinj qinj bbq_inp 0
Iinj1 bbq_inn qinj dc 0 sin(0 {ainj} @INJECT1@)
Iinj2 bbq_inn qinj dc 0 sin(0 {ainj} @INJECT2@)
Iinj3 bbq_inn qinj dc 0 sin(0 {ainj} @INJECT3@)
Iinj4 bbq_inn qinj dc 0 sin(0 {ainj} @INJECT4@)

.option method=gear reltol=1e-3
.save v(rf) i(vsip) i(vsin) i(vsinj) v(bbq_p) v(bbq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settle the gate coupling and the TIA as model_channel does, then a window of 2/B (whole periods
* of every tone)
tran 2.5p @MIXSTOP@ @MIXSETTLE@
linearize
let rf = v(rf)
let ibi = i(vsip) - i(vsin)
let iinj = i(vsinj)
let vodq = v(bbq_p) - v(bbq_n)
wrdata mixer.dat rf ibi iinj vodq
.endc
.end
