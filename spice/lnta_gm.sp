* lnta_gm inverter transconductor

.subckt lnta_gm IN OUT PREF VDD VSS

* gate coupling and bias
xcn IN GN cap_cmim w=20u l=20u                         ; 0.6 pF, about ten times the NMOS gate
xcp IN GP cap_cmim w=28u l=28u                         ; 1.2 pF, about ten times the PMOS gate
xrn OUT GN VSS rppd w=0.5u l=60u b=0                   ; 31 kohm, sets the NMOS gate at the output level
xrp PREF GP VSS rppd w=0.5u l=60u b=0                  ; 31 kohm, mirror gate from the IB_GM reference

* NMOS half, eight separate instances so the per-instance L draw averages
xmn1 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; 3.64 um2 in all, sigma(I-Q) within 0.085 dB
xmn2 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn3 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn4 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn5 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn6 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn7 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1
xmn8 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1   ; as xmn1

* PMOS half, sixteen separate one-finger instances
xmp1 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; 1:27 of the 2.1 um reference together, 1.63 mA
xmp2 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp3 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp4 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp5 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp6 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp7 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp8 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp9 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp10 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp11 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp12 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp13 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp14 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp15 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1
xmp16 OUT GP VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1   ; as xmp1

.ends lnta_gm
