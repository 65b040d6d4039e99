* lo_drv final LO inverter

.subckt lo_drv IN OUT VDD VSS
xmn OUT IN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2      ; fan-out near 1 into gate coupling, switch gate and line
xmp OUT IN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4     ; 2.3 times the NMOS for equal edges
.ends lo_drv
