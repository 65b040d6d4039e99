* Bias references
.subckt bias IREF LO_EN IB_FB IB_GM IB_TIAI IB_TIAQ VICM VOCM VGB VDD VSS

* reference diode
XMREF1 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u   ; unit of 25 uA, long L for mirror accuracy
XMREF2 IREF IREF VSS VSS sg13_lv_nmos w=2u l=1u   ; second unit, 50 uA in all

* block sinks, two units each
XMFB1 IB_FB IREF VSS VSS sg13_lv_nmos w=2u l=1u   ; 50 uA to the lnta_fb reference
XMFB2 IB_FB IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMGM1 IB_GM IREF VSS VSS sg13_lv_nmos w=2.6u l=1u ; 65 uA to the lnta_gm reference, 1.63 mA a path
XMGM2 IB_GM IREF VSS VSS sg13_lv_nmos w=2.6u l=1u
XMTI1 IB_TIAI IREF VSS VSS sg13_lv_nmos w=2u l=1u ; 50 uA to the I TIA
XMTI2 IB_TIAI IREF VSS VSS sg13_lv_nmos w=2u l=1u
XMTQ1 IB_TIAQ IREF VSS VSS sg13_lv_nmos w=2u l=1u ; 50 uA to the Q TIA
XMTQ2 IB_TIAQ IREF VSS VSS sg13_lv_nmos w=2u l=1u

* PMOS reference for the local sources
XMPS pref IREF VSS VSS sg13_lv_nmos w=2u l=1u     ; 25 uA
XMPD pref pref VDD VDD sg13_lv_pmos w=4u l=1u     ; diode, low overdrive keeps headroom at 1.08 V

* replica string: VOCM - 0.25 V = 25 uA * 8 R_F = I_sink * R_F
XMPO VOCM pref VDD VDD sg13_lv_pmos w=4u l=1u     ; 25 uA, one eighth of the TIA input sink
XRO1 VOCM ro1 VSS rppd w=2u l=45.6u               ; R_F unit, four of which make R_F in parallel
XRO2 ro1 ro2 VSS rppd w=2u l=45.6u                ; two in series are 8 R_F
XRO3 ro2 VSS VSS rppd w=0.5u l=19.4u              ; 10 kohm, equal to the VICM leg
XCO VOCM VSS cap_cmim w=26u l=26u                 ; 1 pF against CMFB kickback

* input common-mode reference
* VICM has its own leg. Parked TIA inputs pull on it, and tied into the VOCM string
* they closed a common-mode loop of gain near one that let the parked state collapse.
XMPI VICM pref VDD VDD sg13_lv_pmos w=4u l=1u     ; 25 uA
XRI VICM VSS VSS rppd w=0.5u l=19.4u              ; 10 kohm, 0.25 V at 25 uA
XCI VICM VSS cap_cmim w=58u l=58u                 ; 5 pF, the parked TIA inputs return here

* gate bias, VICM plus a switch threshold
XMPG gsrc pref VDD VDD sg13_lv_pmos w=4u l=1u     ; 25 uA
XMPE VGB lo_en_b gsrc VDD sg13_lv_pmos w=2u l=0.13u ; cuts the replica current while LO_EN is low
XMRS VGB VGB rsrc VSS sg13_lv_nmos w=1u l=0.13u   ; replica switch, same L, 0.65 V at 25 uA
XRS rsrc VSS VSS rppd w=0.5u l=19.4u              ; 10 kohm, puts the replica source at VICM
XMOFF VGB lo_en_b VSS VSS sg13_lv_nmos w=2u l=0.13u ; pulls VGB to VSS while LO_EN is low
XCG VGB VSS cap_cmim w=37u l=37u                  ; 2 pF, holds VGB against LO kickback

* LO_EN inverter
XMIP lo_en_b LO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN lo_en_b LO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends bias
