* lo_pre LO enable gate and buffer

.subckt lo_pre IN OUT LO_EN VDD VSS

* enable gate
xna N1 IN NS VSS sg13_lv_nmos w=5u l=0.13u ng=1
xnb NS LO_EN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
xpa N1 IN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xpb N1 LO_EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* tapered inverters
xn1 N2 N1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xp1 N2 N1 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xn2 OUT N2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xp2 OUT N2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

.ends lo_pre
