* step bench: dac16 full-scale settling at vout, 0.5 ns and 0.1 ns edges
* Generated from xschem/step_tb.sch by make benches. Edit the testbench, not this file.
**.subckt step_tb
x1 D D D D D D D D D D D D D D D D IREF OUTP OUTN VDD 0 dac16
VDD VDD 0 {vdd}
IIN VDD IREF 10u
VOUTP OUTP 0 {vout}
VOUTN OUTN 0 {vout}
VD D 0 DC 0 PULSE(0 {vdd} 1n {ramp} {ramp} {12n - ramp} 1)
**** begin user architecture code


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
  print vdd ip_off ip_on in_off in_on > step_{$edge}.txt
  settype notype ip in
  write step_{$edge}.raw time ip in v(d)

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


**** end user architecture code
**.ends

* expanding   symbol:  dac16.sym # of pins=21
.subckt dac16 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 IREF OUTP OUTN VDD VSS
*.ipin D0
*.ipin D1
*.ipin D2
*.ipin D3
*.ipin D4
*.ipin D5
*.ipin D6
*.ipin D7
*.ipin D8
*.ipin D9
*.ipin D10
*.ipin D11
*.ipin D12
*.ipin D13
*.ipin D14
*.ipin D15
*.ipin IREF
*.opin OUTP
*.opin OUTN
*.iopin VDD
*.iopin VSS
XMS0 s0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 s1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS2 s2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 s3 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS4 s4 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS5 s5 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS6 s6 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS7 s7 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS8 s8 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS9 s9 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS10 s10 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS11 s11 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS12 s12 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS13 s13 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS14 s14 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS15 s15 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSREF sref IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=62.1 nf=46 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf *
+ 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCREF IREF VCAS sref VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB1 pbias IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=1.35 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2 pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=2.8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB3 VCAS pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=1.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB4 VCAS VCAS vlow VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB5 vlow vlow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
x0 D0 s0 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x1 D1 s1 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x2 D2 s2 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x3 D3 s3 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x4 D4 s4 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x5 D5 s5 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x6 D6 s6 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x7 D7 s7 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x8 D8 s8 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x9 D9 s9 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x10 D10 s10 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x11 D11 s11 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x12 D12 s12 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x13 D13 s13 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x14 D14 s14 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
x15 D15 s15 OUTP OUTN VCAS VDD VSS drvlow vtail dac16_slice
XMR1 VSS VSS drvlow drvlow sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf *
+ 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 drvlow VDD drvlow VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf *
+ 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR3 vtail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR4 vtail vtail drvlow VSS sky130_fd_pr__nfet_g5v0d10v5 L=8.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf
+ * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac16_slice.sym # of pins=9
.subckt dac16_slice D S OUTP OUTN VCAS VDD VSS DRVLOW VTAIL
*.ipin D
*.iopin S
*.opin OUTP
*.opin OUTN
*.ipin VCAS
*.iopin VDD
*.iopin VSS
*.iopin DRVLOW
*.ipin VTAIL
XM1 x VCAS S VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 OUTP p x VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 OUTN n x VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 db D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 db D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM6 p db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM7 p db pa VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM8 pa n tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM9 n D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.85 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM10 n D na VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM11 na p tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM12 tail VTAIL DRVLOW VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.65 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf
+ * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
