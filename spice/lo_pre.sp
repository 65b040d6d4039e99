* lo_pre LO enable gate and buffer

.subckt lo_pre IN OUT LO_EN VDD VSS

* enable gate
xna N1 IN NS VSS sg13_lv_nmos w=8u l=0.13u ng=2        ; stacked pair, 8 um each to keep the fall as fast as the rise
xnb NS LO_EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2    ; as xna
xpa N1 IN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2      ; 25 fF at IN, 1.3 ps behind the 50 ohm source
xpb N1 LO_EN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2   ; as xpa

* inverters, fan-out near 1 so every edge completes within half a 6 GHz period at ss_hot
xn1 N2 N1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2       ; drives inv2
xp1 N2 N1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4      ; 2.3 times the NMOS for equal edges
xn2 OUT N2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2      ; drives lo_drv and the line to the core
xp2 OUT N2 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=4     ; 2.3 times the NMOS for equal edges

.ends lo_pre
