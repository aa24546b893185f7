v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=S}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
T {Cascode, switch pair and driver of one element} -420 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 0 {name=M2
L=0.5
W=1
nf=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M3
L=0.5
W=1
nf=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -60 0 0 {name=M4
L=0.5
W=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=M5
L=1.2
W=0.42
nf=1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -60 0 0 {name=M6
L=0.5
W=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=M7
L=0.5
W=0.42
nf=1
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
T {Both switches are off for a moment at each rising edge of D, because the crossing that two inverters can reach lies below the switch threshold (x plus VT). Small, fast inverters keep that gap short.} 360 140 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -80 30 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -80 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 120 30 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l22 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l23 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 580 60 0 0 {name=l26 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
