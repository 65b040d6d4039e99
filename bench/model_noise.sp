* model_noise: TIA output noise at 10 MHz behind a noiseless source resistance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/tia.sp
.include @ROOT@/bench/ports.inc
.param bw=@BW@

.param rs=@RS@

* supply and the bias block
Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines
Iref vdd iref 50u
Riref vdd iref 1Meg
Rloen vdd lo_en 1k
Xbias iref lo_en ib_fb ib_gm ib ib_q vicm vocm vgb vdd 0 bias

* differential source, its resistance noiseless
Vin vd 0 dc 0 ac 1
Ep sp vicm vd 0 0.5
En sn vicm vd 0 -0.5
Rsp sp inp {rs} noisy=0
Rsn sn inn {rs} noisy=0

Xtia inp inn outp outn vocm ib bw20 bw80 vdd 0 tia
Cw_p outp 0 40f
Cw_n outn 0 40f
Xl outp outn 0 bb_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vin lin 1 10meg 10meg
setplot noise1
let vn_out = onoise_spectrum
wrdata tia_noise.dat vn_out
.endc
.end
