* TIA input-referred noise at 10 MHz
.include ../spice/tia.sp
.include ports.inc

* mixer R_S at tt with rx_core extracted (tia_poles)
.param rs=340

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
Cw_p outp 0 40f             ; output wire, as in midband_rx
Cw_n outn 0 40f
Cl_p outp 0 1p
Cl_n outn 0 1p
Rl outp outn 10k

.control
set num_threads=1
noise v(outp,outn) vin lin 1 10meg 10meg
setplot noise1
let vn = inoise_spectrum*1e9
echo "vn_10m_nv = $&vn"
.endc
.end
