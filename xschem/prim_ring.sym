v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=G dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=S dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {D} -55 -37.5 0 0 0.2 0.2 {}
T {G} -55 -17.5 0 0 0.2 0.2 {}
T {S} -55 2.5 0 0 0.2 0.2 {}
T {VSS} -55 22.5 0 0 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
