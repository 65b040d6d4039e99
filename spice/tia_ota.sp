* TIA operational amplifier
.subckt tia_ota INP INN OUTP OUTN CMSP CMSN VOCM IB VDD VSS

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

* Miller compensation
XRZN x1 zn VSS rppd w=1u l=1.87u                           ; 550 ohm, Miller zero in the LHP near 0.4 GHz, below p2
XRZP x2 zp VSS rppd w=1u l=1.87u
XCCN zn OUTN cap_cmim w=23.1u l=23.1u m=2                  ; 1.6 pF, omega_u with gm1
XCCP zp OUTP cap_cmim w=23.1u l=23.1u m=2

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
