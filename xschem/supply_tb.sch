v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac16 average VSS current, every element toggling at 50 MHz} -820 -260 0 0 0.4 0.4 {}
C {dac16.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l5 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l8 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 20 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 40 0 0 {name=l11 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 80 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 100 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 120 0 0 {name=l15 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 140 0 0 {name=l16 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 200 160 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} -800 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -800 -30 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -800 30 0 0 {name=l23 lab=0}
C {devices/isource.sym} -700 0 0 0 {name=IIN value=10u}
C {devices/lab_pin.sym} -700 -30 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -700 30 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} -600 0 0 0 {name=VOUTP value=1.65 savecurrent=false}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} -600 30 0 0 {name=l27 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=VOUTN value=1.65 savecurrent=false}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} -500 30 0 0 {name=l29 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VD value="PULSE(0 \{vdd\} 9.6875n 0.625n 0.625n 19.375n 40n)" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/gnd.sym} -400 30 0 0 {name=l31 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VSS value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} -300 30 0 0 {name=l33 lab=0}
C {devices/code_shown.sym} -820 200 0 0 {name=s1 only_toplevel=false value="
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU is selected because Sparse, the default here, factors the extracted
* netlist about ten times slower.
.options klu

* A maximum step of 50 ps puts the average within 0.1 % of a 5 ps run at tt
* and of a 20 ps run at ss and ff, and 80 ps does not at ff. Whenever the step
* changes, search each log for a timestep too small abort, because one
* extracted run stopped that way at a D edge with a 10 ps step.
.control
save i(vss)

* Toggle every element for 24 cycles
tran 10p 480n 0 50p

* Average VSS over the last 20 cycles
let vss_ua = 1e6 * i(vss)
meas tran i_total_ua AVG vss_ua from=80n to=480n
.endc
"}
