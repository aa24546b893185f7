* dac16_unit sized as sizes_dac16_unit.json
.subckt dac16_unit OUTP OUTN SWP SWN VCAS VBN VSS
XM1 ncas VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10.6 W=23 nf=4 m=1
XM2 nsw VCAS ncas VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3
+ nf=2 m=1
XM3 OUTP SWP nsw VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
XM4 OUTN SWN nsw VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends
