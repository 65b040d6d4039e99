* model_mixer: baseband short-circuit current per pin volt with the LO running
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/midband_rx.sp
.include @ROOT@/spice/tia.sp
.include @ROOT@/bench/ports.inc

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Riref vdd iref 1Meg

* one -50 dBm tone 50 MHz above the LO
Vrf e1 0 dc 0 sin(0 2m {flo+50e6})
Xrf e1 rf 0 rf_port

* LO at 6.0 GHz, normal mode, tester parked at VICM through 50 ohm
Xlo loi_p loi_n loq_p loq_n 0 lo_port
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* Each TIA input pair is shorted at baseband by 100 nF behind current sense, so the mixer
* delivers its Norton current. The TIAs stay to hold the DC levels.
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Vsip bbi_inp sip 0
Vsin bbi_inn sin 0
Vsqp bbq_inp sqp 0
Vsqn bbq_inn sqn 0
Csi sip sin 100n
Csq sqp sqn 100n
Xtia_i bbi_inp bbi_inn bbi_p bbi_n vocm ib_tiai vdd 0 tia
Xtia_q bbq_inp bbq_inn bbq_p bbq_n vocm ib_tiaq vdd 0 tia
Cw_oip bbi_p 0 40f
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

.option method=gear reltol=1e-4
.save v(rf) i(vsip) i(vsin) i(vsqp) i(vsqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 ns settles the gate coupling; the 20 ns window holds whole periods of 50 MHz and 6.05 GHz
tran 2.5p 30n 10n
linearize
let rf = v(rf)
let ibi = i(vsip) - i(vsin)
let ibq = i(vsqp) - i(vsqn)
wrdata mixer.dat rf ibi ibq
.endc
.end
