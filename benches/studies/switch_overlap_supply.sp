* switch overlap study: dac16 supply current, every element toggling, at %{point}
* Run by make study-switch-overlap, which fills the fields and writes
* dac16.spice into each run folder. The slices run from VDDS where the
* instance is the dac16_split copy, and VDDS feeds nothing otherwise.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice %{process}
.temp %{temp}
.include dac16.spice
.options klu

%{instance}
VDD VDD 0 %{vdd}
VDDS VDDS 0 %{vdd}
IIN VDD IREF 10u
VOUTP OUTP 0 1.65
VOUTN OUTN 0 1.65
VD D 0 DC 0 PULSE(0 %{vdd} 9.6875n 0.625n 0.625n 19.375n 40n)

.control
set numdgt=12
setplot const
let settled = vector(2)

* Settle every element with D low, then high
op
let settled[0] = -i(vdd) - i(vdds)
alter vd dc = %{vdd}
op
let settled[1] = -i(vdd) - i(vdds)
alter vd dc = 0

setplot const
let static_low = settled[0]
let static_high = settled[1]
print static_low static_high > settled.txt

* Toggle every element for 24 cycles
tran 10p 480n 0 50p
let supply_total = -i(vdd) - i(vdds)
let supply_slices = -i(vdds)
settype notype supply_total supply_slices
write supply.raw time supply_total supply_slices
.endc
.end
