* TIA
.subckt tia INP INN OUTP OUTN VOCM IB BW20 BW80 VDD VSS
Xota INP INN OUTP OUTN OUTP OUTN VOCM IB BW20 BW80 VDD VSS tia_ota
Xnet INP INN OUTP OUTN BW20 BW80 VDD VSS tia_net
.ends tia
