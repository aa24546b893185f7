v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prim_mirror copy error, IREF 10 uA, OUT swept from 1.2 V to VDD} -420 -160 0 0 0.4 0.4 {}
C {prim_mirror.sym} 140 0 0 0 {name=x1}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 60 -10 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 10 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/gnd.sym} 60 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -400 30 0 0 {name=l6 lab=0}
C {devices/isource.sym} -300 0 0 0 {name=IIN value=10u}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -300 30 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} -200 0 0 0 {name=VCAS value=2.05 savecurrent=false}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l9 sig_type=std_logic lab=VCAS}
C {devices/gnd.sym} -200 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=VOUT value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} -100 30 0 0 {name=l12 lab=0}
C {devices/code_shown.sym} -420 100 0 0 {name=s1 only_toplevel=false value="
* VCAS is held by a source at 2.05 V rather than a bias branch of kit devices,
* because the DAC's bias branch is not drawn yet. At OUT = 1.2 V this value
* keeps both sources and both cascodes of the extracted mirror saturated at
* tt, ss (3.0 V, 125 C) and ff (3.6 V, -40 C), with at least 0.12 V of
* vds - vdsat (the output source at ss). benches/mirror_op.py prints them.
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.dc VOUT 1.2 \{vdd\} 0.01
.control
run
let error_pct = 100 * abs(-i(vout) / @iin[dc] - 1)
let worst = vecmax(error_pct)
echo copy_error_pct = $&worst
.endc
"}
