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

* reference copy of the gate bias leg
* vref carries only its gate loads, so it reaches the replica level long before VGB does.
XMPR pgr pref VDD VDD sg13_lv_pmos w=4u l=1u      ; as XMPG, so vref sees the same triode edge at 1.08 V
XMER vref lo_en_b pgr VDD sg13_lv_pmos w=2u l=0.13u ; as XMPE, off with LO_EN low
XMRR vref vref rref VSS sg13_lv_nmos w=1u l=0.13u ; as XMRS
XRR rref VSS VSS rppd w=0.5u l=19.4u              ; as XRS

* VGB below vref comparator
XMCT ctail IREF VSS VSS sg13_lv_nmos w=2u l=1u    ; 25 uA tail, carries nothing while VGB and vref are low
XMCR cmir vref ctail VSS sg13_lv_nmos w=4u l=0.5u ; wide for a low VGS, which leaves the pair drain headroom at 1.08 V
XMCG cout VGB ctail VSS sg13_lv_nmos w=5.6u l=0.5u ; 1.4 times XMCR, trips 11 to 28 mV below vref
XMLD cmir cmir VDD VDD sg13_lv_pmos w=8u l=0.5u    ; wide for a low VSG, same reason
XMLO cout cmir VDD VDD sg13_lv_pmos w=8u l=0.5u    ; as XMLD

* charge enable, cout high and LO_EN high
XMBA boost_b cout VDD VDD sg13_lv_pmos w=1u l=0.13u ; minimum, drives only the XMBE gate
XMBB boost_b LO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XMBA
XMBC boost_b cout nb VSS sg13_lv_nmos w=1u l=0.13u  ; as XMBA
XMBD nb LO_EN VSS VSS sg13_lv_nmos w=1u l=0.13u     ; as XMBA

* fast charge
* The trip lies below every corner's settled VGB, so the charge is off once VGB has settled and
* the settled level stays that of the replica leg.
XMBS bsrc pref VDD VDD sg13_lv_pmos w=24u l=1u    ; 150 uA, six units, VGB within 10 mV 21 ns after LO_EN at ss_cold
XMBE VGB boost_b bsrc VDD sg13_lv_pmos w=4u l=0.13u ; switch, wide enough that XMBS sets the current

* LO_EN inverter
XMIP lo_en_b LO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN lo_en_b LO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends bias
