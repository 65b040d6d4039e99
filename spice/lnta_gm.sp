* lnta_gm inverter transconductor

.subckt lnta_gm IN OUT PREF VDD VSS

* gate coupling and bias
xcn IN GN cap_cmim w=20u l=20u
xcp IN GP cap_cmim w=28u l=28u
xrn OUT GN VSS rppd w=0.5u l=60u b=0
xrp PREF GP VSS rppd w=0.5u l=60u b=0

* NMOS half, one instance per layout slot
xmn1 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn2 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn3 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn4 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn5 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn6 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn7 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1
xmn8 OUT GN VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1

* PMOS half, one instance per layout slot
xmp1 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp2 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp3 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp4 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp5 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp6 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp7 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xmp8 OUT GP VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2

.ends lnta_gm
