* TIA
.subckt tia INP INN OUTP OUTN VOCM IB VDD VSS
Xota INP INN OUTP OUTN OUTP OUTN VOCM IB VDD VSS tia_ota
Xnet INP INN OUTP OUTN VSS tia_net
.ends tia
