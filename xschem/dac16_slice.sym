v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=S dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCAS dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=DRVLOW dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VTAIL dir=in}
T {D} -75 -47.5 0 0 0.2 0.2 {}
T {S} -75 -7.5 0 0 0.2 0.2 {}
T {OUTP} 75 -47.5 0 1 0.2 0.2 {}
T {OUTN} 75 -27.5 0 1 0.2 0.2 {}
T {VCAS} -75 -27.5 0 0 0.2 0.2 {}
T {VDD} -75 12.5 0 0 0.2 0.2 {}
T {VSS} -75 32.5 0 0 0.2 0.2 {}
T {DRVLOW} 75 12.5 0 1 0.2 0.2 {}
T {VTAIL} 75 32.5 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
