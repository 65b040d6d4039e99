* TIA loop gain, differential and common mode, every source state
.include ../spice/midband_rx.sp
.include ../spice/tia.sp
.include ports.inc

* source state: 1 mixer with static LO, 2 test path, 3 parked
.param state=1
.param loen={state==1 ? 1 : 0} tsten={state==2 ? 1 : 0}


Vdd vdd 0 {vdd}
Xbw bw20 bw80 vdd 0 mode_lines

* I path under test, Q path closed by the tia parent
Xrf_a 0 rf_a 0 rf_port
Iref_a vdd iref_a 50u
Rref_a vdd iref_a 1Meg
Rlip_a vdd loi_p_a 50
Rlin_a 0 loi_n_a 50
Rlqp_a vdd loq_p_a 50
Rlqn_a 0 loq_n_a 50
Vtp_a tp_a 0 0.25
Rtp_a tp_a tst_p_a 50
Rtn_a tp_a tst_n_a 50
Vloen_a loen_a 0 {vdd*loen}
Rloen_a loen_a lo_en_a 1k
Vtsten_a tsten_a 0 {vdd*tsten}
Rtsten_a tsten_a tst_en_a 1k
Xfront_a rf_a loi_p_a loi_n_a loq_p_a loq_n_a tst_p_a tst_n_a lo_en_a tst_en_a iref_a
+ fip_a fin_a bbq_inp_a bbq_inn_a fb_a fb_a tap_i_a tap_q_a vocm_a ib_i_a ib_q_a vdd 0 midband_rx_front
Xtia_q_a bbq_inp_a bbq_inn_a bbq_p_a bbq_n_a vocm_a ib_q_a bw20 bw80 vdd 0 tia
Cw_qp_a bbq_p_a 0 40f              ; output wire, as in midband_rx
Cw_qn_a bbq_n_a 0 40f
Xlq_a bbq_p_a bbq_n_a 0 bb_load

* Q path under test, I path closed by the tia parent
Xrf_b 0 rf_b 0 rf_port
Iref_b vdd iref_b 50u
Rref_b vdd iref_b 1Meg
Rlip_b vdd loi_p_b 50
Rlin_b 0 loi_n_b 50
Rlqp_b vdd loq_p_b 50
Rlqn_b 0 loq_n_b 50
Vtp_b tp_b 0 0.25
Rtp_b tp_b tst_p_b 50
Rtn_b tp_b tst_n_b 50
Vloen_b loen_b 0 {vdd*loen}
Rloen_b loen_b lo_en_b 1k
Vtsten_b tsten_b 0 {vdd*tsten}
Rtsten_b tsten_b tst_en_b 1k
Xfront_b rf_b loi_p_b loi_n_b loq_p_b loq_n_b tst_p_b tst_n_b lo_en_b tst_en_b iref_b
+ bbi_inp_b bbi_inn_b fip_b fin_b fb_b fb_b tap_i_b tap_q_b vocm_b ib_i_b ib_q_b vdd 0 midband_rx_front
Xtia_i_b bbi_inp_b bbi_inn_b bbi_p_b bbi_n_b vocm_b ib_i_b bw20 bw80 vdd 0 tia
Cw_ip_b bbi_p_b 0 40f
Cw_in_b bbi_n_b 0 40f
Xli_b bbi_p_b bbi_n_b 0 bb_load

* TIA under test in each copy, both loops broken
.subckt tia_probe FIP FIN VOCM IB BW20 BW80 VDD VSS OUTP OUTN
Xota FIP FIN opd ond csp csn VOCM IB BW20 BW80 VDD VSS tia_ota
Vyp opd opx 0
Vyn ond onx 0
Ibp VSS opx dc 0 ac 0
Ibn VSS onx dc 0 ac 0
Vbp OUTP opx dc 0 ac 0
Vbn OUTN onx dc 0 ac 0
Xnet FIP FIN OUTP OUTN BW20 BW80 VDD VSS tia_net
Vcyp OUTP cpx 0
Vcyn OUTN cnx 0
Icp VSS cpx dc 0 ac 0
Icn VSS cnx dc 0 ac 0
Vcp csp cpx dc 0 ac 0
Vcn csn cnx dc 0 ac 0
.ends tia_probe

Xdut_i fip_a fin_a vocm_a ib_i_a bw20 bw80 vdd 0 bbi_p_a bbi_n_a tia_probe
Cw_ip_a bbi_p_a 0 40f
Cw_in_a bbi_n_a 0 40f
Xli_a bbi_p_a bbi_n_a 0 bb_load
Xdut_q fip_b fin_b vocm_b ib_q_b bw20 bw80 vdd 0 bbq_p_b bbq_n_b tia_probe
Cw_qp_b bbq_p_b 0 40f
Cw_qn_b bbq_n_b 0 40f
Xlq_b bbq_p_b bbq_n_b 0 bb_load

* The test and parked operating points only converge through ngspice's transient fallback without
* a shunt, which ngspice adds from every node to ground at 1e12 ohm. Every operating point here
* ends in gmin stepping, so noopiter skips the direct Newton attempt, and 1000 iterations spare the
* parked state at ff_cold its source stepping.
.option rshunt=1e12 itl1=1000 noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let k = 0
foreach st mixer test parked
  let k = k + 1
  alterparam state = $&k
  reset
  op

  * record both TIAs' input and output levels, which the post checks
  echo $&v(fip_a) $&v(fin_a) $&v(bbi_p_a) $&v(bbi_n_a) $&v(fip_b) $&v(fin_b) $&v(bbq_p_b) $&v(bbq_n_b) > op_{$st}.txt

  * differential loop, voltage then current injection; the injections are altered in place,
  * because a reset rebuilds every device and costs more than the sweep
  alter @v.xdut_i.vbp[acmag] = 0.5
  alter @v.xdut_i.vbn[acmag] = -0.5
  alter @v.xdut_q.vbp[acmag] = 0.5
  alter @v.xdut_q.vbn[acmag] = -0.5
  ac dec 50 1meg 20g
  let vx_i = v(bbi_p_a) - v(bbi_n_a)
  let vy_i = v(xdut_i.opd) - v(xdut_i.ond)
  let vx_q = v(bbq_p_b) - v(bbq_n_b)
  let vy_q = v(xdut_q.opd) - v(xdut_q.ond)
  set vplot = $curplot
  alter @v.xdut_i.vbp[acmag] = 0
  alter @v.xdut_i.vbn[acmag] = 0
  alter @v.xdut_q.vbp[acmag] = 0
  alter @v.xdut_q.vbn[acmag] = 0
  alter @i.xdut_i.ibp[acmag] = 0.5
  alter @i.xdut_i.ibn[acmag] = -0.5
  alter @i.xdut_q.ibp[acmag] = 0.5
  alter @i.xdut_q.ibn[acmag] = -0.5
  ac dec 50 1meg 20g
  let vx = {$vplot}.vx_i
  let vy = {$vplot}.vy_i
  let ix = i(v.xdut_i.vbn) - i(v.xdut_i.vbp)
  let iy = i(v.xdut_i.vyp) - i(v.xdut_i.vyn)
  wrdata dm_i_{$st}.dat vx vy ix iy
  let vx = {$vplot}.vx_q
  let vy = {$vplot}.vy_q
  let ix = i(v.xdut_q.vbn) - i(v.xdut_q.vbp)
  let iy = i(v.xdut_q.vyp) - i(v.xdut_q.vyn)
  wrdata dm_q_{$st}.dat vx vy ix iy
  alter @i.xdut_i.ibp[acmag] = 0
  alter @i.xdut_i.ibn[acmag] = 0
  alter @i.xdut_q.ibp[acmag] = 0
  alter @i.xdut_q.ibn[acmag] = 0

  * common-mode loop at the CM-sense ports
  alter @v.xdut_i.vcp[acmag] = 0.5
  alter @v.xdut_i.vcn[acmag] = 0.5
  alter @v.xdut_q.vcp[acmag] = 0.5
  alter @v.xdut_q.vcn[acmag] = 0.5
  ac dec 50 1meg 20g
  let vx_i = v(xdut_i.csp) + v(xdut_i.csn)
  let vy_i = v(bbi_p_a) + v(bbi_n_a)
  let vx_q = v(xdut_q.csp) + v(xdut_q.csn)
  let vy_q = v(bbq_p_b) + v(bbq_n_b)
  set vplot = $curplot
  alter @v.xdut_i.vcp[acmag] = 0
  alter @v.xdut_i.vcn[acmag] = 0
  alter @v.xdut_q.vcp[acmag] = 0
  alter @v.xdut_q.vcn[acmag] = 0
  alter @i.xdut_i.icp[acmag] = 0.5
  alter @i.xdut_i.icn[acmag] = 0.5
  alter @i.xdut_q.icp[acmag] = 0.5
  alter @i.xdut_q.icn[acmag] = 0.5
  ac dec 50 1meg 20g
  let vx = {$vplot}.vx_i
  let vy = {$vplot}.vy_i
  let ix = -i(v.xdut_i.vcp) - i(v.xdut_i.vcn)
  let iy = i(v.xdut_i.vcyp) + i(v.xdut_i.vcyn)
  wrdata cm_i_{$st}.dat vx vy ix iy
  let vx = {$vplot}.vx_q
  let vy = {$vplot}.vy_q
  let ix = -i(v.xdut_q.vcp) - i(v.xdut_q.vcn)
  let iy = i(v.xdut_q.vcyp) + i(v.xdut_q.vcyn)
  wrdata cm_q_{$st}.dat vx vy ix iy
  alter @i.xdut_i.icp[acmag] = 0
  alter @i.xdut_i.icn[acmag] = 0
  alter @i.xdut_q.icp[acmag] = 0
  alter @i.xdut_q.icn[acmag] = 0
end

.endc
.end
