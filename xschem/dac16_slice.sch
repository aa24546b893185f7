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
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=DRVLOW}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=VTAIL}
T {Cascode, switch pair and driver of one element} -420 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 100 0 0 {name=M2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 100 0 0 {name=M3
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -160 0 0 {name=M4
L=1
W=0.42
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -40 0 0 {name=M5
L=1.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -160 0 0 {name=M6
L=0.5
W=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -40 0 0 {name=M7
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 80 0 0 {name=M8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -160 0 0 {name=M9
L=0.85
W=0.42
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -40 0 0 {name=M10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=M11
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M12
L=0.65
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
T {Each switch gate rises through its pfet and falls to the rail DRVLOW only once the other gate has risen, through an nfet that the other gate turns on and a tail that limits the current. The falling gate then stays above x plus VT until the rising gate has passed it, so one switch is always on.} 360 280 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 70 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -120 100 0 0 {name=l6 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -80 130 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -80 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 70 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 80 100 0 0 {name=l10 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 120 130 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 120 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l17 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l22 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l23 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l25 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l26 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l27 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 50 0 1 {name=l29 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 580 80 0 0 {name=l30 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 110 0 1 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l34 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l35 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l37 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l39 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 50 0 1 {name=l41 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 780 80 0 0 {name=l42 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 820 110 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 170 0 1 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 200 0 0 {name=l46 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 720 230 0 1 {name=l47 sig_type=std_logic lab=DRVLOW}
C {devices/lab_pin.sym} 720 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
