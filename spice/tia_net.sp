* TIA feedback network
.subckt tia_net INP INN OUTP OUTN BW20 BW80 VDD VSS

* Each capacitor is a base that alone sets BW80, a D bank that the default mode and BW20 add, and
* for C1 and C3 an N bank that BW20 adds. C_in and C1 - C2 double from BW80 to the default mode
* and again to BW20, as the OTA's Miller bank halves omega_u, so Q stays near 0.8 in every mode.
* Bank switches keep R_on below 1/(2 pi 50 B C_bank) at ss_hot, so their zeros lie a decade above
* 5 B. An open bank plate is held at VSS through 200 kohm.

* D-bank line, high unless BW80
XMIP bw80_n BW80 VDD VDD sg13_lv_pmos w=4u l=0.13u
XMIN bw80_n BW80 VSS VSS sg13_lv_nmos w=2u l=0.13u

* P side
XRF_P1 OUTP INP VSS rppd w=2u l=45.6u                        ; R_F 1.48 kohm as four parallel units; rppd mismatch is per instance
XRF_P2 OUTP INP VSS rppd w=2u l=45.6u                        ; unit shared with the VOCM replica string
XRF_P3 OUTP INP VSS rppd w=2u l=45.6u
XRF_P4 OUTP INP VSS rppd w=2u l=45.6u

XC1_P OUTP INP cap_cmim w=28.6u l=28.6u                      ; C1 1.23 pF, with C2 sets Q in BW80
XC1_P_D OUTP c1d_p cap_cmim w=29.95u l=29.95u                ; 1.35 pF, C1 2.58 pF in the default mode
XS1_P_D c1d_p bw80_n INP VSS sg13_lv_nmos w=32u l=0.13u ng=8 ; 55 ohm at 0.25 V, ss
XRH1_P_D c1d_p VSS VSS rppd w=0.5u l=394u
XC1_P_N OUTP c1n_p cap_cmim w=26.3u l=26.3u                  ; 1.04 pF, C1 3.62 pF in BW20
XS1_P_N c1n_p BW20 INP VSS sg13_lv_nmos w=12u l=0.13u ng=3   ; 150 ohm at 0.25 V, ss
XRH1_P_N c1n_p VSS VSS rppd w=0.5u l=394u

XC2_P OUTN INP cap_cmim w=22.6u l=22.6u                      ; C2 0.77 pF, C1 - C2 set for the measured mixer R_S of 340 ohm
XC2_P_D OUTN c2d_p cap_cmim w=22.6u l=22.6u                  ; 0.77 pF, C2 1.54 pF in the default mode and BW20
XS2_P_D c2d_p bw80_n INP VSS sg13_lv_nmos w=18u l=0.13u ng=4 ; 100 ohm at 0.25 V, ss
XRH2_P_D c2d_p VSS VSS rppd w=0.5u l=394u

XC3_P INP VSS cap_cmim w=66.78u l=66.78u                     ; C3 6.7 pF, C_in 8.7 pF with C1 and C2 sets f0 near 100 MHz in BW80
XC3_P_D INP c3d_p cap_cmim w=67.28u l=67.28u                 ; 6.8 pF, C3 13.5 pF and f0 near 50 MHz in the default mode
XS3_P_D c3d_p bw80_n VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16 ; 11 ohm to VSS, ss_hot
XRH3_P_D c3d_p VSS VSS rppd w=0.5u l=394u
XC3_P_N INP c3n_p cap_cmim w=110.1u l=110.1u                 ; 18.2 pF, C3 30.7 pF and f0 near 25 MHz in BW20
XS3_P_N c3n_p BW20 VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 ; 8.6 ohm to VSS, ss_hot
XRH3_P_N c3n_p VSS VSS rppd w=0.5u l=394u

* N side
XRF_N1 OUTN INN VSS rppd w=2u l=45.6u
XRF_N2 OUTN INN VSS rppd w=2u l=45.6u
XRF_N3 OUTN INN VSS rppd w=2u l=45.6u
XRF_N4 OUTN INN VSS rppd w=2u l=45.6u

XC1_N OUTN INN cap_cmim w=28.6u l=28.6u
XC1_N_D OUTN c1d_n cap_cmim w=29.95u l=29.95u
XS1_N_D c1d_n bw80_n INN VSS sg13_lv_nmos w=32u l=0.13u ng=8
XRH1_N_D c1d_n VSS VSS rppd w=0.5u l=394u
XC1_N_N OUTN c1n_n cap_cmim w=26.3u l=26.3u
XS1_N_N c1n_n BW20 INN VSS sg13_lv_nmos w=12u l=0.13u ng=3
XRH1_N_N c1n_n VSS VSS rppd w=0.5u l=394u

XC2_N OUTP INN cap_cmim w=22.6u l=22.6u
XC2_N_D OUTP c2d_n cap_cmim w=22.6u l=22.6u
XS2_N_D c2d_n bw80_n INN VSS sg13_lv_nmos w=18u l=0.13u ng=4
XRH2_N_D c2d_n VSS VSS rppd w=0.5u l=394u

XC3_N INN VSS cap_cmim w=66.78u l=66.78u
XC3_N_D INN c3d_n cap_cmim w=67.28u l=67.28u
XS3_N_D c3d_n bw80_n VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16
XRH3_N_D c3d_n VSS VSS rppd w=0.5u l=394u
XC3_N_N INN c3n_n cap_cmim w=110.1u l=110.1u
XS3_N_N c3n_n BW20 VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20
XRH3_N_N c3n_n VSS VSS rppd w=0.5u l=394u
.ends tia_net
