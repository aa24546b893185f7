* prim_mirror sized as sizes_prims.json
.subckt prim_mirror IREF OUT VCAS VSS
XM1 nref IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 m=1
XM2 nout IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 m=1
XM3 IREF VCAS nref VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 m=1
XM4 OUT VCAS nout VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 m=1
XM5 VSS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 m=1
.ends
