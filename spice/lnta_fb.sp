* lnta_fb resistive-feedback LNTA

.subckt lnta_fb RF V1 FBA FBB PREF VDD VSS

* input coupling
xcin RF FBB cap_cmim w=73u l=73u
xcp FBB GP cap_cmim w=73u l=73u

* inverter
xmn V1 FBB VSS VSS sg13_lv_nmos w=150u l=0.13u ng=30
xmp V1 GP VDD VDD sg13_lv_pmos w=300u l=0.13u ng=60

* feedback and PMOS gate bias
xrfb V1 FBA VSS rppd w=2u l=16u b=0
xrbp PREF GP VSS rppd w=0.5u l=60u b=0

.ends lnta_fb
