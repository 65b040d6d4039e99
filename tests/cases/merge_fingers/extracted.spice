* top, extracted by Magic
.subckt top IN OUT G1 G2 VDD VSS
X0 mid IN VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.5p ps=3.2u w=1u l=0.13u pre_layout=0
X1 VSS IN mid VSS sg13_lv_nmos ad=0.5p pd=3.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X2 mid IN VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X3 mid xinv_gp VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.7p ps=4.8u w=2u l=0.13u pre_layout=0
X4 VDD xinv_gp mid VDD sg13_lv_pmos ad=0.7p pd=4.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X5 mid G1 OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 OUT G1 mid VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X7 mid G2 OUT VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X8 OUT G2 mid VSS sg13_lv_nmos ad=0.5p pd=3.2u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X9 mid G2 OUT VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X10 OUT G2 mid VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X11 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0 ps=0 w=1u l=0.13u pre_layout=0
X12 OUT VSS cap_cmim l=10u w=10u
X13 OUT VSS cap_cmim l=10u w=10u
X14 IN xinv_gp cap_cmim l=5u w=5u
X15 IN mid VSS rppd l=10u w=0.5u
Cw0 IN VSS 1.5e-15
Cw1 mid OUT 2.25e-16
Rfloat0 net_1 0 1e15
.ends top
