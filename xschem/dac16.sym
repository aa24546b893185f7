v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 100 -160 80 -160 {}
L 4 100 -140 80 -140 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=D0 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=D1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=D2 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=D3 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D4 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D5 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D6 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D7 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=D8 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=D9 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=D10 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=D11 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=D12 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=D13 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=D14 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=D15 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=IREF dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=OUTP dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=OUTN dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=VDD dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=VSS dir=inout}
T {D0} -75 -167.5 0 0 0.2 0.2 {}
T {D1} -75 -147.5 0 0 0.2 0.2 {}
T {D2} -75 -127.5 0 0 0.2 0.2 {}
T {D3} -75 -107.5 0 0 0.2 0.2 {}
T {D4} -75 -87.5 0 0 0.2 0.2 {}
T {D5} -75 -67.5 0 0 0.2 0.2 {}
T {D6} -75 -47.5 0 0 0.2 0.2 {}
T {D7} -75 -27.5 0 0 0.2 0.2 {}
T {D8} -75 -7.5 0 0 0.2 0.2 {}
T {D9} -75 12.5 0 0 0.2 0.2 {}
T {D10} -75 32.5 0 0 0.2 0.2 {}
T {D11} -75 52.5 0 0 0.2 0.2 {}
T {D12} -75 72.5 0 0 0.2 0.2 {}
T {D13} -75 92.5 0 0 0.2 0.2 {}
T {D14} -75 112.5 0 0 0.2 0.2 {}
T {D15} -75 132.5 0 0 0.2 0.2 {}
T {IREF} -75 152.5 0 0 0.2 0.2 {}
T {OUTP} 75 -167.5 0 1 0.2 0.2 {}
T {OUTN} 75 -147.5 0 1 0.2 0.2 {}
T {VDD} 75 -127.5 0 1 0.2 0.2 {}
T {VSS} 75 -107.5 0 1 0.2 0.2 {}
T {@symname} 0 185 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -195 0 0 0.2 0.2 {}
