v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac16 full-scale step up and down at 0.5 ns and 0.1 ns edges} -820 -260 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -600 0 0 0 {name=VOUTP value=\{vout\} savecurrent=false}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {devices/gnd.sym} -600 30 0 0 {name=l27 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=VOUTN value=\{vout\} savecurrent=false}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {devices/gnd.sym} -500 30 0 0 {name=l29 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VD value="DC 0 PULSE(0 \{vdd\} 1n \{ramp\} \{ramp\} \{12n - ramp\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/gnd.sym} -400 30 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} -820 200 0 0 {name=s1 only_toplevel=false value="
* The supply and the output voltage below are for runs by hand. signoff sets
* vdd at each corner and vout at each point of a row.
.param vdd=3.3 vout=1.65
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU is selected because Sparse, the default here, factors the extracted
* netlist about ten times slower.
.options klu

* D ramp, 0.625 ns for 0.5 ns from 10 % to 90 %
.param ramp=0.625n

* Each output is judged against its own settled current before and after the
* step, from two operating points. An output still outside the 1 % band when
* its 10 ns window closes is given the whole window.
.control
set numdgt=12
save i(voutp) i(voutn) v(d)
let high = @vdd[dc]
setplot const
let half = high / 2
let window = 10n
let settled = vector(4)
let worst = vector(2)
let measured = 0 * vector(2)

* Settle at code 0, then at code 16
op
let settled[0] = -i(voutp)
let settled[1] = -i(voutn)
alter vd dc = $&high
op
let settled[2] = -i(voutp)
let settled[3] = -i(voutn)
alter vd dc = 0
setplot const
let band_p = 0.01 * (settled[2] - settled[0])
let band_n = 0.01 * (settled[1] - settled[3])

* Step up and down at each edge time
foreach edge slow fast
  strcmp slow $edge slow
  if $slow eq 0
    alterparam ramp = 0.625n
  else
    alterparam ramp = 0.125n
  end
  reset
  tran 1p 24n 0 10p

  * Leave the waveforms and the settled currents for the datasheet
  let ip = -i(voutp)
  let in = -i(voutn)
  let vdd = high
  let ip_off = settled[0]
  let in_off = settled[1]
  let ip_on = settled[2]
  let in_on = settled[3]
  print vdd ip_off ip_on in_off in_on > step_\{$edge\}.txt
  settype notype ip in
  write step_\{$edge\}.raw time ip in v(d)

  meas tran t_rise WHEN v(d)=$&half RISE=1
  meas tran t_fall WHEN v(d)=$&half FALL=1
  let top = t_rise + window
  let stop = t_fall + window

  * Measure each output's distance from its final current
  let miss_p_up = abs(-i(voutp) - settled[2])
  let miss_n_up = abs(-i(voutn) - settled[3])
  let miss_p_down = abs(-i(voutp) - settled[0])
  let miss_n_down = abs(-i(voutn) - settled[1])
  meas tran end_p_up FIND miss_p_up AT=$&top
  meas tran end_n_up FIND miss_n_up AT=$&top
  meas tran end_p_down FIND miss_p_down AT=$&stop
  meas tran end_n_down FIND miss_n_down AT=$&stop

  * Find the last time outside the band, only for an output inside it when
  * its window closes, so that no measure fails on one that never settles
  let times = 0 * vector(4) + window
  if end_p_up le band_p
    meas tran last_p_up WHEN miss_p_up=$&band_p CROSS=LAST from=$&t_rise to=$&top
    let times[0] = last_p_up - t_rise
  end
  if end_n_up le band_n
    meas tran last_n_up WHEN miss_n_up=$&band_n CROSS=LAST from=$&t_rise to=$&top
    let times[1] = last_n_up - t_rise
  end
  if end_p_down le band_p
    meas tran last_p_down WHEN miss_p_down=$&band_p CROSS=LAST from=$&t_fall to=$&stop
    let times[2] = last_p_down - t_fall
  end
  if end_n_down le band_n
    meas tran last_n_down WHEN miss_n_down=$&band_n CROSS=LAST from=$&t_fall to=$&stop
    let times[3] = last_n_down - t_fall
  end
  let slowest = vecmax(times)
  echo $edge edge: settled in $&slowest s
  if $slow eq 0
    let worst[0] = slowest
    let measured[0] = 1 + 0 * (end_p_up + end_n_up + end_p_down + end_n_down)
  else
    let worst[1] = slowest
    let measured[1] = 1 + 0 * (end_p_up + end_n_up + end_p_down + end_n_down)
  end
end

* Print the figure only when both edges were measured
if vecmin(measured) > 0
  let t_settle_ns = 1e9 * vecmax(worst)
  echo t_settle_ns = $&t_settle_ns
end
.endc
"}
