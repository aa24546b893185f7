v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -100 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -240 -60 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -240 -20 0 0 {name=p3 lab=VCAS}
C {devices/iopin.sym} -240 20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1
L=10
W=5.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=M2
L=10
W=5.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M3
L=1
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 90 0 1 {name=l11 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=M4
L=1
W=3
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 60 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 90 0 1 {name=l15 sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=M5
L=10
W=5.4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {dummy fingers, two at each end of the source diffusion} 360 250 0 0 0.3 0.3 {}
