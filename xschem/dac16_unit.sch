v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 230 20 250 {lab=ncas}
N 20 250 20 270 {lab=ncas}
N -80 130 -80 150 {lab=nsw}
N -80 150 20 150 {lab=nsw}
N 20 150 120 150 {lab=nsw}
N 120 130 120 150 {lab=nsw}
N 20 150 20 170 {lab=nsw}
N -80 40 -80 70 {lab=OUTP}
N -140 40 -80 40 {lab=OUTP}
N 120 40 120 70 {lab=OUTN}
N 120 40 180 40 {lab=OUTN}
N -160 100 -120 100 {lab=SWP}
N 160 100 200 100 {lab=SWN}
N -80 200 -20 200 {lab=VCAS}
N -80 300 -20 300 {lab=VBN}
N 20 330 20 370 {lab=VSS}
N 20 200 50 200 {lab=VSS}
N 20 300 50 300 {lab=VSS}
N -80 100 -60 100 {lab=VSS}
N 100 100 120 100 {lab=VSS}
C {devices/opin.sym} -140 40 0 1 {name=p1 lab=OUTP}
C {devices/opin.sym} 180 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -160 100 0 0 {name=p3 lab=SWP}
C {devices/ipin.sym} 200 100 0 1 {name=p4 lab=SWN}
C {devices/ipin.sym} -80 200 0 0 {name=p5 lab=VCAS}
C {devices/ipin.sym} -80 300 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} 20 370 1 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 50 200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 50 300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=nsw}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 100 0 0 {name=M3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 100 0 1 {name=M4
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
