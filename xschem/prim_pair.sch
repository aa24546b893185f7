v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -240 -140 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -240 -100 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -240 -60 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} -240 -20 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} -240 20 0 0 {name=p5 lab=S}
C {devices/iopin.sym} -240 60 0 0 {name=p6 lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=1.5
W=8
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
L=1.5
W=8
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
L=1.5
W=8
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=B}
T {dummy fingers, two at each end of the shared diffusion} 360 50 0 0 0.3 0.3 {}
