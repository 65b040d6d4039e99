* Bench ports of the channel

* RF port: 50 ohm source, bondpad, shunt inductor of Q 15 at 6 GHz. L_sh resonates the pad, the
* wiring and the bottom plates of the drawn core at the input.
.param lsh=0.9n
.subckt rf_port EMF RF VSS
Rsrc EMF RF 50
Xpad RF bondpad
Cpad RF VSS 50f                 ; 80 um pad on the top metal; the kit bondpad model holds no capacitance
Lsh RF lq {lsh}
Rsh lq VSS {2*3.14159265*6e9*lsh/15}
.ends rf_port

* baseband load: 1 pF per output, 10 kohm across the pair
.subckt bb_load P N VSS
Cp P VSS 1p
Cn N VSS 1p
Rd P N 10k
.ends bb_load

* LO port: 0 to VDD square waves with 25 ps edges through 50 ohm, Q a quarter period after I
.param flo=6e9 tedge=25p
.subckt lo_port LOI_P LOI_N LOQ_P LOQ_N VSS
Vlip lip VSS pulse(0 {vdd} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Vlin lin VSS pulse(0 {vdd} {0.5/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Vlqp lqp VSS pulse(0 {vdd} {0.25/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Vlqn lqn VSS pulse(0 {vdd} {0.75/flo} {tedge} {tedge} {0.5/flo-tedge} {1/flo})
Rlip lip LOI_P 50
Rlin lin LOI_N 50
Rlqp lqp LOQ_P 50
Rlqn lqn LOQ_N 50
.ends lo_port

* Baseband mode lines as rx_ctrl drives them, each through 1 kohm to the rail of its level. bw is
* the baseband edge in MHz: 20 for BW20, 40 for the default mode, 80 for BW80.
.param bw=40
.subckt mode_lines BW20 BW80 VDD VSS
R20h VDD BW20 {bw==20 ? 1k : 1T}
R20l BW20 VSS {bw==20 ? 1T : 1k}
R80h VDD BW80 {bw==80 ? 1k : 1T}
R80l BW80 VSS {bw==80 ? 1T : 1k}
.ends mode_lines
