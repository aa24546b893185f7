v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac16 full scale over OUTP and OUTN from 1.2 V to 2.1 V, codes 16 and 0} -820 -260 0 0 0.4 0.4 {}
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
C {devices/gnd.sym} 400 -100 0 0 {name=l21 lab=0}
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
C {devices/vsource.sym} -400 0 0 0 {name=VD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/gnd.sym} -400 30 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} -820 200 0 0 {name=s1 only_toplevel=false value="
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU is selected because Sparse, the default here, factors the extracted
* netlist about ten times slower.
.options klu

* Every point of a sweep takes 40 to 120 Newton iterations on the extracted
* netlist, so the outputs are swept in 50 mV steps. Point 9 lies at 1.65 V.
.control
save i(voutp) i(voutn) v(outp) v(outn)
let full_scale = 16 * @iin[dc]

* Sweep OUTP at code 16
dc voutp 1.2 2.1 0.05
let outp_current = -i(voutp)
let outp_change = 100 * (vecmax(outp_current) - vecmin(outp_current)) / outp_current[9]
let outp_gain = 100 * abs(outp_current[9] / full_scale - 1)
settype notype outp_current
write compliance_outp.raw v(outp) outp_current

* Sweep OUTN at code 0
alter vd dc = 0
dc voutn 1.2 2.1 0.05
let outn_current = -i(voutn)
let outn_change = 100 * (vecmax(outn_current) - vecmin(outn_current)) / outn_current[9]
let outn_gain = 100 * abs(outn_current[9] / full_scale - 1)
settype notype outn_current
write compliance_outn.raw v(outn) outn_current

* Take the worse side
let fs_change_pct = (dc1.outp_change + outn_change + abs(dc1.outp_change - outn_change)) / 2
let fs_gain_pct = (dc1.outp_gain + outn_gain + abs(dc1.outp_gain - outn_gain)) / 2
echo fs_change_pct = $&fs_change_pct
echo fs_gain_pct = $&fs_gain_pct
.endc
"}
