* rx_core RF front end

.subckt rx_core RF FBA FBB LOI_P LOI_N LOQ_P LOQ_N MXI_P MXI_N MXQ_P MXQ_N RFI RFQ IB_FB IB_GM VGB
+ VDD VSS

* bias references, 50 uA each
xrfb IB_FB IB_FB VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=1     ; 1:143 to the lnta_fb PMOS, 6.7 mA
xrgm IB_GM IB_GM VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=1     ; 1:27 to each lnta_gm PMOS half, 1.63 mA a path from 65 uA
xdfb IB_FB VDD cap_cmim w=26u l=26u                           ; 1 pF, holds the reference below 100 MHz
xdgm IB_GM VDD cap_cmim w=26u l=26u                           ; 1 pF, keeps I and Q from coupling through it

* LNTA and transconductors
xfb RF V1 FBA FBB IB_FB VDD VSS lnta_fb
xgi V1 DI IB_GM VDD VSS lnta_gm
xgq V1 DQ IB_GM VDD VSS lnta_gm
xcoi RFI DI cap_cmim w=20u l=20u m=4                          ; 2.4 pF in 20 um units, 11 ohm at 6 GHz; bottom plate on DI
xcoq RFQ DQ cap_cmim w=20u l=20u m=4                          ; as I

* mixers; RFI and RFQ are also the tap ports that iq_match holds at AC ground
xmi RFI MXI_P MXI_N GIP GIN VSS mixer_sb
xmq RFQ MXQ_P MXQ_N GQP GQN VSS mixer_sb

* final LO drivers
xdip LOI_P DIP VDD VSS lo_drv
xdin LOI_N DIN VDD VSS lo_drv
xdqp LOQ_P DQP VDD VSS lo_drv
xdqn LOQ_N DQN VDD VSS lo_drv

* gate coupling
xcgip GIP DIP cap_cmim w=16u l=8u                             ; 0.19 pF, six times the gates; bottom plate on the driver
xcgin GIN DIN cap_cmim w=16u l=8u                             ; as above
xcgqp GQP DQP cap_cmim w=16u l=8u                             ; as above
xcgqn GQN DQN cap_cmim w=16u l=8u                             ; as above

* gate bias
xbip VGB GIP VSS rppd w=0.5u l=40u b=0                        ; 21 kohm, 2 ns against the gate node
xbin VGB GIN VSS rppd w=0.5u l=40u b=0                        ; as above
xbqp VGB GQP VSS rppd w=0.5u l=40u b=0                        ; as above
xbqn VGB GQN VSS rppd w=0.5u l=40u b=0                        ; as above

.ends rx_core
