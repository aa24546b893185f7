v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prim_pair input offset, 10 uA tail, GA - GB swept about GB} -520 -200 0 0 0.4 0.4 {}
C {prim_pair.sym} 140 0 0 0 {name=x1}
C {devices/lab_pin.sym} 60 -50 0 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 60 -10 0 0 {name=l3 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 60 10 0 0 {name=l4 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 60 30 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/gnd.sym} 60 50 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=VDA value=\{vdd-1\} savecurrent=false}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l7 sig_type=std_logic lab=DA}
C {devices/gnd.sym} -500 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VDB value=\{vdd-1\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l9 sig_type=std_logic lab=DB}
C {devices/gnd.sym} -400 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l11 sig_type=std_logic lab=GB}
C {devices/gnd.sym} -300 30 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=VID value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l13 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -200 30 0 0 {name=l14 sig_type=std_logic lab=GB}
C {devices/isource.sym} -100 0 0 0 {name=ITAIL value=10u}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=S}
C {devices/gnd.sym} -100 30 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} -520 100 0 0 {name=s1 only_toplevel=false value="
* Both drains are held at vdd - 1 V, as a pfet mirror load would hold them,
* so that the offset is the pair's alone. The sweep covers +-50 mV, beyond
* ten sigma of a sample, and the offset is interpolated linearly between the
* two steps where the drain currents cross. A crossing outside the sweep
* ends in an ngspice error, which voids the run, rather than a wrong figure.
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.dc VID -50m 50m 0.5m
.control
run
let unbalance = i(vdb) - i(vda)
let vid = v(ga) - v(gb)
let k = mean(unbalance lt 0) * length(unbalance) - 1
let vos_mv = 1000 * (vid[k] - unbalance[k] * (vid[k+1] - vid[k]) / (unbalance[k+1] - unbalance[k]))
echo vos_mv = $&vos_mv
.endc
"}
