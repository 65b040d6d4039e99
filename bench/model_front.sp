* model_front: transconductor current into the mixer taps, its noise and its compression
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/midband_rx.sp
.include @ROOT@/spice/tia.sp
.include @ROOT@/bench/ports.inc
.param bw=@BW@

.param arf=2m

* supply and reference
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg

* RF port as rf_port, with a noiseless source resistance so that .noise holds the channel alone
Vrf e1 0 dc 0 ac 1 sin(0 {arf} 6e9)
Rsrc e1 rf 50 noisy=0
Xpad rf bondpad
Cpad rf 0 50f
Lsh rf lq {lsh}
Rsh lq 0 {2*3.14159265*6e9*lsh/15}

* LO static with the P phases high
Rlip vdd loi_p 50
Rlin 0 loi_n 50
Rlqp vdd loq_p 50
Rlqn 0 loq_n 50

* normal mode, tester parked at VICM through 50 ohm
Rloen vdd lo_en 1k
Rtsten 0 tst_en 1k
Vtp tp 0 0.25
Rtp tp tst_p 50
Rtn tp tst_n 50

* channel with both TIAs; each mixer RF tap is held at AC ground at its own DC level
Xfront rf loi_p loi_n loq_p loq_n tst_p tst_n lo_en tst_en iref
+ bbi_inp bbi_inn bbq_inp bbq_inn fb fb tap_i tap_q vocm ib_tiai ib_tiaq vdd 0 midband_rx_front
Vsi tap_i gnd_i 0
Vsq tap_q gnd_q 0
Cgi gnd_i 0 10n
Cgq gnd_q 0 10n
Xtia_i bbi_inp bbi_inn bbi_p bbi_n vocm ib_tiai bw20 bw80 vdd 0 tia
Xtia_q bbq_inp bbq_inn bbq_p bbq_n vocm ib_tiaq bw20 bw80 vdd 0 tia
Cw_oip bbi_p 0 40f
Cw_oin bbi_n 0 40f
Cw_oqp bbq_p 0 40f
Cw_oqn bbq_n 0 40f
Xli bbi_p bbi_n 0 bb_load
Xlq bbq_p bbq_n 0 bb_load

* tap current as a voltage for .noise, one volt per ampere
Hsi hi 0 Vsi 1

.option method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tap currents per volt at the pin from 6.01 to 6.2 GHz
ac lin 20 6.01e9 6.2e9
let rf = v(rf)
let ii = i(vsi)
let iq = i(vsq)
wrdata gm.dat rf ii iq

* tap noise current of the I path at 6.01 GHz
noise v(hi) vrf lin 1 6.01e9 6.01e9
setplot noise1
let in_tap = onoise_spectrum
wrdata tap_noise.dat in_tap

* compression: a 6.0 GHz tone at each EMF amplitude, 10 ns to settle and a 2 ns window
foreach amplitude @AMPLITUDES@
  alterparam arf = $amplitude
  reset
  save v(rf) i(vsi) i(vsq)
  tran 2.5p 12n 10n
  linearize
  let rf = v(rf)
  let ii = i(vsi)
  let iq = i(vsq)
  wrdata comp_{$amplitude}.dat rf ii iq
end
.endc
.end
