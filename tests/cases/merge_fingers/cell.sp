* top small merge case

.subckt top IN OUT G1 G2 VDD VSS
xinv IN MID VDD VSS inv
xs1 MID G1 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs2 MID G1 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs3 MID G2 OUT VSS sg13_lv_nmos w=4u l=0.13u ng=2
xs4 MID G2 OUT VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc OUT VSS cap_cmim w=10u l=10u m=2
.ends top

.subckt inv A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
xmp Y GP VDD VDD sg13_lv_pmos
+ w=4u l=0.13u ng=2
xcp A GP cap_cmim w=5u l=5u
xr A Y VSS rppd w=0.5u l=10u b=0
.ends inv
