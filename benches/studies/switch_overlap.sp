* switch overlap study: dac16 element 0 pulsed once at %{point}
* Run by make study-switch-overlap, which fills the fields and writes
* dac16.spice into each run folder.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice %{process}
.temp %{temp}
.include dac16.spice
.options klu

* Element 0 pulsed, elements 1 to 8 steer to OUTP and 9 to 15 to OUTN
xdut D0 VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0 IREF OUTP OUTN VDD 0 dac16
VDD VDD 0 %{vdd}
IIN VDD IREF 10u
VOUTP OUTP 0 %{vout}
VOUTN OUTN 0 %{vout}
VD0 D0 0 DC 0 PULSE(0 %{vdd} 5n %{ramp} %{ramp} %{width} 1)

.control
set numdgt=12
setplot const
let settled = vector(13)

* Settle element 0 with D0 low, then high
op
let settled[0] = v(xdut.x0.x)
let settled[1] = @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[vth]
let settled[2] = @m.xdut.x0.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let settled[3] = @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
let settled[4] = -i(voutp)
let settled[5] = -i(voutn)
alter vd0 dc = %{vdd}
op
let settled[6] = v(xdut.x0.x)
let settled[7] = @m.xdut.x0.xm2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let settled[8] = @m.xdut.x0.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let settled[9] = @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
let settled[10] = -i(voutp)
let settled[11] = -i(voutn)
let settled[12] = %{vdd}
alter vd0 dc = 0

* Name the settled values for the study
setplot const
let x_low = settled[0]
let vt_n_low = settled[1]
let id_p_low = settled[2]
let id_n_low = settled[3]
let ip_low = settled[4]
let in_low = settled[5]
let x_high = settled[6]
let vt_p_high = settled[7]
let id_p_high = settled[8]
let id_n_high = settled[9]
let ip_high = settled[10]
let in_high = settled[11]
let vdd = settled[12]
print vdd x_low vt_n_low id_p_low id_n_low ip_low in_low x_high vt_p_high id_p_high id_n_high ip_high in_high > settled.txt

* Pulse element 0 once, keeping the switch currents for the off current at the end of each state
* The 9.7 ps maximum step avoids the timestep too small abort that one
* extracted transient hit at a D edge with 10 ps.
save all @m.xdut.x0.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2p 38n 0 9.7p
let node_x = v(xdut.x0.x)
let gate_p = v(xdut.x0.p)
let gate_n = v(xdut.x0.n)
let ip = -i(voutp)
let in = -i(voutn)
let id_p = @m.xdut.x0.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let id_n = @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]
settype notype node_x gate_p gate_n ip in id_p id_n
write pulse.raw time node_x gate_p gate_n ip in v(d0) id_p id_n
.endc
.end
