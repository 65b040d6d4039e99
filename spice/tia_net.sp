* TIA feedback network
.subckt tia_net INP INN OUTP OUTN VSS

* P side
XRF_P1 OUTP INP VSS rppd w=2u l=45.6u                        ; R_F 1.48 kohm as four parallel units; rppd mismatch is per instance
XRF_P2 OUTP INP VSS rppd w=2u l=45.6u                        ; unit shared with the VOCM replica string
XRF_P3 OUTP INP VSS rppd w=2u l=45.6u
XRF_P4 OUTP INP VSS rppd w=2u l=45.6u
XC1_P OUTP INP cap_cmim w=41.4u l=41.4u                    ; C1 2.58 pF
XC2_P OUTN INP cap_cmim w=32u l=32u                        ; C2 1.54 pF, C1 - C2 sets Q with the extracted mixer R_S of 340 ohm
XC3_P INP VSS cap_cmim w=94.7u l=94.7u                     ; C3 13.5 pF, C_in 17.2 pF with the input pair sets f0 near 50 MHz

* N side
XRF_N1 OUTN INN VSS rppd w=2u l=45.6u
XRF_N2 OUTN INN VSS rppd w=2u l=45.6u
XRF_N3 OUTN INN VSS rppd w=2u l=45.6u
XRF_N4 OUTN INN VSS rppd w=2u l=45.6u
XC1_N OUTN INN cap_cmim w=41.4u l=41.4u
XC2_N OUTP INN cap_cmim w=32u l=32u
XC3_N INN VSS cap_cmim w=94.7u l=94.7u
.ends tia_net
