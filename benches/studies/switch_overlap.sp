* switch overlap study: dac16 element 0, both switch gates against x + VT
* Element 0 toggles at 50 MHz with 0.5 ns edges, the other elements are static, both
* outputs are held at 1.65 V. switch_overlap_v is the least, over the run, of the
* higher switch gate less x and the switch's threshold from the operating point. A
* negative figure means that both switches of the element are off at that instant.
* The plan asks that both switches never turn off together.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../netlist/dac16.spice

xdut D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 IREF OUTP OUTN VDD 0 dac16
VDD VDD 0 3.3
IIN VDD IREF 10u
VOUTP OUTP 0 1.65
VOUTN OUTN 0 1.65

* Element 0 toggles, elements 1 to 7 steer to OUTP and 8 to 15 to OUTN
VD0 D0 0 PULSE(0 3.3 9.6875n 0.625n 0.625n 19.375n 40n)
VHIGH HIGH 0 3.3
VLOW LOW 0 0
RD1 HIGH D1 1
RD2 HIGH D2 1
RD3 HIGH D3 1
RD4 HIGH D4 1
RD5 HIGH D5 1
RD6 HIGH D6 1
RD7 HIGH D7 1
RD8 LOW D8 1
RD9 LOW D9 1
RD10 LOW D10 1
RD11 LOW D11 1
RD12 LOW D12 1
RD13 LOW D13 1
RD14 LOW D14 1
RD15 LOW D15 1

.control
op
let standing = v(xdut.x0.x) + @m.xdut.x0.xm3.msky130_fd_pr__nfet_g5v0d10v5[vth]
tran 5p 52n 0 9.7p
let gate = (v(xdut.x0.p) + v(xdut.x0.n) + abs(v(xdut.x0.p) - v(xdut.x0.n))) / 2
meas tran gate_min MIN gate from=5n to=52n
let overlap = gate_min - op1.standing
echo switch_overlap_v = $&overlap
.endc
.end
