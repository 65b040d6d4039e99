* lo_drv final LO inverter

.subckt lo_drv IN OUT VDD VSS
xmn OUT IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4     ; fan-out near 1 into gate coupling, switch gates and line
xmp OUT IN VDD VDD sg13_lv_pmos w=28u l=0.13u ng=8     ; 2.3 times the NMOS for equal edges
.ends lo_drv
