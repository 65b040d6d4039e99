* TIA operational amplifier
.subckt tia_ota INP INN OUTP OUTN CMSP CMSN VOCM IB BW20 BW80 VDD VSS

* PMOS reference at IB
XMPB IB IB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4          ; 50 uA unit, low overdrive for tail headroom

* NMOS references
XMPN nref IB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4        ; one unit, 50 uA
XMNB nref nref VSS VSS sg13_lv_nmos w=25u l=1u ng=5        ; 50 uA, long L for sink accuracy
XMPC cref IB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4        ; one unit, 50 uA
XMNC cref cref VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2      ; 50 uA, short L keeps the CMFB tail saturated

* input level-shift sinks
XMSP INP nref VSS VSS sg13_lv_nmos w=100u l=1u ng=20       ; 200 uA, saturated at 0.25 V
XMSN INN nref VSS VSS sg13_lv_nmos w=100u l=1u ng=20       ; 200 uA, saturated at 0.25 V

* input stage
XMT tail IB VDD VDD sg13_lv_pmos w=320u l=0.5u ng=64       ; 800 uA, sixteen units; input pair noise
XM1 x1 INP tail VDD sg13_lv_pmos w=320u l=0.5u ng=32       ; gm1 sets omega_u with Cc and the input noise, wide for tail headroom
XM2 x2 INN tail VDD sg13_lv_pmos w=320u l=0.5u ng=32
XM3 x1 g1 VSS VSS sg13_lv_nmos w=24u l=0.2u ng=4           ; 400 uA load, two mirror units of the output stage
XM4 x2 g1 VSS VSS sg13_lv_nmos w=24u l=0.2u ng=4
XRC1 x1 g1 VSS rppd w=0.5u l=76u                           ; 40 kohm CM self-bias of the loads
XRC2 x2 g1 VSS rppd w=0.5u l=76u

* output stage, OUTP inverts INP
XM5 OUTN x1 VSS VSS sg13_lv_nmos w=78u l=0.2u ng=13        ; 1.3 mA, gm2 for the second pole
XM6 OUTP x2 VSS VSS sg13_lv_nmos w=78u l=0.2u ng=13
XM7 OUTN cmc VDD VDD sg13_lv_pmos w=180u l=0.2u ng=36      ; 1.5 mA, carries the R_F current too
XM8 OUTP cmc VDD VDD sg13_lv_pmos w=180u l=0.2u ng=36

* BW80 copy of the output NMOS, 1.3 mA a side, doubles gm2 so that the second pole keeps its
* distance from the doubled loop crossover. The CMFB makes XM7 and XM8 carry the extra current,
* because PMOS copies on cmc loaded the CMFB's output and cost 15 degrees of CM margin.
XM5W OUTN x1 s5w VSS sg13_lv_nmos w=78u l=0.2u ng=13         ; mirror ratio of XM5
XM6W OUTP x2 s6w VSS sg13_lv_nmos w=78u l=0.2u ng=13
XS5W s5w BW80 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16       ; 11 ohm source switch, ss_hot
XS6W s6w BW80 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16

* mode lines
XMIP bw80_n BW80 VDD VDD sg13_lv_pmos w=4u l=0.13u
XMIN bw80_n BW80 VSS VSS sg13_lv_nmos w=2u l=0.13u

* Miller compensation: a 0.8 pF base for BW80, a D bank to 1.6 pF for the default mode and an
* N bank to 3.2 pF for BW20, so omega_u follows f0. Each bank is two capacitors in series with
* the switch between their inner plates, which sit at VSS, because both ends of the Miller
* capacitor sit near 0.5 V, where an NMOS switch would have little overdrive.
XRZN x1 zn VSS rppd w=1u l=1.67u                             ; 500 ohm, Miller zero near 0.4 GHz in BW80
XRZP x2 zp VSS rppd w=1u l=1.67u
XCCN zn OUTN cap_cmim w=23.1u l=23.1u                        ; 0.8 pF, omega_u with gm1 in BW80
XCCP zp OUTP cap_cmim w=23.1u l=23.1u

XRZN_D x1 znd VSS rppd w=1u l=5.02u                          ; 1.36 kohm, 1.4 kohm with its switch
XCAN_D znd mnd cap_cmim w=32.6u l=32.6u                  ; 1.6 pF, 0.8 pF in series
XSN_D mnd bw80_n ond VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCBN_D ond OUTN cap_cmim w=32.6u l=32.6u
XRHN_D1 mnd VSS VSS rppd w=0.5u l=394u
XRHN_D2 ond VSS VSS rppd w=0.5u l=394u
XRZP_D x2 zpd VSS rppd w=1u l=5.02u
XCAP_D zpd mpd cap_cmim w=32.6u l=32.6u
XSP_D mpd bw80_n opd VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCBP_D opd OUTP cap_cmim w=32.6u l=32.6u
XRHP_D1 mpd VSS VSS rppd w=0.5u l=394u
XRHP_D2 opd VSS VSS rppd w=0.5u l=394u

XRZN_N x1 znn VSS rppd w=1u l=2.3u                           ; 660 ohm, 700 ohm with its switch
XCAN_N znn mnn cap_cmim w=46.15u l=46.15u                    ; 3.2 pF, 1.6 pF in series
XSN_N mnn BW20 onn VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCBN_N onn OUTN cap_cmim w=46.15u l=46.15u
XRHN_N1 mnn VSS VSS rppd w=0.5u l=394u
XRHN_N2 onn VSS VSS rppd w=0.5u l=394u
XRZP_N x2 zpn VSS rppd w=1u l=2.3u
XCAP_N zpn mpn cap_cmim w=46.15u l=46.15u
XSP_N mpn BW20 opn VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCBP_N opn OUTP cap_cmim w=46.15u l=46.15u
XRHP_N1 mpn VSS VSS rppd w=0.5u l=394u
XRHP_N2 opn VSS VSS rppd w=0.5u l=394u

* output CM sense
XRSP CMSP vcs VSS rppd w=0.5u l=38u                        ; 20 kohm
XRSN CMSN vcs VSS rppd w=0.5u l=38u
XCSP CMSP vcs cap_cmim w=8u l=8u                           ; 100 fF, keeps the sense wideband
XCSN CMSN vcs cap_cmim w=8u l=8u

* CMFB amplifier on the output PMOS loads
XMCT ctail cref VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8     ; 200 uA, low VDsat under the pair
XMC1 cmc VOCM ctail VSS sg13_lv_nmos w=60u l=0.2u ng=12    ; wide for a low VGS at 0.55 V
XMC2 cdum vcs ctail VSS sg13_lv_nmos w=60u l=0.2u ng=12
XMD1 cmc cmc VDD VDD sg13_lv_pmos w=12u l=0.2u ng=3        ; 100 uA, 1:15 to the output loads
XMD2 cdum cdum VDD VDD sg13_lv_pmos w=12u l=0.2u ng=3

* PMOS half of the CMFB; it keeps the loads on while VOCM sags below the NMOS pair's reach
XMPT ptail IB VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12      ; 150 uA, enough to turn the loads fully on
XMP3 cmc VOCM ptail VDD sg13_lv_pmos w=40u l=0.2u ng=8       ; balances XMN10 when the output CM is at VOCM
XMP4 pmir vcs ptail VDD sg13_lv_pmos w=40u l=0.2u ng=8
XMN9 pmir pmir VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2           ; 1:1 mirror into the CMFB diode
XMN10 cmc pmir VSS VSS sg13_lv_nmos w=12u l=0.2u ng=2
.ends tia_ota
