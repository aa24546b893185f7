* dac16 common-mode sink into an integrator with no pull-up, tt
* Run by make study-cm-sink
* A study of the loop filter's missing 80 uA, not a signed-off bench: the
* integrator is an ideal amplifier and VCAS is a source.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/dac16_unit.spice
.temp 27
.param vdd=3.3 rin=20.6k cint=5p

Vdd vdd 0 {vdd}
Vcas vcas 0 1.75

* Reference replica with IREF from VDD
Iref vdd vbn 10u
Xref vbn nref vdd 0 vcas vbn 0 dac16_unit
Vref nref 0 1.65

* Mid code: eight elements to OUTP, eight to OUTN
Xp0 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp1 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp2 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp3 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp4 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp5 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp6 outp outn vdd 0 vcas vbn 0 dac16_unit
Xp7 outp outn vdd 0 vcas vbn 0 dac16_unit
Xn0 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn1 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn2 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn3 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn4 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn5 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn6 outp outn 0 vdd vcas vbn 0 dac16_unit
Xn7 outp outn 0 vdd vcas vbn 0 dac16_unit

* First integrator on OUTP, reset until 10 ns, input at mid scale, OUTN held
Rin vin outp {rin}
Vin vin 0 1.65
Cint outp vout {cint}
Breset outp vout I = v(outp, vout) / (time < 10n ? 1k : 1T)
Eamp vout 0 vgnd outp 1e5
Vgnd vgnd 0 1.2
Voutn outn 0 1.2

.control
tran 1n 200n
meas tran i_in avg i(Vin) from=100n to=200n
meas tran v1 find v(vout) at=100n
meas tran v2 find v(vout) at=200n
* OUTN sinks what OUTP sinks at mid code
meas tran i_outn avg i(Voutn) from=100n to=200n
let sink_ua = -i_outn * 1e6
let supplied_ua = -i_in * 1e6
let slope_v_per_us = (v2 - v1) / 0.1
print sink_ua supplied_ua slope_v_per_us
.endc
.end
