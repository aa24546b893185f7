v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac16 element 0 on for one 20 ns period at 0.5 ns and 0.1 ns edges, codes 1 to 8 static} -820 -260 0 0 0.4 0.4 {}
C {dac16.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l1 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 200 20 0 0 {name=l10 lab=0}
C {devices/gnd.sym} 200 40 0 0 {name=l11 lab=0}
C {devices/gnd.sym} 200 60 0 0 {name=l12 lab=0}
C {devices/gnd.sym} 200 80 0 0 {name=l13 lab=0}
C {devices/gnd.sym} 200 100 0 0 {name=l14 lab=0}
C {devices/gnd.sym} 200 120 0 0 {name=l15 lab=0}
C {devices/gnd.sym} 200 140 0 0 {name=l16 lab=0}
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
C {devices/vsource.sym} -600 0 0 0 {name=VOUTP value=\{vout\} savecurrent=false}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} -600 30 0 0 {name=l27 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=VOUTN value=\{vout\} savecurrent=false}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} -500 30 0 0 {name=l29 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VD0 value="DC 0 PULSE(0 \{vdd\} 5n \{ramp\} \{ramp\} \{20n - ramp\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l30 sig_type=std_logic lab=D0}
C {devices/gnd.sym} -400 30 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} -820 200 0 0 {name=s1 only_toplevel=false value="
* The supply and the output voltage below are for runs by hand. signoff sets
* vdd at each corner and vout at each point of a row.
.param vdd=3.3 vout=1.65
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU is selected because Sparse, the default here, factors the extracted
* netlist about ten times slower.
.options klu

* D0 ramp, 0.625 ns for 0.5 ns from 10 % to 90 %
.param ramp=0.625n

* The element's own settled current comes from two operating points in this
* run, so that a static copy error is not read as pulse asymmetry. The window
* opens 5 ns before D0 rises and closes 10 ns after it falls.
.control
set numdgt=12
save i(voutp) i(voutn) v(d0)
let high = @vdd[dc]
setplot const
let half = high / 2
let period = 20n
let settled = vector(4)
let worst = vector(2)
let measured = 0 * vector(2)

* Settle element 0 off, then on
op
let settled[0] = -i(voutp)
let settled[1] = -i(voutn)
alter vd0 dc = $&high
op
let settled[2] = -i(voutp)
let settled[3] = -i(voutn)
alter vd0 dc = 0
setplot const
let unit_p = 1e15 * (settled[2] - settled[0]) * period
let unit_n = 1e15 * (settled[1] - settled[3]) * period

* Pulse element 0 once at each edge time
foreach edge slow fast
  strcmp slow $edge slow
  if $slow eq 0
    alterparam ramp = 0.625n
  else
    alterparam ramp = 0.125n
  end
  reset
  tran 1p 36n 0 10p

  * Integrate the excess charge of each output over the window
  * INTEG switches to Simpson's rule on runs of equal steps, so the charge is
  * read off the running trapezoid integral instead, as numpy integrates it.
  let ip = -i(voutp)
  let in = -i(voutn)
  let charge_p = integ(1e15 * (ip - settled[0]))
  let charge_n = integ(1e15 * (settled[1] - in))
  meas tran t_rise WHEN v(d0)=$&half RISE=1
  meas tran t_fall WHEN v(d0)=$&half FALL=1
  let start = t_rise - 5n
  let stop = t_fall + 10n
  meas tran p_start FIND charge_p AT=$&start
  meas tran p_stop FIND charge_p AT=$&stop
  meas tran n_start FIND charge_n AT=$&start
  meas tran n_stop FIND charge_n AT=$&stop
  let q_p_fc = p_stop - p_start
  let q_n_fc = n_stop - n_start
  let error_p = 100 * (q_p_fc - unit_p) / unit_p
  let error_n = 100 * (q_n_fc - unit_n) / unit_n
  echo $edge edge: OUTP charge off by $&error_p %, OUTN by $&error_n %

  * Leave the samples and the figures to the numpy check
  let vdd = high
  let ip_off = settled[0]
  let in_off = settled[1]
  let ip_on = settled[2]
  let in_on = settled[3]
  print vdd ip_off ip_on in_off in_on q_p_fc q_n_fc > pulse_\{$edge\}.txt
  settype notype ip in
  write pulse_\{$edge\}.raw time ip in v(d0)

  * Keep the worse output
  let worse = (abs(error_p) + abs(error_n) + abs(abs(error_p) - abs(error_n))) / 2
  if $slow eq 0
    let worst[0] = worse
    let measured[0] = 1 + 0 * worse
  else
    let worst[1] = worse
    let measured[1] = 1 + 0 * worse
  end
end

* Print the figure only when both edges were measured
if vecmin(measured) > 0
  let q_error_pct = vecmax(worst)
  echo q_error_pct = $&q_error_pct
end
.endc
"}
