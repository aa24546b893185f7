.subckt dac16 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 IREF OUTP OUTN VDD VSS
XMB3 VCAS pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=1.4 nf=1
x0 D0 s0 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x1 D1 s1 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x2 D2 s2 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x3 D3 s3 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x4 D4 s4 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x5 D5 s5 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x6 D6 s6 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x7 D7 s7 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x8 D8 s8 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x9 D9 s9 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x10 D10 s10 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x11 D11 s11 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x12 D12 s12 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x13 D13 s13 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x14 D14 s14 OUTP OUTN VCAS VDD
+ VSS dac16_slice
x15 D15 s15 OUTP OUTN VCAS VDD
+ VSS dac16_slice
.ends
.subckt dac16_slice D S OUTP OUTN VCAS VDD VSS
XM4 n D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.7 nf=1
.ends
