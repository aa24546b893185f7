v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 60 0 80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=OUTP dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=OUTN dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SWP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SWN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VCAS dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VBN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {OUTP} -17.5 -57.5 3 1 0.2 0.2 {}
T {OUTN} 22.5 -57.5 3 1 0.2 0.2 {}
T {SWP} -55 -47.5 0 0 0.2 0.2 {}
T {SWN} -55 -27.5 0 0 0.2 0.2 {}
T {VCAS} -55 12.5 0 0 0.2 0.2 {}
T {VBN} -55 32.5 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
