* candidate driver with a raised low level, for the netlist tests
.subckt dac16_slice D S OUTP OUTN VCAS VDD VSS
XM4 n D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.7 nf=1
XM8 n D vlow VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
.ends
