v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=D6}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=D7}
C {devices/ipin.sym} -600 -160 0 0 {name=p9 lab=D8}
C {devices/ipin.sym} -600 -130 0 0 {name=p10 lab=D9}
C {devices/ipin.sym} -600 -100 0 0 {name=p11 lab=D10}
C {devices/ipin.sym} -600 -70 0 0 {name=p12 lab=D11}
C {devices/ipin.sym} -600 -40 0 0 {name=p13 lab=D12}
C {devices/ipin.sym} -600 -10 0 0 {name=p14 lab=D13}
C {devices/ipin.sym} -600 20 0 0 {name=p15 lab=D14}
C {devices/ipin.sym} -600 50 0 0 {name=p16 lab=D15}
C {devices/ipin.sym} -600 80 0 0 {name=p17 lab=IREF}
C {devices/opin.sym} -600 110 0 0 {name=p18 lab=OUTP}
C {devices/opin.sym} -600 140 0 0 {name=p19 lab=OUTN}
C {devices/iopin.sym} -600 170 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p21 lab=VSS}
T {Current source array, drawn as one common-centroid array} -300 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 -360 0 0 {name=MS0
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -360 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -360 0 0 {name=MS2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -360 0 0 {name=MS3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -360 0 0 {name=MS4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -360 0 0 {name=MS5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -360 0 0 {name=MS6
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -360 0 0 {name=MS7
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 -220 0 0 {name=MS8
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -220 0 0 {name=MS9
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -220 0 0 {name=MS10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -220 0 0 {name=MS11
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -220 0 0 {name=MS12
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -220 0 0 {name=MS13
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -220 0 0 {name=MS14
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -220 0 0 {name=MS15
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 -80 0 0 {name=MSREF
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -80 0 0 {name=MDUMMY
L=10
W=62.1
nf=46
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
T {46 dummy segments (19 x 6 positions less 17 units of 4)} -180 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -80 0 0 {name=MCREF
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
T {Cascode bias} 300 -470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -180 0 0 {name=MB1
L=10
W=1.35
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -360 0 0 {name=MB2
L=3
W=2.8
nf=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -360 0 0 {name=MB3
L=3
W=1.4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -180 0 0 {name=MB4
L=1
W=1.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -40 0 0 {name=MB5
L=1.5
W=1.5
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
T {MB1 copies one source finger and sinks IREF / 4. MB2 and MB3 halve it into MB4 and MB5, and MB4 copies one cascode finger.} 300 40 0 0 0.25 0.25 {}
T {Element heads} -300 160 0 0 0.4 0.4 {}
C {dac16_slice.sym} -200 280 0 0 {name=x0}
C {dac16_slice.sym} 60 280 0 0 {name=x1}
C {dac16_slice.sym} 320 280 0 0 {name=x2}
C {dac16_slice.sym} 580 280 0 0 {name=x3}
C {dac16_slice.sym} 840 280 0 0 {name=x4}
C {dac16_slice.sym} 1100 280 0 0 {name=x5}
C {dac16_slice.sym} 1360 280 0 0 {name=x6}
C {dac16_slice.sym} 1620 280 0 0 {name=x7}
C {dac16_slice.sym} -200 500 0 0 {name=x8}
C {dac16_slice.sym} 60 500 0 0 {name=x9}
C {dac16_slice.sym} 320 500 0 0 {name=x10}
C {dac16_slice.sym} 580 500 0 0 {name=x11}
C {dac16_slice.sym} 840 500 0 0 {name=x12}
C {dac16_slice.sym} 1100 500 0 0 {name=x13}
C {dac16_slice.sym} 1360 500 0 0 {name=x14}
C {dac16_slice.sym} 1620 500 0 0 {name=x15}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -360 0 0 {name=MR1
L=0.5
W=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -360 0 0 {name=MR2
L=10
W=20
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -180 0 0 {name=MR3
L=3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -180 0 0 {name=MR4
L=8.5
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
T {Driver rail and tail bias} 700 -470 0 0 0.4 0.4 {}
T {MR1 clamps the rail drvlow near one pfet threshold above VSS and takes the charge of every falling switch gate. It sits in an n-well of its own on drvlow. MR2 holds the rail when all 16 gates fall together. MR3 copies 0.15 of the pbias diode into the tail diode MR4, whose gate biases the tail of every driver.} 700 -100 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -260 -390 0 1 {name=l1 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -260 -330 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -360 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -390 0 1 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -160 -360 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 -330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -360 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l9 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -390 0 1 {name=l13 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -390 0 1 {name=l17 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -390 0 1 {name=l21 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l25 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l29 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -250 0 1 {name=l33 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -260 -190 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -220 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -250 0 1 {name=l37 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} -160 -220 0 0 {name=l38 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 -190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -220 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l41 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l45 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 160 -190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -220 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l49 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 260 -220 0 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 300 -190 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l53 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l57 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l58 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l61 sig_type=std_logic lab=s15}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -110 0 1 {name=l65 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -260 -50 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -80 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -110 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -50 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -80 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l73 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l74 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l75 sig_type=std_logic lab=sref}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -210 0 1 {name=l77 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 360 -150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -180 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -390 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l83 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 360 -360 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l86 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l87 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l89 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l90 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l91 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l93 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l94 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 240 0 0 {name=l97 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -300 280 0 0 {name=l98 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -100 240 0 1 {name=l99 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -100 260 0 1 {name=l100 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -300 260 0 0 {name=l101 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -300 300 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 320 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 240 0 0 {name=l104 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -40 280 0 0 {name=l105 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 160 240 0 1 {name=l106 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 160 260 0 1 {name=l107 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -40 260 0 0 {name=l108 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -40 300 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 320 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 240 0 0 {name=l111 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 220 280 0 0 {name=l112 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 240 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 260 0 1 {name=l114 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 260 0 0 {name=l115 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 320 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 240 0 0 {name=l118 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 480 280 0 0 {name=l119 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 680 240 0 1 {name=l120 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 260 0 1 {name=l121 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 260 0 0 {name=l122 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 320 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l125 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 740 280 0 0 {name=l126 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 940 240 0 1 {name=l127 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 940 260 0 1 {name=l128 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 740 260 0 0 {name=l129 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 320 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l132 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l133 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l134 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l135 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l136 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l139 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l140 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1460 240 0 1 {name=l141 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l142 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l143 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l146 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l147 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l148 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l149 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l150 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 460 0 0 {name=l153 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} -300 500 0 0 {name=l154 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} -100 460 0 1 {name=l155 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -100 480 0 1 {name=l156 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -300 480 0 0 {name=l157 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -300 520 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 540 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 460 0 0 {name=l160 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} -40 500 0 0 {name=l161 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 160 460 0 1 {name=l162 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 160 480 0 1 {name=l163 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -40 480 0 0 {name=l164 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -40 520 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 540 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 460 0 0 {name=l167 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 220 500 0 0 {name=l168 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 420 460 0 1 {name=l169 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 480 0 1 {name=l170 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 480 0 0 {name=l171 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 220 520 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 540 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 460 0 0 {name=l174 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 480 500 0 0 {name=l175 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 680 460 0 1 {name=l176 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 480 0 1 {name=l177 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 480 480 0 0 {name=l178 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 480 520 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 540 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 460 0 0 {name=l181 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 740 500 0 0 {name=l182 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 940 460 0 1 {name=l183 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 940 480 0 1 {name=l184 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 740 480 0 0 {name=l185 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 740 520 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 540 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l188 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l189 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 1200 460 0 1 {name=l190 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1200 480 0 1 {name=l191 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l192 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 460 0 0 {name=l195 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l196 sig_type=std_logic lab=s14}
C {devices/lab_pin.sym} 1460 460 0 1 {name=l197 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1460 480 0 1 {name=l198 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l199 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 540 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l202 sig_type=std_logic lab=D15}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l203 sig_type=std_logic lab=s15}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l204 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l205 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l206 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 300 0 1 {name=l209 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} -100 320 0 1 {name=l210 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 160 300 0 1 {name=l211 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 160 320 0 1 {name=l212 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 300 0 1 {name=l213 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 420 320 0 1 {name=l214 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 680 300 0 1 {name=l215 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 680 320 0 1 {name=l216 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 940 300 0 1 {name=l217 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 940 320 0 1 {name=l218 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l219 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1200 320 0 1 {name=l220 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l221 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1460 320 0 1 {name=l222 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l223 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l224 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} -100 520 0 1 {name=l225 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} -100 540 0 1 {name=l226 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 160 520 0 1 {name=l227 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 160 540 0 1 {name=l228 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 420 520 0 1 {name=l229 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 420 540 0 1 {name=l230 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 680 520 0 1 {name=l231 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 680 540 0 1 {name=l232 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 940 520 0 1 {name=l233 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 940 540 0 1 {name=l234 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l235 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1200 540 0 1 {name=l236 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l237 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1460 540 0 1 {name=l238 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l239 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 1720 540 0 1 {name=l240 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l241 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l244 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 980 -390 0 1 {name=l245 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l247 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l250 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l251 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l253 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l254 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l255 sig_type=std_logic lab=drvlow}
C {devices/lab_pin.sym} 980 -180 0 1 {name=l256 sig_type=std_logic lab=VSS}
