* top, extracted by Magic
* parallel fingers merged into the schematic's devices by scripts/merge_fingers.tcl
.subckt top IN OUT G1 G2 VDD VSS
Xxinv_xmn mid IN VSS VSS sg13_lv_nmos ad=0.9p pd=6.6u as=1.3p ps=8.6u w=3u l=0.13u ng=3 pre_layout=0
Xxinv_xmp mid xinv_gp VDD VDD sg13_lv_pmos ad=0.8p pd=5.6u as=1.4p ps=9.6u w=4u l=0.13u ng=2 pre_layout=0
X5 mid G1 OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 OUT G1 mid VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Xxs3 mid G2 OUT VSS sg13_lv_nmos ad=0.8p pd=5.6u as=0.9p ps=6u w=4u l=0.13u ng=2 pre_layout=0
Xxs4 mid G2 OUT VSS sg13_lv_nmos ad=0.8p pd=5.6u as=0.8p ps=5.6u w=4u l=0.13u ng=2 pre_layout=0
X11 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X12 OUT VSS cap_cmim l=10u w=10u
X13 OUT VSS cap_cmim l=10u w=10u
X14 IN xinv_gp cap_cmim l=5u w=5u
X15 IN mid VSS rppd l=10u w=0.5u
Cw0 IN VSS 1.5e-15
Cw1 mid OUT 2.25e-16
Rfloat0 net_1 0 1e15
.ends top
