* rx_core RF front end

.subckt rx_core RF FBA FBB LOI_P LOI_N LOQ_P LOQ_N BBI_P BBI_N BBQ_P BBQ_N IB_FB IB_GM VGB VDD VSS

* bias references, 50 uA each
xrfb IB_FB IB_FB VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=1     ; 1:143 to the lnta_fb PMOS, 6.7 mA
xrgm IB_GM IB_GM VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=1     ; 1:53 to both lnta_gm PMOS halves, 1.25 mA each
xdfb IB_FB VDD cap_cmim w=26u l=26u                           ; 1 pF, holds the reference below 100 MHz
xdgm IB_GM VDD cap_cmim w=26u l=26u                           ; 1 pF, keeps I and Q from coupling through it

* LNTA and transconductors
xfb RF V1 FBA FBB IB_FB VDD VSS lnta_fb
xgi V1 DI IB_GM VDD VSS lnta_gm
xgq V1 DQ IB_GM VDD VSS lnta_gm
xcoi DI RFI cap_cmim w=40u l=40u                              ; 2.4 pF, 11 ohm at 6 GHz against the mixer
xcoq DQ RFQ cap_cmim w=40u l=40u                              ; 2.4 pF, as I

* mixers
xmi RFI BBI_P BBI_N GIP GIN VSS mixer_sb
xmq RFQ BBQ_P BBQ_N GQP GQN VSS mixer_sb

* final LO drivers
xdip LOI_P DIP VDD VSS lo_drv
xdin LOI_N DIN VDD VSS lo_drv
xdqp LOQ_P DQP VDD VSS lo_drv
xdqn LOQ_N DQN VDD VSS lo_drv

* gate coupling
xcgip DIP GIP cap_cmim w=8u l=8u                              ; 97 fF, about six times the gate and its stub
xcgin DIN GIN cap_cmim w=8u l=8u                              ; as above
xcgqp DQP GQP cap_cmim w=8u l=8u                              ; as above
xcgqn DQN GQN cap_cmim w=8u l=8u                              ; as above

* gate bias
xbip VGB GIP VSS rppd w=0.5u l=40u b=0                        ; 21 kohm, 2 ns against the gate node
xbin VGB GIN VSS rppd w=0.5u l=40u b=0                        ; as above
xbqp VGB GQP VSS rppd w=0.5u l=40u b=0                        ; as above
xbqn VGB GQN VSS rppd w=0.5u l=40u b=0                        ; as above

* estimated wire loads, removed once the layout is extracted
cwv1 V1 VSS 20f                                               ; v1 from the LNTA to both transconductors, 150 um
cwri RFI VSS 8f                                               ; coupling cap to switch pair, 60 um
cwrq RFQ VSS 8f                                               ; as I
cwdip DIP VSS 8f                                              ; equal-length LO line, 60 um
cwdin DIN VSS 8f                                              ; as above
cwdqp DQP VSS 8f                                              ; as above
cwdqn DQN VSS 8f                                              ; as above
cwgip GIP VSS 3f                                              ; gate stub at the switch
cwgin GIN VSS 3f                                              ; as above
cwgqp GQP VSS 3f                                              ; as above
cwgqn GQN VSS 3f                                              ; as above
cwbip BBI_P VSS 10f                                           ; baseband line to the core edge, 80 um
cwbin BBI_N VSS 10f                                           ; as above
cwbqp BBQ_P VSS 10f                                           ; as above
cwbqn BBQ_N VSS 10f                                           ; as above

.ends rx_core
