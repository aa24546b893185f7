v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac16 element 0 against the mean of all 16, one op per code from 0 to 16} -820 -260 0 0 0.4 0.4 {}
C {dac16.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l2 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l3 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l5 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l6 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l7 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l8 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=D8}
C {devices/lab_pin.sym} 200 20 0 0 {name=l10 sig_type=std_logic lab=D9}
C {devices/lab_pin.sym} 200 40 0 0 {name=l11 sig_type=std_logic lab=D10}
C {devices/lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=D11}
C {devices/lab_pin.sym} 200 80 0 0 {name=l13 sig_type=std_logic lab=D12}
C {devices/lab_pin.sym} 200 100 0 0 {name=l14 sig_type=std_logic lab=D13}
C {devices/lab_pin.sym} 200 120 0 0 {name=l15 sig_type=std_logic lab=D14}
C {devices/lab_pin.sym} 200 140 0 0 {name=l16 sig_type=std_logic lab=D15}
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
C {devices/vsource.sym} -800 200 0 0 {name=VD0 value=0 savecurrent=false}
C {devices/lab_pin.sym} -800 170 0 0 {name=l30 sig_type=std_logic lab=D0}
C {devices/gnd.sym} -800 230 0 0 {name=l31 lab=0}
C {devices/vsource.sym} -700 200 0 0 {name=VD1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -700 170 0 0 {name=l32 sig_type=std_logic lab=D1}
C {devices/gnd.sym} -700 230 0 0 {name=l33 lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=VD2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -600 170 0 0 {name=l34 sig_type=std_logic lab=D2}
C {devices/gnd.sym} -600 230 0 0 {name=l35 lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=VD3 value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 170 0 0 {name=l36 sig_type=std_logic lab=D3}
C {devices/gnd.sym} -500 230 0 0 {name=l37 lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=VD4 value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 170 0 0 {name=l38 sig_type=std_logic lab=D4}
C {devices/gnd.sym} -400 230 0 0 {name=l39 lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=VD5 value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 170 0 0 {name=l40 sig_type=std_logic lab=D5}
C {devices/gnd.sym} -300 230 0 0 {name=l41 lab=0}
C {devices/vsource.sym} -200 200 0 0 {name=VD6 value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 170 0 0 {name=l42 sig_type=std_logic lab=D6}
C {devices/gnd.sym} -200 230 0 0 {name=l43 lab=0}
C {devices/vsource.sym} -100 200 0 0 {name=VD7 value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 170 0 0 {name=l44 sig_type=std_logic lab=D7}
C {devices/gnd.sym} -100 230 0 0 {name=l45 lab=0}
C {devices/vsource.sym} -800 350 0 0 {name=VD8 value=0 savecurrent=false}
C {devices/lab_pin.sym} -800 320 0 0 {name=l46 sig_type=std_logic lab=D8}
C {devices/gnd.sym} -800 380 0 0 {name=l47 lab=0}
C {devices/vsource.sym} -700 350 0 0 {name=VD9 value=0 savecurrent=false}
C {devices/lab_pin.sym} -700 320 0 0 {name=l48 sig_type=std_logic lab=D9}
C {devices/gnd.sym} -700 380 0 0 {name=l49 lab=0}
C {devices/vsource.sym} -600 350 0 0 {name=VD10 value=0 savecurrent=false}
C {devices/lab_pin.sym} -600 320 0 0 {name=l50 sig_type=std_logic lab=D10}
C {devices/gnd.sym} -600 380 0 0 {name=l51 lab=0}
C {devices/vsource.sym} -500 350 0 0 {name=VD11 value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 320 0 0 {name=l52 sig_type=std_logic lab=D11}
C {devices/gnd.sym} -500 380 0 0 {name=l53 lab=0}
C {devices/vsource.sym} -400 350 0 0 {name=VD12 value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 320 0 0 {name=l54 sig_type=std_logic lab=D12}
C {devices/gnd.sym} -400 380 0 0 {name=l55 lab=0}
C {devices/vsource.sym} -300 350 0 0 {name=VD13 value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 320 0 0 {name=l56 sig_type=std_logic lab=D13}
C {devices/gnd.sym} -300 380 0 0 {name=l57 lab=0}
C {devices/vsource.sym} -200 350 0 0 {name=VD14 value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 320 0 0 {name=l58 sig_type=std_logic lab=D14}
C {devices/gnd.sym} -200 380 0 0 {name=l59 lab=0}
C {devices/vsource.sym} -100 350 0 0 {name=VD15 value=0 savecurrent=false}
C {devices/lab_pin.sym} -100 320 0 0 {name=l60 sig_type=std_logic lab=D15}
C {devices/gnd.sym} -100 380 0 0 {name=l61 lab=0}
C {devices/code_shown.sym} -820 520 0 0 {name=s1 only_toplevel=false value="
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU is selected because Sparse, the default here, factors the extracted
* netlist about ten times slower.
.options klu

* The code is stepped by alter within one run, so that the extracted netlist
* is parsed once and every op sees the same mismatch draw. Only codes 0, 1
* and 16 are solved, because the ratio needs no other.
.control
save i(voutp)
let high = @vdd[dc]
setplot const
let sunk = 0 * vector(3)

* Solve code 0
op
let sunk[0] = -i(voutp)

* Solve code 1, element 0 alone
alter vd0 dc = $&high
op
let sunk[1] = -i(voutp)

* Solve code 16
foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vd$bit dc = $&high
end
op
let sunk[2] = -i(voutp)

* Divide element 0 by the mean
let unit_ratio = 16 * (sunk[1] - sunk[0]) / (sunk[2] - sunk[0])
echo unit_ratio = $&unit_ratio
.endc
"}
