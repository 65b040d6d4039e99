* lo_drv final LO inverter

.subckt lo_drv IN OUT VDD VSS
xmn OUT IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmp OUT IN VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
.ends lo_drv
