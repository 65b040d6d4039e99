* midband-rx channel

* channel without the TIAs, LNTA feedback ends and mixer RF taps brought out
.subckt midband_rx_front RF LOI_P LOI_N LOQ_P LOQ_N TST_P TST_N LO_EN TST_EN IREF
+ BBI_INP BBI_INN BBQ_INP BBQ_INN FBA FBB TAPI TAPQ VOCM IB_TIAI IB_TIAQ VDD VSS

* core
Xcore RF FBA FBB lo_ip lo_in lo_qp lo_qn BBI_INP BBI_INN BBQ_INP BBQ_INN TAPI TAPQ ib_fb ib_gm vgb
+ VDD VSS rx_core

* LO pre-drivers
Xpre_ip LOI_P lo_ip LO_EN VDD VSS lo_pre
Xpre_in LOI_N lo_in LO_EN VDD VSS lo_pre
Xpre_qp LOQ_P lo_qp LO_EN VDD VSS lo_pre
Xpre_qn LOQ_N lo_qn LO_EN VDD VSS lo_pre

* bias and test path
Xbias IREF LO_EN ib_fb ib_gm IB_TIAI IB_TIAQ vicm VOCM vgb VDD VSS bias
Xtst_i TST_P TST_N BBI_INP BBI_INN vicm LO_EN TST_EN VDD VSS test_path
Xtst_q TST_P TST_N BBQ_INP BBQ_INN vicm LO_EN TST_EN VDD VSS test_path

* wire loads
Cw_rf RF VSS 30f          ; 150 um of top metal from the pad to the core
Cw_ip lo_ip VSS 15f       ; 100 um from pre-driver to core, equal for all four phases
Cw_in lo_in VSS 15f
Cw_qp lo_qp VSS 15f
Cw_qn lo_qn VSS 15f
Cw_bip BBI_INP VSS 25f    ; 200 um from mixer to TIA and test path
Cw_bin BBI_INN VSS 25f
Cw_bqp BBQ_INP VSS 25f
Cw_bqn BBQ_INN VSS 25f
Cw_tp TST_P VSS 60f       ; tester lines run to both paths
Cw_tn TST_N VSS 60f
.ends midband_rx_front

* whole channel
.subckt midband_rx RF LOI_P LOI_N LOQ_P LOQ_N BBI_P BBI_N BBQ_P BBQ_N TST_P TST_N LO_EN TST_EN BW20 BW80 IREF
+ VDD VSS
Xfront RF LOI_P LOI_N LOQ_P LOQ_N TST_P TST_N LO_EN TST_EN IREF
+ bbi_inp bbi_inn bbq_inp bbq_inn lnta_fb lnta_fb tap_i tap_q vocm ib_tiai ib_tiaq VDD VSS midband_rx_front
Xtia_i bbi_inp bbi_inn BBI_P BBI_N vocm ib_tiai BW20 BW80 VDD VSS tia
Xtia_q bbq_inp bbq_inn BBQ_P BBQ_N vocm ib_tiaq BW20 BW80 VDD VSS tia

* output wire loads
Cw_oip BBI_P VSS 40f      ; 300 um from the TIA to the output pin
Cw_oin BBI_N VSS 40f
Cw_oqp BBQ_P VSS 40f
Cw_oqn BBQ_N VSS 40f
.ends midband_rx
