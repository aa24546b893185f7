v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -190 60 -190 {}
L 4 60 -190 60 190 {}
L 4 60 190 -60 190 {}
L 4 -60 190 -60 -190 {}
L 4 -80 -170 -60 -170 {}
L 4 -80 -150 -60 -150 {}
L 4 -80 -130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=U0 dir=inout}
B 5 -82.5 -152.5 -77.5 -147.5 {name=U1 dir=inout}
B 5 -82.5 -132.5 -77.5 -127.5 {name=U2 dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=U3 dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=U4 dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=U5 dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=U6 dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=U7 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=U8 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=U9 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=U10 dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=U11 dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=U12 dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=U13 dir=inout}
B 5 -82.5 107.5 -77.5 112.5 {name=U14 dir=inout}
B 5 -82.5 127.5 -77.5 132.5 {name=U15 dir=inout}
B 5 -82.5 147.5 -77.5 152.5 {name=G dir=in}
B 5 -82.5 167.5 -77.5 172.5 {name=VSS dir=inout}
T {U0} -55 -177.5 0 0 0.2 0.2 {}
T {U1} -55 -157.5 0 0 0.2 0.2 {}
T {U2} -55 -137.5 0 0 0.2 0.2 {}
T {U3} -55 -117.5 0 0 0.2 0.2 {}
T {U4} -55 -97.5 0 0 0.2 0.2 {}
T {U5} -55 -77.5 0 0 0.2 0.2 {}
T {U6} -55 -57.5 0 0 0.2 0.2 {}
T {U7} -55 -37.5 0 0 0.2 0.2 {}
T {U8} -55 -17.5 0 0 0.2 0.2 {}
T {U9} -55 2.5 0 0 0.2 0.2 {}
T {U10} -55 22.5 0 0 0.2 0.2 {}
T {U11} -55 42.5 0 0 0.2 0.2 {}
T {U12} -55 62.5 0 0 0.2 0.2 {}
T {U13} -55 82.5 0 0 0.2 0.2 {}
T {U14} -55 102.5 0 0 0.2 0.2 {}
T {U15} -55 122.5 0 0 0.2 0.2 {}
T {G} -55 142.5 0 0 0.2 0.2 {}
T {VSS} -55 162.5 0 0 0.2 0.2 {}
T {@symname} 0 195 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -205 0 0 0.2 0.2 {}
