* Test path
.subckt test_path TSTP TSTN BBP BBN VICM LO_EN TST_EN VDD VSS

* mode decode, park = NOR(LO_EN, TST_EN)
XMIP lo_en_b LO_EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN lo_en_b LO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNP1 nor1 LO_EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMNP2 park TST_EN nor1 VDD sg13_lv_pmos w=2u l=0.13u
XMNN1 park LO_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNN2 park TST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* P side
XSAP BBP lo_en_b tap VSS sg13_lv_nmos w=100u l=0.13u ng=10 ; 10 ohm at 0.25 V, 2% of the path
XRTP1 tap tup VSS rppd w=2u l=8.3u                        ; R_T 276 ohm as four parallel units, so with switches and
XRTP2 tap tup VSS rppd w=2u l=8.3u                        ; the tester 50 ohm the path is the extracted mixer R_S, 340 ohm
XRTP3 tap tup VSS rppd w=2u l=8.3u
XRTP4 tap tup VSS rppd w=2u l=8.3u
XSTP tup TST_EN TSTP VSS sg13_lv_nmos w=100u l=0.13u ng=10 ; tester switch, equal to the park switch
XSKP tup park VICM VSS sg13_lv_nmos w=100u l=0.13u ng=10   ; park switch, same source resistance

* N side
XSAN BBN lo_en_b tan VSS sg13_lv_nmos w=100u l=0.13u ng=10
XRTN1 tan tun VSS rppd w=2u l=8.3u
XRTN2 tan tun VSS rppd w=2u l=8.3u
XRTN3 tan tun VSS rppd w=2u l=8.3u
XRTN4 tan tun VSS rppd w=2u l=8.3u
XSTN tun TST_EN TSTN VSS sg13_lv_nmos w=100u l=0.13u ng=10
XSKN tun park VICM VSS sg13_lv_nmos w=100u l=0.13u ng=10
.ends test_path
