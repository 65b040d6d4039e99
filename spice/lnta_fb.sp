* lnta_fb resistive-feedback LNTA

.subckt lnta_fb RF V1 FBA FBB PREF VDD VSS

* input coupling
xcin RF FBB cap_cmim w=24.3u l=24.3u m=9              ; 8 pF in 24.3 um units, 3.3 ohm at 6 GHz
xcp FBB GP cap_cmim w=24.3u l=24.3u m=9               ; 8 pF, ten times the PMOS gate with its Miller part

* inverter
xmn V1 FBB VSS VSS sg13_lv_nmos w=150u l=0.13u ng=30   ; half of the 110 mS at 6.7 mA, 5 um fingers
xmp V1 GP VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60    ; twice the NMOS for an equal share of gm

* feedback and PMOS gate bias
xrfb V1 FBA VSS rppd w=2u l=16u b=0                    ; 2.1 kohm, input resistance 48 to 65 ohm over corners
xrbp PREF GP VSS rppd w=0.5u l=60u b=0                 ; 31 kohm, corner with xcp at 0.6 MHz

.ends lnta_fb
