# onetile-cells

onetile-cells draws analog device primitives for the SKY130 thick-oxide
devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) with
klayout.db, and builds signed-off blocks from them. The first block is the
16-element NMOS-only NRZ feedback DAC (dac16) of a 3.3 V continuous-time
delta-sigma modulator. The analog input pad with its ESD clamps and the 4:1
input mux follow, then resistor and MIM arrays, the active-RC loop filter
with its direct-feedback DAC, and a modulator tile.

Every layout is drawn by the library's own generators. No cell, macro or
PCell of the PDK is used.

## The DAC unit element

One element of dac16 steers 10 uA to OUTP or OUTN for a whole clock period.
It contains a long-channel current source, a cascode and a differential
switch pair, all sky130_fd_pr__nfet_g5v0d10v5, inside one p-tap guard ring.
The switch drivers and the bias are not part of the element.

| Port | Direction | Description |
|---|---|---|
| OUTP, OUTN | out | current outputs, held between 1.2 V and 2.1 V by the integrator |
| SWP, SWN | in | switch gates from the complementary driver, 0 V / VDD |
| VCAS | in | cascode gate bias |
| VBN | in | current source gate, mirrored from the reference |
| VSS | supply | ground, substrate and guard ring |

The sizes come from `design/sizes.json`, which the sizing tool writes
(see Sizing below).

| Device | W total (um) | L (um) | Fingers | W per finger (um) |
|---|---|---|---|---|
| current source | 5.4 | 10.0 | 4 | 1.35 |
| cascode | 3 | 1.0 | 2 | 1.5 |
| switch (each) | 1 | 0.5 | 1 | 1.0 |

The current source sits along the bottom of the ring, with its sources
strapped to the ring. The cascode and the switch pair form a row above it,
and the two switch sources face each other on one met1 strap. OUTP and OUTN
are on met2, the gates and VSS on met1. The sign-off run of 2026-12-20
(`signoff run signoff/dac16.toml`, after the sizing tool's pick) gave an
area of 273.41 um2 and 21.23 fF of extracted wiring capacitance.

## Sizing

The unit current source is sized for matching with the Pelgrom form

    sigma_I/I = A_VT / sqrt(W L) x 2 / (VGS - VT)

where A_VT is the single-device threshold mismatch constant of the kit
(`sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5`, 8.2 mV um, read from
`models_global.spice` under `$PDK_ROOT`; the 11.6 mV um in the comment
beside it is the pair figure). `make size` runs `python3 -m onetile.sizing`
on the grid of `design/sizing.toml`: W per finger from 0.5 um to 3 um in
steps of 0.05 um with four fingers, and L from 4 um to 16 um in steps of
0.1 um. Grid points within 5 % of a model bin edge of the kit (W of 0.75, 1,
3, 5, 7, 15 and 20 um, L of 0.6, 0.8, 1, 2, 4 and 8 um, read from
`models_fet.spice`) are left out. For each of the others, one finger is
simulated diode-connected at 10 uA divided by the fingers, in one ngspice
operating point a corner (tt, ss and ff of the locked dac16 limits, one
thread and one run folder each). The tool keeps the least W L that meets
every bound below, and refuses a pick on the edge of the grid.

| Bound | Value | Corner |
|---|---|---|
| predicted sigma_I/I | 0.42 % or less (0.5 % / 1.18) | tt, ss and ff |
| current source vdsat | 0.65 V or less | ss |
| V(IREF), the gate of the wide-swing reference | VDD - 0.4 V or less | ss |

The run of 2026-12-20 picked W 5.4 um (4 x 1.35 um), L 10 um.

| Corner | VGS (V) | VGS - VT (V) | vdsat (V) | gm/Id (1/V) | sigma_I/I (%) |
|---|---|---|---|---|---|
| tt | 1.464 | 0.665 | 0.496 | 2.89 | 0.336 |
| ss | 1.549 | 0.855 | 0.640 | 2.21 | 0.261 |
| ff | 1.398 | 0.534 | 0.396 | 3.63 | 0.418 |

Mismatch binds at ff and vdsat at ss. Without the headroom bounds the same
grid would pick W 2 um, L 10.2 um, whose vdsat at ss is 1.14 V.
`design/sizes.json` holds these figures, the constant with its file and
line, and the fixed sizes of the cascode and switches from
`design/sizing.toml`. `make size-check` sizes again into `build/size/` and
compares the result with the committed file, which CI does on every run.
The tool takes about 90 s on two cores.

## The whole DAC

dac16 contains 16 elements that each steer 10 uA to OUTP or OUTN, the
cascoded reference replica fed by IREF, a cascode bias branch and 16 switch
drivers. Every size comes from `design/sizes.json`, and the schematic is
`xschem/dac16.sch`, with one `xschem/dac16_slice.sch` per element.

| Port | Direction | Layer | Description |
|---|---|---|---|
| D0 ... D15 | in | met3, top edge | thermometer code, 0 V / VDD, retimed outside the DAC, rise and fall time (10 % to 90 %) of 0.5 ns or less |
| IREF | in | met2, left edge | 10 uA reference current, into the drain of the reference cascode |
| OUTP, OUTN | out | met3 | current outputs, 1.2 V to 2.1 V, 1 um wide buses above the heads |
| VDD | supply | met1 | 3.3 V nominal, the n-tap ring of the driver pfets |
| VSS | supply | met1 | ground and substrate, the p-tap ring of the array |

OUTP and OUTN together sink 16 x IREF (160 uA) at every code, so each sinks
80 uA at mid code. The feedback capacitor of the integrator cannot carry
that current, so the loop filter must source it at each virtual ground.

Each element is a current source in the array (4 x 1.35 um by 10 um), a
cascode (2 x 1.5 um by 1 um) and a switch pair (1 um by 0.5 um), with its
switch driver. D high steers the current to OUTP. The source gates sit on
IREF, the drain of the reference cascode, so the reference source sees the
same drain voltage as the elements. The bias branch takes IREF / 4 through
one source finger, mirrors half of it with two pfets of 1.4 um by 3 um
fingers, and passes it through one cascode finger stacked on a short diode,
whose gate is VCAS. It draws about 3.8 uA.

The driver keeps one switch of an element on through every edge of D
(make-before-break). A switch conducts only while its gate lies above x +
VT, where x is the common source node, and x + VT reaches 3.05 V at tt and
3.23 V at ff for 2.1 V output. Each switch gate (p for OUTP, n for OUTN)
rises through a pfet and falls to a shared driver rail, drvlow, through
three nfets in series: an enable nfet driven from D, a cross nfet driven by
the other switch gate, and a tail. The falling gate therefore starts only
once the other gate has risen, and the tail, biased by a copy of the pbias
mirror, lets it fall slowly enough that the rising gate passes x + VT
first. D drives the OUTN side directly and the OUTP side through the data
inverter (db), whose threshold lies near mid supply.

The gates swing from VDD down to drvlow rather than to VSS, so the charge
of the long p and n lines is drawn over VDD - drvlow. A pfet clamp, in an
n-well of its own on drvlow, holds the rail near one pfet threshold above
VSS (0.7 V to 1.3 V over the corners and the switching activity), and an
nfet capacitor of 200 um2 (gate on VDD) holds it when all 16 gates fall
together. That level lies far below x + VT at 1.2 V output, so the off
switch stays off.

| Device | Row of sizes.json | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| data inverter pfet, nfet (db from D) | drive_inv_p, drive_inv_n | 0.42 | 1, 1.5 | 1 |
| OUTP and OUTN gate pull-ups | pull_up_p, pull_up_n | 0.5, 0.42 | 0.5, 0.85 | 1 |
| enable nfets (gates db and D) | enable_n | 0.42 | 0.5 | 1 |
| cross nfets (gates n and p) | cross_n | 0.42 | 0.5 | 1 |
| tail to drvlow (gate vtail) | tail_n | 0.42 | 0.65 | 1 |
| rail clamp pfet, in its own n-well | rail_clamp_p | 4 | 0.5 | 1 |
| rail capacitor nfet (gate VDD) | rail_cap_n | 20 | 10 | 2 |
| tail feed pfet (gate pbias), tail diode | tail_feed_p, tail_diode_n | 0.42 | 3, 8.5 | 1 |
| bias sink (gate IREF) | bias_sink | 1.35 | 10 | 1 |
| bias pfet diode, mirror | bias_diode_p, bias_mirror_p | 2.8, 1.4 | 3 | 2, 1 |
| bias upper and lower nfet diodes | bias_upper_n, bias_lower_n | 1.5 | 1, 1.5 | 1 |

The tail feed copies 0.15 of the pbias diode (0.375 uA) into the tail
diode, whose source is on drvlow, so the tail current follows the rail.
Scratch runs on the schematic netlist of 2026-12-20, which are not kept in
the repository, put VCAS at 2.13 V (tt), 2.02 V (ss) and 2.19 V (ff),
within 5 mV from 3.0 V to 3.6 V. At ss the
sources and cascodes keep 0.095 V and 0.102 V of vds - vdsat, inside a VCAS
window of 1.90 V to 2.14 V. The switch overlap study below compares this
driver with the two inverters that it replaced and with two other
candidates, and the design review (D1) gives every figure.

### Layout

`onetile/blocks/dac16.py` draws the block whole
(`doc/dac16_floorplan.png`, drawn by `make floorplan` from the GDS, with
diffusion in green, poly in red, met1 in blue, met2 in purple and met3 in
orange). The 16 sources and the reference form one `centroid_array()` of 17
units with four segments each on a 17 x 4 grid and one ring of dummy
segments (19 x 6 positions, 46 dummies), with two tap strips, in a p-tap
ring. The unit bars above the array run out to the right, up on met3
risers, and back along met2 jogs to the cascode of each element. The route
of each unit has its own length, because it depends on where its bar and
its head sit. The heads form one row above the jogs in a p-tap ring, with
the reference cascode on the left. OUTN and OUTP run as met3 buses above
that ring. One driver column sits over each head, at a pitch of 7.2 um,
which the widest driver row sets. The driver pfets sit right above the
buses in an n-tap ring on VDD, and the driver nfets above them in a p-tap
ring on VSS, in two rows a column (the two pull-down stacks, then the data
inverter's nfet and the tail). The p and n lines rise from the switch gates
as narrow met2 lines straight up across the heads' ring and the buses, so
each carries under 3 fF of wiring. vtail runs on met1 above the nfet ring,
and drvlow on a wide met3 rail over the drivers to the rail devices. The
bias branch sits to the right of the heads, its nfets in a p-tap ring and
its pfets, with the tail feed, in an n-tap ring. Above it the rail
capacitor and the tail diode share a p-tap ring, and the rail clamp sits in
an n-tap ring on drvlow, its n-well 2 um or more from the VDD wells. IREF
reaches the bias on a met3 line through the heads, and VCAS leaves the
heads' cascode gate line on met3.

The manifest (`build/gds/dac16.json`) lists the eight rings with their nets
and what they enclose, and the segment positions of every unit. The
sign-off run of 2026-12-21 (`signoff run signoff/dac16.toml`) gave an area
of 13,711 um2 (the limit is 20,000 um2; 8239.8 um2 with the two inverters),
1401 fF of extracted wiring capacitance, clean DRC, LVS and PEX for dac16
and dac16_unit, and both layout faults caught.

| Fault | Patch | Caught by |
|---|---|---|
| switch_drain_short | the OUTN switch drain of element 5 strapped to the OUTP bus as well | lvs |
| diffusion_spacing_cut | the spacing of the array's islands 0.05 um under hvdifftap.15a | drc |

`tests/test_dac16.py` applies each patch to a copy and shows that the
patched GDS differs where the patch says.

The edge time of D matters because a driver whose threshold sits away from
mid supply turns slow edges into extra pulse length. The pulse and step
benches will run at the slowest allowed edge as well as at a fast one.

### LEF abstract

You place dac16 with the LEF 5.8 abstract `build/lef/dac16.lef` (MACRO
dac16, CLASS BLOCK), which `onetile/views/lef.py` writes from the GDS and
its manifest. `make lef` builds it, and so does `make`. Its SIZE is the
bounding box of the cell, 157.33 um by 87.15 um. The shapes keep the
coordinates of the GDS, and ORIGIN 0.960 1.185 moves the lower left corner
of the cell to 0 0. Each pin is the metal shape under its label in the top
cell, the pin box of the manifest.

| Pin | Direction | Use | Layer | Edge |
|---|---|---|---|---|
| D0 ... D15 | INPUT | SIGNAL | met3 | top, 0.33 um by 1 um at the 7.2 um column pitch |
| IREF | INPUT | ANALOG | met2 | left, 1 um by 0.28 um |
| OUTP, OUTN | OUTPUT | ANALOG | met3 | none, the 1 um buses above the heads |
| VDD | INOUT | POWER | met1 | none, the top side of the driver pfet ring |
| VSS | INOUT | GROUND | met1 | bottom, 0.18 um in, the lower side of the array ring |

All other li1, met1, met2 and met3 is listed as obstruction, one rectangle
for each piece. Obstructions on met4 cover the array ring and the heads'
ring, because the IREF gate line and VCAS there are the block's most
sensitive nodes, so keep other met4 routes off them. The OUTP and OUTN
buses are left open on met4, so that you can reach them from above.

`make lef` reads the abstract back and stops when a pin is missing, listed
twice, off the metal under its label or outside SIZE. Signoff's lef check
judges the abstract on every sign-off run (`signoff run signoff/dac16.toml
--only lef` passed it on 2026-12-21).

### DC benches

Three benches measure the DC rows of the specification on the extracted
block at tt, ss and ff, and at sf (3.3 V, 27 C), a corner of the
project's own in `signoff/dac16.toml` that every row runs at. Each is an xschem testbench netlisted to a deck
under `benches/`. IREF is a 10 uA source from VDD, and the outputs are held
by sources at 1.65 V unless a bench sweeps them.

| Bench | Prints | What it does |
|---|---|---|
| mismatch | unit_ratio | one operating point per code 0 to 16, element 0's current over the mean of the 16, in one sample |
| compliance | fs_change_pct, fs_gain_pct | code 16 with OUTP swept from 1.2 V to 2.1 V and code 0 with OUTN swept, the worse side's full-scale change, and full scale at 1.65 V against 16 x IREF |
| supply | i_total_ua | average VSS current over 20 cycles at 50 MHz, every element toggling each cycle, D with 0.5 ns edges |

The element_sigma row runs the mismatch bench with 40 fixed-seed samples at
each corner. `make mc SAMPLES=N` runs it with more samples outside CI and
prints sigma/mean per corner. `make pelgrom-check` reads the sampled sigma
of every corner from the last sign-off run (`build/signoff/dac16/spec/values.csv`)
and compares it with A_VT / sqrt(W L) x gm/Id x sqrt(15/16), where gm/Id
comes from an operating point of one source finger at each corner. It fails
when a sample lies outside 0.78 to 1.22 times the prediction, and it prints
the ratio against the 2 / (VGS - VT) form as well.

Two rows of the project's own run at crossings of the specification's
ranges that the corners do not visit: supply_current_hot (the supply bench
at ff, 3.6 V and 125 C) and charge_asymmetry_cold (the pulse bench at ss,
3.0 V, -40 C and 2.1 V output), each against the limit of its row. The
driver misses the second (1.108 % against 1 %, design review T7), so it
runs as a stretch row, printed on every run and gating nothing, and
stands in `signoff/pending` as `miss:dac16:charge_asymmetry_cold`.

The cascode faults halve the cascode L in `design/sizes.json` and rebuild
the layout, once against the compliance row and once against the gain row.
`doc/dac16_results.md` gives each row's figure at every corner and what the
two faults did.

### Transient benches

Two more benches measure the dynamic rows on the extracted block at tt,
ss, ff and sf, each at outputs of 1.2 V, 1.65 V and 2.1 V (the deck parameter
`vout`). Each one runs twice, with D driven by 0.625 ns ramps (0.5 ns from
10 % to 90 %, the slowest edge that the port table allows) and by 0.125 ns
ramps, and prints the worse figure. Every transient runs with a 10 ps
maximum step and one ngspice thread.

| Bench | Prints | What it does |
|---|---|---|
| pulse | q_error_pct, q_check_pct | element 0 on for one 20 ns period while D1 to D8 stay high and D9 to D15 low; abs(Q - I_dc T) / (I_dc T) in %, worse output and edge |
| step | t_settle_ns | every element stepped up and 12 ns later down; time from D's 50 % crossing to the last time an output lies outside 1 % of its own step, worst output, direction and edge |

The pulse charge Q of each output is integrated above its static baseline
from 5 ns before D0's rising crossing to 10 ns after its falling one. I_dc is
the element's own settled current, taken from two operating points in the
same run (D0 low and D0 high), so that the static copy error of the mirror is
not read as asymmetry. The step bench takes each output's final currents
from operating points too. An output still outside its band when its 10 ns
window closes is given the whole window, and a bench whose D never switches
prints no figure at all.

The pulse deck writes its waveforms to `pulse_slow.raw` and `pulse_fast.raw`
with its figures beside them, and its post script
(`python3 -m onetile.checks.pulse_charge`) integrates the same samples with
numpy's trapezoid rule and prints q_check_pct, the largest difference from
the deck's charge in % of the unit charge. Note that `.measure INTEG` in
ngspice-45 switches to Simpson's rule on runs of equal steps, and on the
schematic at ff it differed from the trapezoid by 0.017 % of the unit
charge. The deck therefore reads the charge off the running trapezoid
integral (`integ()`) with `.measure FIND`.

`tests/test_transient_benches.py` runs both decks on a behavioural dac16
with known edge delays and time constants, and `tests/test_pulse_charge.py`
runs the post script on synthetic waveforms. `doc/dac16_results.md` gives
every figure of the sign-off run of 2026-12-21.

### Switch overlap study

A switch of an element conducts only while its gate lies above x + VT, so
one switch stays on through an edge of D only if the higher of the two
switch gates (p and n) never falls below that level. `make
study-switch-overlap` checks this on the schematic for element 0. The
threshold of each edge is the settled x + VT of the switch that was on
before it, read from an operating point (D low for the rising edge, D high
for the falling one). Read at the same instant as the gate, x + VT falls
with x, and a switch that is already losing its current would read near
zero.

Each pulse run holds both outputs at the output voltage, feeds IREF with
10 uA from VDD, keeps D1 to D8 high and D9 to D15 low, and pulses D0 once
for 20 ns between its 50 % crossings. The slow edge is a D0 ramp of
0.625 ns and the fast one a ramp of 0.125 ns (0.5 ns and 0.1 ns from 10 %
to 90 %). Operating points with D0 low and D0 high in the same run give the
settled values. An edge window runs from 1 ns before the 50 % crossing of
D0 to 10 ns after it.

| Corner | Process, VDD, temperature | Outputs (V) |
|---|---|---|
| tt, ss, ff | tt 3.3 V 27 C, ss 3.0 V 125 C, ff 3.6 V -40 C | 1.2, 1.65, 2.1 |
| ffhot, sscold, sf | ff 3.6 V 125 C, ss 3.0 V -40 C, sf 3.3 V 27 C | 2.1 |

Every corner runs both edges. The study prints one line a point and one
supply line a corner.

| Figure | What it is | Aim |
|---|---|---|
| switch_overlap_v | the least over both edges of max(v(p), v(n)) through the edge window less the settled x + VT, with each edge's own value beside it | 0 V or more at every point |
| x_dip_v | the settled x less the lowest x through the edge window, larger edge | |
| off_current_pct | the off switch's drain current in % of the element's current (both switch currents), the largest of the two operating points and of the transient at the end of each state (1 ns before D0 falls, and the end of the run) | 0.01 % or less at 1.2 V |
| q_error_schematic_pct | the unit pulse charge error of the worse output, integrated as in the pulse bench | |
| driver_share_ua | the drivers' share of the supply current with every element toggling | |

The supply runs drive every D from one source as the supply bench does
(each element toggles every 20 ns with 0.5 ns edges), hold both outputs at
1.65 V, and average over the 20 cycles after the first 4. The driver share
is the average current of the source VDDS in a copy of the top
(`dac16_split`) whose 16 slices take their VDD pin from it. A second run of
the unchanged top gives the average VDD current less the static one (the
mean of the operating points with D low and D high). The study fails when
the two differ by more than 5 % of the share or 0.5 uA, whichever is
larger. Note that a driver bias placed in the top is not counted by the
split copy, so it shows as such a difference.

You can run the study on a candidate driver with `make study-switch-overlap
SLICE=benches/studies/drivers/NAME.spice`. The file must define dac16_slice
with the nets x, p and n and the switches XM1, XM2 and XM3 of the present
slice. It can also define its own dac16 top with the same ports, which then
replaces the top of `NETLIST` (`build/netlist/dac16.spice` unless you give
another). `JOBS` (default 2) sets how many ngspice runs go at a time. Each
run has its own folder under `build/studies/switch_overlap/`, such as
`tt_1.65_slow` or `supply_ff_split`, with the filled deck from
`benches/studies/`, the netlist, its `.spiceinit` and `ngspice.log`.

| Exit | Last line | Meaning |
|---|---|---|
| 0 | SWITCH OVERLAP PASS | every point meets both aims |
| 1 | SWITCH OVERLAP MISS | switch_overlap_v is below 0 V or off_current_pct at 1.2 V above 0.01 % somewhere |
| 2 | SWITCH OVERLAP FAIL | a run could not be run or read (an ngspice error or "Timestep too small" in its log, a missing or garbled file, a point without a figure), or the supply runs disagree |

The off current is read at the end of each state as well as at the
operating points, because a low gate level that still creeps after an edge
leaks more than the operating point shows.

The runs of 2026-12-21 on the schematic, four at a time, gave the figures
below for the driver now in the block and for the two inverters that it
replaced (`make study-switch-overlap
NETLIST=tests/cases/switch_overlap_dac16.spice`, a fixed copy of the
schematic before the change). The design review (D1) gives every point of
both and of two more candidates.

| Figure | Two inverters | Where | Driver now | Where |
|---|---|---|---|---|
| switch_overlap_v, least | -2.228 V | ff, 2.1 V, fast edge | +0.118 V | tt, 2.1 V, slow edge |
| x_dip_v, greatest | 0.972 V | sf, 2.1 V, slow edge | 0.074 V | ss, 2.1 V, fast edge |
| off_current_pct at 1.2 V, greatest | 2.8e-13 % | ss | 1.6e-8 % | ss |
| q_error_schematic_pct, largest | +0.621 % | sscold, 2.1 V, slow edge | -0.375 % | ss, 2.1 V, fast edge |
| driver_share_ua, greatest | 13.341 uA | ffhot | 10.887 uA | ffhot |
| driver_share_ua at ff | 12.379 uA | | 9.733 uA | |

`tests/test_switch_overlap.py` checks every figure on synthetic waveforms
and runs one point (tt, 1.65 V, slow edge) with ngspice on a committed copy
of the schematic netlist, because only a real run shows that the decks
print and write what the study reads.

### Datasheet

`make datasheet` writes `doc/dac16_datasheet.md` and its plots
(`doc/dac16_pulse.png`, `doc/dac16_step.png`, `doc/dac16_compliance.png`
and `doc/dac16_mismatch.png`) from one sign-off run with `python3 -m
onetile.views.datasheet`. The run folder is `RUN` (default
`build/signoff/dac16`). The prims run, the layout manifest and the
operating points of `make pelgrom-check` are read from the same build
folder, so you run `make signoff` and `make pelgrom-check` first. The
report of a run holds no date or commit, and `signoff run
signoff/dac16.toml --record` of 2026-12-21 wrote no run record
(`runs/signoff.csv`) for this analog configuration, so you must name them,
as in `make datasheet DATE=2026-12-21 COMMIT=bee1e21`. The page says where
they came from. The committed page comes from that recorded run, on a clean
clone of bee1e21, with `RUN` set to its folder.

The pulse plot and the step plot are taken at ss and 2.1 V with the 0.5 ns
edge, and the compliance plot at tt, ss and ff. For them the step deck
writes `step_slow.raw` and `step_fast.raw` (time, ip, in and v(d)) with the
settled currents in `step_slow.txt` and `step_fast.txt`, and the compliance
deck writes `compliance_outp.raw` and `compliance_outn.raw`, one sweep
each. The generator stops, and writes nothing, when a values file, a
report, a waveform or a mismatch log is missing or unreadable, or when a
row of the configuration lacks a figure at one of its corners or points. A
run made before the step and compliance decks kept their waveforms gives a
draft with `DRAFT=1`, which leaves those two plots out and says so at the
top of the page.

### Verilog-A model

You simulate the modulator loop with `veriloga/dac16.va`, a behavioural
model of dac16 that carries the figures the loop depends on. Module dac16
has the block's ports in the same order.

| Port | Direction | In the model |
|---|---|---|
| D0 ... D15 | in | compared with VDD / 2, no load |
| IREF | in | square-law diode to VSS, whose current every element copies |
| OUTP, OUTN | out | sink one unit for each D high (OUTP) or low (OUTN), 16 units in all |
| VDD | supply | sets the threshold of D, no load |
| VSS | supply | return of IREF, OUTP and OUTN |

Each element follows its D after the edge delay td, measured from the
crossing of VDD / 2, and then settles with the first-order time constant
tau, through two internal nodes of its own. The falling edge of D is
delayed by qdiff / (2 inom) more than td and the rising edge by as much
less, so one unit pulse on either output carries qdiff more than inom times
its length. An element sinks I(IREF) + gout (V(OUT) - vmatch), so the full
scale changes with the output voltage as the block's does and equals 16 x
IREF at vmatch. An off output sinks nothing, where the block's sinks tens
of pA.

| Parameter | Unit | Default (tt) | Meaning | Fitted from |
|---|---|---|---|---|
| td | s | 0.226749n | edge delay, the mean of both edges | area delay of the unit pulse, less tau |
| tau | s | 0.590778n | settling time constant | settling at 1.65 V, less the delay of the later edge |
| qdiff | C | 0.480314f | charge of one unit pulse over inom times its length | charge_asymmetry at 1.65 V, with its sign |
| gout | S | 4.42746n | output conductance of one element | fs_compliance, spread over 16 elements and 0.9 V |
| vmatch | V | 1.31819 | output voltage at which an element sinks exactly I(IREF) | fs_gain, with its sign |
| vref | V | 1.46911 | V(IREF) at inom | V(IREF) of the step run at 1.65 V |
| vov | V | 0.69 | overdrive of the IREF diode | 2 / (gm/Id) of the sizing run at tt (2.89 /V) |
| inom | A | 10u | nominal unit current | the port table |

The defaults are those of `veriloga/dac16_tt.params`, which `make
veriloga-params RUN=FOLDER` writes from the output folder of a dac16
sign-off run (`python3 -m onetile.checks.veriloga fit FOLDER`). The fit
reads fs_compliance, fs_gain, settling and charge_asymmetry at tt from
`spec/values.csv`, the last two at 1.65 V. The signs of the two DC figures
come from the code 0 OUTN current in the initial transient solution of each
step run's log, and the sign of the pulse error from the pulse run's log.
The area delay is the mean, over OUTP, OUTN and both edges of the 0.5 ns
pulse at 1.65 V (`pulse_slow.raw`), of the charge still missing after D0
crosses VDD / 2 less the charge moved before it, over the unit current. A
delay td followed by a time constant tau gives an area delay of td + tau
and a 1 % settling time of td + 4.6 tau, so the two figures fix both. The
fit fails when they leave either edge without a positive delay. The file
names its run, the run's date and commit and every figure it used. The date
and commit are taken from `DATE=` and `COMMIT=` where you give them, then
from the run record, and otherwise from the date of `values.csv` and the
commit of the checkout that holds the run, which must have no changed
files. The present file comes from the sign-off run of 2026-12-21 on commit
efc2c1b, with an area delay of 0.818 ns and a settling time of 2.971 ns.
Copy new fitted values into the defaults of the model as well, because a
test holds the two to each other.

`make veriloga` compiles the model with OpenVAF into
`build/osdi/dac16.osdi`. ngspice must load it before it reads the circuit,
with `pre_osdi` in the deck's `.control` block. The parameter file holds
the model card `dac16_tt`, and the instance name must begin with N.

    .include veriloga/dac16_tt.params
    N1 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 IREF OUTP OUTN VDD VSS dac16_tt
    .control
    pre_osdi build/osdi/dac16.osdi
    ...
    .endc

Note that ngspice-45 knows no `pre_osdi` command in `.spiceinit`, where
`osdi build/osdi/dac16.osdi` does the same. The check loads the model that
way, so that the model and the block run in the same deck.

`make veriloga-check` (`python3 -m onetile.checks.veriloga check`, run in
CI) runs the model and the extracted block in the same decks at tt (3.3 V,
27 C, the kit's tt models), up to eight ngspice runs side by side (`-j`),
each with one thread and in its own folder under `build/veriloga/`. The model runs as a subcircuit
dac16 that includes the parameter file. The block is
`build/signoff/dac16/netlists/dac16.spice` where a sign-off run left it,
and otherwise `build/extracted/dac16.spice`, which `signoff extract
signoff/dac16.toml dac16` writes. The check prints which it took. Where
the sign-off run left its step runs at tt (`spec/step/tt_vout_*`), which
ran the same step deck on the same netlist, the check reads the block's
settling from them and runs the step deck on the model only. Otherwise it
runs the block's steps too.

| Runs | Deck | Compared |
|---|---|---|
| dc_block, dc_model | operating points at codes 0, 1, 8 and 16, both outputs at 1.2 V, 1.65 V and 2.1 V | OUTP and OUTN currents, within 1 % of the block's current or of the 10 uA unit, whichever is larger |
| step_block_V, step_model_V for V of 1.2, 1.65 and 2.1 | `benches/step.sp` with the corner and the output put in | t_settle_ns, within 25 % of the block's |

The floor of 1 % of the unit current is needed because an off output of the
block carries tens of pA against none in the model (design review T6). The
check prints every comparison and ends with `VERILOGA PASS` (exit 0) or
`VERILOGA FAIL` (exit 1). A missing OSDI file, parameter file or netlist,
an ngspice error, and a missing or unreadable figure fail it.
`tests/test_veriloga.py` holds each bound just inside and just past its
limit in both directions, runs the fit on figures of its own and checks by
hand the OUTP current of the model at code 8 and 1.65 V.

The check of 2026-12-21 passed all 27 comparisons. It ran on the netlist
that `signoff extract` wrote, which was byte for byte the netlist of the
sign-off run that the parameters come from. The full-scale
current of the model lies within 18 nA of the block's at every output, and
an off output of the block carries 19 pA to 34 pA. The settling times are
given below.

| Output | Block | Model | Share of the 25 % bound |
|---|---|---|---|
| 1.2 V | 3.089 ns | 2.974 ns | 0.148 |
| 1.65 V | 2.971 ns | 2.974 ns | 0.003 |
| 2.1 V | 2.873 ns | 2.974 ns | 0.141 |

Run one at a time with the block's own step runs, the check took 957 s
and 956 s of CPU time on a machine of eight cores. Each step run on the
block took 273 s to 307 s, the DC run on the block 55 s and each run on the
model 6 s or 7 s. In the CI run of commit a3cba2f, which read the block's
settling from the sign-off run, it took 73 s.

## Analog input pad channel

`ainpad_channel` is one channel of the analog input pad, from the bond pad
to IN_PROTECTED, the node where the mux's transmission gate will connect.
The bond pad lies on the left. Beside it the primary pd2nw clamp (to VDD)
lies above a strap of the pad net and the primary pw2nd clamp (to VSS)
below it, their finger buses facing the strap. The series res_high_po
carries the strap on to the right, where the secondary pw2nd and pd2nw pair
faces the IN_PROTECTED plate. VDD and VSS run as met3 and met4 rails along
the top and bottom over the clamps' tap buses. Every clamp and the resistor
sit in their own thin-oxide tap rings, which
`onetile/blocks/ainpad_channel.rings.toml` lists for `make ring-check`.

| Port | Direction | Layer | Description |
|---|---|---|---|
| PAD | in | met5, over the pad opening | bond pad |
| IN_PROTECTED | out | met3, right edge | pad signal after the series resistor and the secondary pair |
| VDD | supply | met4 rail, top | 3.3 V nominal (3.0 V to 3.6 V), the primary and secondary pd2nw cathodes |
| VSS | supply | met4 rail, bottom | ground, the pw2nd anodes and the resistor's body |

| Part | Device | Size |
|---|---|---|
| bond pad | met5 with a passivation opening (76/20) | 60 um x 60 um opening, met5 2 um beyond it |
| primary clamp to VSS | sky130_fd_pr__diode_pw2nd_05v5 | 400 um perimeter, 20 fingers of 0.8 um x 9.2 um (147.2 um2) |
| primary clamp to VDD | sky130_fd_pr__diode_pd2nw_05v5 | 160 um perimeter, 8 fingers of 2.0 um x 8.0 um (128 um2), tap stripes 2.0 um wide |
| series resistor | sky130_fd_pr__res_high_po_2p85 | 1.5 squares, one leg of 4.275 um, about 630 ohm |
| secondary clamp to VSS | pw2nd | 40 um perimeter, 4 fingers of 0.8 um x 4.2 um |
| secondary clamp to VDD | pd2nw | 20 um perimeter, 2 fingers of 0.8 um x 4.2 um |

The zap that sizes the channel is the 2 kV human-body model, 2 kV through
1.5 kohm, so 1.33 A at its peak. A negative zap against VSS goes through the
pw2nd clamp forward, and a positive zap against VDD through the pd2nw clamp.
A positive zap against VSS can only leave through the pd2nw clamp into VDD
and then through the pad ring's VDD-to-VSS rail clamp, which this block does
not contain. You must place the channel in a pad ring that has one. Without
it the pw2nd clamp conducts only at its breakdown near 11.7 V, and the gate
behind the resistor sees more than its 5.5 V rating.

The leakage row (20 nA at tt, ss and ff; it fails at ff, 3.6 V and 125 C)
sets the pd2nw clamps, and the zap the pw2nd. At ss and 125 C the kit's
pd2nw card leaks 0.049 nA per um of perimeter at 3 V, almost all of it
through the perimeter, and the pw2nd about 0.018 nA per um, area included
(a 400 um pd2nw read 19.4 nA and a 400 um pw2nd 7.1 nA, scratch runs of
2026-12-21). With 400 um of pd2nw the block read 27.2 nA at ss. The pd2nw
primary therefore has 160 um of perimeter in wide fingers, which keep its
area, and the pd2nw secondary 20 um, for about 8.8 nA together. The
primaries carry 1.33 A / 400 um = 3.3 mA (pw2nd) and 1.33 A / 160 um =
8.3 mA (pd2nw) per um of perimeter at the peak. The kit's diode cards give
them a series resistance of 981 ohm um2 / 147.2 um2 = 6.7 ohm (pw2nd) and
600 ohm um2 / 128 um2 = 4.7 ohm (pd2nw), so at 1.33 A some 6 V to 9 V drop
across that resistance alone. At PAD = 1.65 V the kit's cards give 133 fF
for the primary pw2nd and 73 fF for the primary pd2nw at tt.

The series resistor limits the current into the secondary pair. From the
kit's res_high_po card, R = 345.8 ohm um / (w + 0.156 um) + 325 ohm/sq x
(l + 0.247 um) / w, which is 115 ohm + 515 ohm = 630 ohm for w = 2.85 um and
l = 4.275 um. It adds 630 ohm / 20.6 kohm = 3.1 % to the thermal noise power
of the integrator's input resistor, and in series with the mux it adds to
the input resistance linearly. The secondaries then carry at most about
10 V / 630 ohm = 16 mA, 0.4 mA per um of their perimeter, and hold
IN_PROTECTED within about 1.2 V of a rail.

Every metal in the path of the primary current is wide: the pad tab on met5
is 16 um wide, the finger straps on met2 give 16 um in parallel in each
primary, the tap straps 11.3 um (pw2nd) and 14.9 um (pd2nw), and each rail
is 8 um of met3 and 8 um of met4. The pad stack holds 72 via4, 1440 via3
and 1440 via2 cuts.

Sign-off (`signoff run signoff/ainpad.toml`) extracts the channel with
capacitance only, because Magic's resistance extraction can fail on diodes.
The ESD study below adds the contact, via and strap resistance from the
manifest. The rows of the specification are measured on the four-channel
block that follows.

## Four-channel input pad and mux

`ainpad` is the analog input block: four `ainpad_channel` instances stacked
68 um apart with their pads on the left, and `ainpad_mux` on their right,
which passes the selected channel's IN_PROTECTED to OUT. Each channel's
IN_PROTECTED runs straight across on met3 to the mux input of the same
height. Two met5 straps over the channels' rails join every VDD and VSS
rail, and met4 jumpers between the channels carry them on to the mux's
supply lines.

![ainpad floorplan](doc/ainpad_floorplan.png)

The picture is drawn by `make floorplan` from `build/gds/ainpad.gds`.

| Port | Direction | Layer | Description |
|---|---|---|---|
| PAD0 to PAD3 | in | met5, over each pad opening | bond pads, 0 V to VDD |
| SEL0, SEL1 | in | met3, bottom of the mux | channel select, 0 V or VDD; code 2 SEL1 + SEL0 selects channel k |
| OUT | out | met3, bottom of the mux | selected channel to the modulator's input resistor |
| VDD | supply | met5 strap, bottom end | 3.3 V nominal (3.0 V to 3.6 V) |
| VSS | supply | met5 strap, bottom end | ground |

The block relies on the pad ring's VDD-to-VSS rail clamp, which it does not
contain, as the channel does.

The mux has one transmission gate a channel, a sky130_fd_pr__nfet_g5v0d10v5
of 28 um (4 fingers of 7 um) and a sky130_fd_pr__pfet_g5v0d10v5 of 56 um
(8 fingers of 7 um), both 0.5 um long, each in its own ring. The decoder is
thick-oxide logic: two inverters give SEL0B and SEL1B, and in each channel's
slice a NAND2 of its two literals gives ENBk, which drives the pfet gate,
and an inverter gives ENk, which drives the nfet gate. Exactly one ENk is
high for each code, so exactly one gate conducts.

| Code (SEL1 SEL0) | Literals of the NAND | Channel on |
|---|---|---|
| 0 0 | SEL1B, SEL0B | 0 |
| 0 1 | SEL1B, SEL0 | 1 |
| 1 0 | SEL1, SEL0B | 2 |
| 1 1 | SEL1, SEL0 | 3 |

The gate is sized for the on-resistance row (500 ohm, stretch) at ss, the
worst of the three corners. At ss, 3.0 V and -40 C it fails the row. DC
sweeps of one gate alone on the schematic (tt at 3.3 V and 27 C, ss at
3.0 V and 125 C, ff at 3.6 V and -40 C, 10 uA through it, the input from
0 V to VDD, scratch runs of 2026-12-21) read the worst resistance near
mid-rail at each corner:

| nfet / pfet W (um) | tt (ohm) | ss (ohm) | ff (ohm) |
|---|---|---|---|
| 20 / 40 | 342 | 518 | 219 |
| 24 / 48 | 291 | 441 | 186 |
| 28 / 56 | 248 | 377 | 158 |
| 30 / 60 | 228 | 346 | 146 |

The block extracted with resistance adds the mux's wiring: at 24 um and
48 um it read 488 ohm at ss (a sign-off run of 2026-12-21 on commit
1886d5b, with the block extracted with resistance, not kept), where the gate
alone reads 441 ohm, which left 2 % of the row. 28 um and 56 um read
427 ohm at ss. Each micrometre more adds junction and gate capacitance to
the selected pad and to OUT, which the input capacitance row bounds.

Inside the mux each slice keeps its nets on met4 tracks above its rings,
and the shared nets (OUT, SEL0, SEL0B, SEL1, SEL1B, VDD, VSS) run on met3
lines down its right side. The rings of the four slices are alike, so the
ring check takes them bottom first (`onetile/blocks/ainpad_mux.rings.toml`
and `ainpad.rings.toml`).

### Pad benches

The three benches instantiate the extracted `ainpad`, and no source ever
holds OUT, because a held OUT would make the selected channel carry
1.65 V / (Rs + Ron), over a milliampere, and hide the mux's capacitance
behind the series resistor (design review, finding T4).

| Bench | Figure | What it does |
|---|---|---|
| cin | cin_pf | Im(Y) / omega at PAD0 at 1 MHz, channel 0 selected, OUT loaded by 20.6 kohm to 1.65 V, the other pads at VDD/2; largest of PAD0 at 0 V, VDD/2 and VDD |
| ron | ron_ohm | (V(OUT) - V(PROT0)) / 10 uA with 10 uA forced into OUT, channel 0 selected, PAD0 swept from 0 V to VDD in 0.05 V steps; largest |
| leak | i_leak_na | current into PAD0 across a 100 ohm sense resistor, PAD0 swept from 0 V to VDD, channel 0 on and off (channel 1 selected), each with the other pads at VSS and at VDD; largest magnitude |

Note that the kit's combined diode cards carry a series resistance of
picoohms, whose round-off leaves every pad node with a spurious conductance
near 1e-5 S. A DC current read as the branch current of a source on PAD, or
across a sense resistor from a source referred to VSS, carries that error
(260 nA where the true current is 0.02 nA). The leak bench therefore makes
the PAD0 side of its sense resistor node 0 and sweeps VSS, VDD, SEL0 and the
other pads below it, where the error carries no current. The AC figure is
not affected: Im(Y) agreed within 0.2 % across sense resistors of 100 ohm
to 10 kohm and the source's own current.

The sign-off run of 2026-12-21 on commit fee676d (`signoff run
signoff/ainpad.toml`, the block extracted with resistance) passed DRC,
LVS and extraction of every cell and measured:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| input_capacitance (stretch) | 1.0 pF | 0.864 pF | 0.926 pF | 0.822 pF |
| mux_ron (stretch) | 500 ohm | 299.4 ohm | 426.7 ohm | 212.4 ohm |
| input_leakage | 20 nA | 0.259 nA | 15.49 nA | 0.181 nA |

The block fails mux_ron at ss, 3.0 V and -40 C, and input_leakage at ff,
3.6 V and 125 C, crossings of the supply and temperature ranges that these
three corners do not visit.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| ainpad_channel | 8829.1 | 296.3 |
| ainpad_mux | 20556.6 | 592.0 |
| ainpad | 62808.2 | 1890.1 |

The leakage at ss comes from the pd2nw clamps at 125 C (see the channel's
sizing above) and from the three off gates, which join the other pads to
OUT: with channel 0 on it read 15.49 nA, with it off 10.99 nA.

Two hand checks (`make ainpad-hand`, `onetile/checks/ainpad_hand.py`) hold
each figure at one point to a calculation, on the schematic at tt and
within 0.9 to 1.1 of it. cin at PAD0 = VDD/2 is the sum of the diode
junctions from the kit's cards (cj, mj, pb, cjsw, mjsw, php), the selected
gate's and the other gates' junctions on OUT, their overlaps and the on
gate's channel: 0.5079 pF against the bench's 0.4858 pF (ratio 0.956). ron
at PAD0 = 1.65 V is 1 / (k'n (W/L) (VGS - VTn) + k'p (W/L) (VSG - |VTp|))
with VT and k' from an operating point of each device alone: 170.0 ohm
against 171.8 ohm (ratio 1.011). The extracted block adds about 0.38 pF of
wiring and pad to cin, 296 fF of it in the channel, and the pad plate alone
is some 36 fF (Magic's met5 area and fringe values).

## Pad ESD study

`make study-esd` pushes a 2 kV human-body zap into PAD of the extracted
ainpad_channel and judges the stand-in transmission gate, the clamps, the
series resistor and the wiring against the limits that the kit's
documentation states. It extracts the channel with `signoff extract
signoff/ainpad.toml ainpad_channel --to build/extracted/ainpad_channel`
and then runs `python3 -m onetile.studies.pad_esd --netlist NETLIST
--manifest build/gds/ainpad_channel.json --out build/studies/pad_esd -j 2`.
You can run the second command by hand on any netlist of the same form.

### Wiring resistance

The channel is extracted with capacitance only, so the study splices lumped
resistors into the netlist from the `esd` key of the cell's manifest. Each
group names a kit model, the nets of its lines in terminal order (anode
first for a diode) and the nodes that replace them. Every extracted line of
that model on exactly those nets is moved onto the nodes, and the group's
current is the sum over its lines. A resistor's two ends match either way
round, and its body may be named as a third net whose node is the net
itself. Each segment is a resistor between two nodes, of

    R = sheet x length / width + sum over its cut layers of (cut resistance / count)

The splice fails on a node named by one segment only, a group node whose
segments reach another port than the net it replaces, segments that join
two ports, a group that matches no line, a line of a group's model on the
group's nets in another order, a group whose perimeter or width differs by
more than 1 % from the sum over its extracted lines, and a netlist that
already holds wiring resistors.

The sheet and cut values come from the default style of the `extract`
section of the kit's Magic tech file (style ngspice, variant ()), which
gives milliohms per square and per cut. The study reads them with its own
parser and fails on a missing type or an unreadable line.

| Layer | Magic type | Value |
|---|---|---|
| li1 | allli | 12.8 ohm/sq |
| met1, met2 | allm1, allm2 | 0.125 ohm/sq |
| met3, met4 | allm3, allm4 | 0.047 ohm/sq |
| met5 | allm5 | 0.029 ohm/sq |
| poly | allpolynonres | 48.2 ohm/sq |
| licon_pdiff | pdc | 585 ohm a cut |
| licon_ndiff | ndc | 185 ohm a cut |
| licon_poly | pc | 152 ohm a cut |
| mcon | mcon | 9.3 ohm a cut |
| via | m2c | 4.5 ohm a cut |
| via2 | m3c | 3.41 ohm a cut |
| via3 | via3 | 3.41 ohm a cut |
| via4 | via4 | 0.38 ohm a cut |

Magic gives licon three values, by what lies under it, so the manifest
names each contact's kind (`licon_pdiff`, `licon_ndiff` or `licon_poly`).
`diode()` counts the contacts of its fingers and of its tap stripes and ring
apart, each under its own implant.

The study loads the kit's ngspice library (`libs.tech/ngspice`), not the
combined one that the benches load. Only the ngspice library's diode cards
carry the junction's series resistance, rs / area (981 ohm um2 for pw2nd
and 600 ohm um2 for pd2nw), about 6.7 ohm and 4.1 ohm for a primary clamp.
The combined cards scale rs to picoohms, and a 150 um2 pw2nd line there
drops only 0.96 V at 1 A.

### Zaps

The zap is a current source into PAD, an ngspice EXP source with both
delays at 10 ns, which gives

    i(t) = I0 (exp(-t / tau_d) - exp(-t / tau_r))

with tau_r = 6.1 ns and tau_d = 150 ns. Its peak lies at
t_p = tau_r tau_d / (tau_d - tau_r) ln(tau_d / tau_r) = 20.36 ns, and
I0 = 1.33 A / (exp(-t_p / tau_d) - exp(-t_p / tau_r)) = 1.588 A sets that
peak at 1.33 A, the peak of 2 kV through 1.5 kohm. It rises from 10 % to
90 % in 9.95 ns. Each run refuses a sampled peak more than 1 % from 1.33 A.

Every zap runs at tt and 27 C with the kit's ngspice library, for 600 ns
with a step of at most 0.5 ns, in its own folder under
`build/studies/pad_esd/` with one ngspice thread. The grounded rail is
node 0, and the other rail is held only by the rail clamp.

| Run | Zap | Grounded | Stand-in gates |
|---|---|---|---|
| positive_vss_gate_off, positive_vss_gate_on | +1.33 A | VSS | off, on |
| negative_vss_gate_off, negative_vss_gate_on | -1.33 A | VSS | off, on |
| positive_vdd_gate_off, positive_vdd_gate_on | +1.33 A | VDD | off, on |
| negative_vdd_gate_off, negative_vdd_gate_on | -1.33 A | VDD | off, on |

The VDD-to-VSS rail clamp belongs to the pad ring, not to the block, so the
deck (`benches/studies/pad_esd.sp`) holds a stand-in of its own. It
conducts from VDD to VSS above 1.0 V with 1.5 ohm, about 3.0 V at 1.33 A,
as an RC-triggered clamp does during a zap. It is a behavioural current
source, with a knee 10 mV wide so that the time step does not stall. A
sky130_fd_pr__diode_pw2nd_05v5 of 10000 um2 and 2000 um perimeter carries
the reverse direction from VSS to VDD, and 10 pF lies across the clamp.

The transmission gate stand-in is one sky130_fd_pr__nfet_g5v0d10v5
(W = 28 um in 4 fingers, L = 0.5 um) and one sky130_fd_pr__pfet_g5v0d10v5
(W = 56 um in 8 fingers, L = 0.5 um), the mux's own sizes, drains on IN_PROTECTED, sources on OUT, bodies on VSS and VDD,
with 20.6 kohm from OUT to VSS. With the gate off the nfet gate is on VSS
and the pfet gate on VDD, and with it on the other way round.

Three settings of the deck are needed to run every zap to its end. Without
the first two, the negative zaps with VSS grounded on the extracted channel
aborted with "Timestep too small":

- Node voltages converge to 1 mV.
- The undriven rail has the 10 pF across the clamp. 10 pF and 100 pF gave
  the same figures.
- Every run starts from rest (`uic`), which every node is at before the
  zap, and which the undriven rail leaves undefined as an operating point.

For the same reason the currents are read from the segment resistors
themselves, and the deck holds no zero-volt sense sources.

### Figures and limits

| Figure | What it is | Unit |
|---|---|---|
| nfet and pfet \|Vgd\|, \|Vgs\|, \|Vds\| | the largest magnitude over the run, gate on its rail, drain IN_PROTECTED, source OUT | V |
| GROUP per um of perimeter | the peak current of a diode group over its perimeter | mA/um |
| series per um of width | the peak current of the resistor group over its width | mA/um |
| SEGMENT (LAYER) per um | the peak current of a segment over its metal width | mA/um |
| SEGMENT (CUT) per cut | the peak current of a segment over its count of each cut layer | mA/cut |
| PAD, VDD and IN_PROTECTED peak | the voltage of largest magnitude against the grounded rail, with its sign | V |

The limits are in `benches/studies/pad_esd.limits.toml`, each with its
value, unit, and the document and section that state it. Where the
documentation gives more than one figure for an item, the lowest is taken,
and a range where the SPICE models are valid counts as a limit, because
past it the simulated figures cannot be trusted either.

| Item | Limit | Stated in (SkyWater SKY130 PDK documentation) |
|---|---|---|
| nfet and pfet \|Vgd\| | 5.5 V | Device Details, 5.0V/10.5V NMOS FET and PMOS FET, Operating Voltages where SPICE models are valid (the gate oxide's VGS rating, which no separate gate-to-drain figure relaxes; High Voltage Methodology gives 7.3 V and 8.1 V as points of failure) |
| nfet and pfet \|Vgs\| | 5.5 V | Device Details, 5.0V/10.5V NMOS FET and PMOS FET, Operating Voltages where SPICE models are valid |
| nfet and pfet \|Vds\| | 11.0 V | the same sections |
| series per um of width | 0.5 mA/um | Device Details, P+ poly precision resistors, Operating ranges where SPICE models are valid |

The documentation states no current limit for the diodes, no pulse, ESD or
electromigration limit for any metal or cut, and no limit for the node
voltages, so those items are printed with their figure as "not judged: the
kit states no limit" and are never counted as met. The DC averages of the
technology LEF of sky130_fd_sc_hd (met1 2.8 mA/um at Tj = 90 C, for
example) are recorded in the limits file but not applied to a 150 ns
pulse.

The study prints every run's figures and then the worst of each item over
all runs with the run that gives it, and writes them to
`build/studies/pad_esd/report.txt` and `figures.csv`, beside the spliced
`channel.spice`. Each run folder holds its filled deck, `.spiceinit`,
`ngspice.log` and `waves.txt`.

| Exit | Last line | Meaning |
|---|---|---|
| 0 | ESD STUDY PASS | every judged item meets its limit |
| 1 | ESD STUDY FAIL: N items over the limit | a judged item is over its limit |
| 2 | ESD STUDY FAIL | an input or a run could not be read (a missing file or section, an unreadable line, an ngspice error or "Timestep too small" in a log, a cut-short or garbled `waves.txt`) |

Every last line counts the items judged, met and not judged.

### Results

The figures of the last run, with the run that made them, are in
`doc/ainpad_esd.md`.

`tests/test_pad_esd.py` checks the splice on a hand-written channel and
manifest (`tests/cases/pad_esd_*`), the resistance of one segment by hand
from the kit's own tech file, the tech parser, the judge just either side
of a voltage and a current limit, the pick of the worst run in both orders,
the items without a limit, missing and garbled waveforms, and a log with
"Timestep too small". One test, marked `ngspice`, runs one zap and holds
the sampled EXP source to the formula's peak and rise.

## Setting up

Two commands do all of the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make` | installs the `onetile` package and builds every layout, netlist and view into `build/` |
| `make test` | installs pytest and runs the unit tests |
| `make signoff` | runs `signoff run` once on every configuration in `signoff/` |
| `make size` | sizes the unit current source and writes `design/sizes.json` |
| `make size-check` | sizes again into `build/size/` and compares with the committed file |
| `make study-cm-sink` | runs the common-mode sink study of 16 elements into a bare integrator |
| `make study-switch-overlap` | runs the switch overlap study of element 0 on the DAC schematic, or on a candidate driver given as `SLICE=` |
| `make study-esd` | extracts ainpad_channel and runs the ESD pulse study on it, outside CI |
| `make floorplan` | draws `doc/dac16_floorplan.png` and `doc/ainpad_floorplan.png` from the GDS of the DAC and of the pad block |
| `make ainpad-hand` | holds the cin and ron benches to their hand calculations on the schematic at tt |
| `make datasheet` | writes `doc/dac16_datasheet.md` and its plots from the sign-off run in `RUN` (default `build/signoff/dac16`) |
| `make mc SAMPLES=N` | runs the element row with N samples at each corner, outside CI |
| `make pelgrom-check` | compares the sampled element sigma of the last sign-off run with the Pelgrom prediction |
| `make veriloga` | compiles the dac16 Verilog-A model into `build/osdi/dac16.osdi` |
| `make veriloga-params RUN=FOLDER` | fits the model's parameters to a dac16 sign-off run and writes `veriloga/dac16_tt.params` |
| `make veriloga-check` | compares the model with the extracted block at tt |
| `make centroid-check` | checks from the GDS that every unit of each common-centroid array has its centroid at the array centre |
| `make areas` | draws a few sizes of each primitive and writes `doc/primitive_areas.md` |
| `.ci/run` | checks the tools, runs `make`, `make centroid-check` and `make ring-check`, then `make test`, `make size-check` and `signoff run` on every configuration side by side, then `make pelgrom-check` and `make veriloga-check`, and prints `signoff/pending` |

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of this repository. `make signoff` runs it. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`,
which CI prints.

The tools used are KLayout (its Python module `klayout.db`, from PyPI),
xschem, ngspice, Magic, netgen and OpenVAF, which compiles the Verilog-A
model. They must be on PATH with the sky130A PDK under `$PDK_ROOT`. Every
named package is served, so nothing is replaced by another.

## Repository

| Path | Holds |
|---|---|
| `onetile/tech.py` | layers, and every rule value named after its rule |
| `onetile/primitives/` | `mos()`, `guard_ring()`, `pair()`, `cascode_mirror()`, `centroid_array()`, `diode()` and `poly_resistor()` |
| `onetile/route.py` | straps, cuts, via stacks and pin labels |
| `onetile/blocks/` | `dac16`, `dac16_unit`, `ainpad_channel`, `ainpad_mux`, `ainpad` and the prims test cells, each with its hand-written list of required rings (`*.rings.toml`) |
| `onetile/studies/` | the switch overlap study and the pad ESD study |
| `onetile/sizing/` | the Pelgrom sizing tool behind `make size` |
| `onetile/checks/` | the schematic sizes check, the centroid check, the guard ring check, the Monte Carlo against Pelgrom check, the pulse charge check, the fit and check of the Verilog-A model, and the hand checks of the pad benches |
| `onetile/views/` | the primitive area table behind `make areas`, the floorplan picture and the datasheet behind `make datasheet` |
| `onetile/build.py` | writes `build/gds/CELL.gds` and its manifest `CELL.json` |
| `design/sizing.toml` | the sizing grid, bounds and fixed sizes |
| `design/sizes.json` | device sizes for layouts and schematics, written by `make size` |
| `benches/studies/` | study decks that are not part of sign-off, and the ESD study's limits |
| `xschem/` | schematics, symbols, testbenches and `netlist.sh` |
| `benches/` | ngspice decks netlisted from the testbenches, and `mirror_op.py` |
| `veriloga/` | the dac16 Verilog-A model and its fitted parameters at tt |
| `signoff/` | configurations, the locked limits, and `pending` |
| `doc/design_review.rst` | findings against the design and what covers each |
| `doc/primitive_areas.md` | the area of a few sizes of each primitive, written by `make areas` |
| `doc/dac16_floorplan.png` | the DAC floorplan, drawn by `make floorplan` |
| `doc/dac16_results.md` | the figures of the DAC's rows from the last recorded sign-off run |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |

## Primitives

`mos(layout, device, w, l, fingers, gate)` draws one diffusion with
`fingers` gates of `w` x `l` um. Sources are strapped on met1 on the side
away from the gate contacts, drains on a met2 bus, and the gates on a met1
bar at the top or bottom. It adds hvi, the n tip implant (hvntm) of the
nfet, npc over the poly contacts, the source-drain implant, and n-well for
the pfet. It returns the cell, the pins `G`, `S` and `D`, and the area of
its bounding box in um2. A length under 0.5 um, a width under 0.42 um,
fingers that are not a whole number of 1 or more, a value off the 5 nm grid
or an unknown device raises `LayoutError` before anything is drawn.

`guard_ring(layout, inner, tap, width, dnw, well)` draws a closed tap ring
whose inner tap edge is the box `inner`, with licon, li1, mcon and met1
along every side. `opening(layout, cell, tap)` gives the least such box
around a cell's contents. An n-tap ring sits in n-well that fills the ring
or follows it. With `dnw=True`, a p-tap ring gets an n-well ring on deep
n-well around it, 0.4 um outside and 1.03 um inside the deep n-well edge,
so the p-well inside is isolated. The pins are `tap` and, with deep n-well,
`well`.

`diode(layout, device, perimeter, fingers, width, bus)` draws a pad clamp,
sky130_fd_pr__diode_pw2nd_05v5 (n+ in p-well) or
sky130_fd_pr__diode_pd2nw_05v5 (p+ in n-well), as `fingers` vertical
fingers of `width` um (0.8 by default) whose total junction perimeter is
`perimeter` um, so each finger is perimeter / (2 fingers) - width long. A
tap stripe lies between every two fingers and joins the diode's own tap
ring at both ends, so the clamp current crosses at most 0.27 um of well.
Every finger is strapped on met2 to the finger bus above the ring, and every
tap stripe to the tap bus below it. The diode and its ring are thin-oxide
devices and carry no hvi. The pins are `finger`, `tap` and `ring`.

`poly_resistor(layout, width, squares, legs)` draws a
sky130_fd_pr__res_high_po at one of the kit's widths (0.35, 0.69, 1.41,
2.85 or 5.73 um) as `legs` straight legs in series, joined head to head on
li1 and met1, in its own p-tap ring, which is its body. The squares are
counted along the resistor marker, as Magic reports l. Each head holds
the contact slots in the form the kit's extractor reads. The pins are `P`,
`M` and `B`.

A width that the kit does not model, a count that is not a whole number of
one or more, a finger or leg length off the grid or under its minimum, or a
device name not in the table (such as `nokit_diode`) raises `LayoutError`
before anything is drawn. `guard_ring(..., thick=False)` and
`opening(..., thick=False)` give the ring of thin-oxide content, without hvi
and with the thin n-well enclosure of 0.18 um.

Devices can share one diffusion. `mos(..., drains=[...], source="S")`
names the net of each drain column, left to right, and each drain column
serves the two fingers beside it, so `fingers` is twice the number of
columns. Columns on the `source` net join the source strap as dummies, and
every other net gets its own met2 bus and pin.

## Cascoded mirror

`cascode_mirror(layout, device, w, l, fingers, cascode_w, cascode_l,
cascode_fingers, ratio, dummies)` draws a wide-swing cascoded mirror whose
output sinks `ratio` times IREF. IREF flows into the drain of the reference
cascode, and the gates of both current sources are tied to that node, so
the reference source sees the same drain voltage as the output source. The
two sources share one diffusion and are interleaved symmetrically about its
centre (nref nout nout nref for ratio 1). `dummies` dummy fingers at each
end have their drains and sources on VSS and their gates on IREF. The
cascodes form a row above the sources, and one p-tap guard ring encloses
both rows. Widths are given per finger.

| Port | Layer | Description |
|---|---|---|
| IREF | met2 | reference current in, current source gates |
| OUT | met2 | output current, ratio x IREF |
| VCAS | met1 | cascode gate bias |
| VSS | met1 | ground, sources and guard ring |

The unit must have an even number of fingers, because each drain column
serves two. The sources need at least 0.72 um per finger to carry their two
drain buses. A combination that cannot be placed symmetrically raises
`LayoutError` before anything is drawn.

## Matched pair

`pair(layout, device, w, l, fingers, pattern, dummies)` draws a
differential pair whose devices A and B share one source diffusion. Each
drain column serves the two fingers beside it, and the columns follow the
pattern ABBA (both centroids on the diffusion's centre) or ABAB (the
centroids one column pitch apart). `fingers` counts the fingers of each
device, a multiple of 4 for ABBA and of 2 for ABAB. Every finger has its own
poly contact, above the diffusion for A and below it for B. `dummies` dummy
columns at each end have their gates and drains on the body B, and the pair
sits in a p-tap ring for an nfet or an n-tap ring in n-well for a pfet.

| Port | Layer | Description |
|---|---|---|
| DA, DB | met2 | drains |
| GA, GB | met1 | gates, A's bar above the diffusion and B's below |
| S | met2 | common source |
| B | met1 | body and guard ring |

S, DA and DB run on three met2 buses across the diffusion, so `w` must be
at least 1.12 um per finger.

## Common-centroid array

`centroid_array(layout, device, w, l, units, segments, columns, reference,
dummy_rings, names)` draws `units` nfet current sources (and, with
`reference`, one more unit named REF) that share a gate. Each unit is split
into `segments` one-finger segments of `w` x `l` um. The active grid holds
`columns` segments a row. Its positions pair up under a half turn about the
array centre, and the pairs are dealt to the units in turn, so the centroid
of every unit lies exactly on the centre. `dummy_rings` rings of dummy
segments surround the grid, with gate, source and drain on VSS, and a p-tap
ring encloses everything. `columns` and `segments` must be even, and the
units must fill the rows exactly. Anything else raises `LayoutError` before
anything is drawn.

Segments sit in diffusion islands of two fingers that share a source on
VSS, with the drains at the outer ends. The gates of a row are contacted
above it on a met1 bar, and the dummy gates below it on the row's VSS bus.
Each unit's drains join on one met3 track over every column that the unit
uses, and the tracks end on a met2 bar for each unit, stacked above the
ring. The gate bars join on a met2 spine over the left dummy column, which
runs up to the same edge. Rows are grouped so that no diffusion lies 15 um
or more from a p-tap (LU.2), with a contacted p-tap strip between groups.

| Port | Layer | Description |
|---|---|---|
| U0 ... (or the given names), REF | met2 | unit drains, bars above the ring |
| G | met2 | shared gate, top of the spine |
| VSS | met1 | sources, dummies and guard ring |

The manifest (`build/gds/CELL.json`) holds an `array` record with the grid,
the dummy count and every unit's segment positions. `make centroid-check`
runs `python3 -m onetile.checks.centroid` on each array cell. It extracts
the connectivity of the GDS from diffusion to met3, finds every channel and
the nets on its gate and both sides, and fails when a unit's segment count
differs from the manifest, when a unit's centroid lies more than 5 nm from
the centre of all unit segments, or when a dummy is not tied to VSS. It
prints one line a unit and ends with CENTROID PASS or CENTROID FAIL.

## Primitive areas

Every primitive returns the area of its bounding box in um2.
`doc/primitive_areas.md` tabulates a few sizes of each, and `make areas`
writes it afresh. A test compares the committed page with a fresh one, so
run `make areas` and commit the page after a change that moves an area.

## Primitive test cells

The prims configuration signs off one instance of each primitive at the
DAC unit sizes. The pair has sizes of its own, those of an amplifier's
input pair.

| Cell | Contains | Ports | Area (um2) |
|---|---|---|---|
| prim_nmos | the DAC unit's current source in a p-tap ring | D G S B | 158.80 |
| prim_pmos | a pfet of the same W, L and fingers in an n-tap ring | D G S B | 190.26 |
| prim_mirror | `cascode_mirror` at the DAC unit sizes, ratio 1 | IREF OUT VCAS VSS | 792.35 |
| prim_ring | one nfet of the DAC switch's size in a p-tap ring, which is its body | D G S VSS | 9.91 |
| prim_ring_dnw | the same nfet in an isolated p-well: its body is the inner p-tap ring, inside an n-well ring on deep n-well, with a substrate tap strip below | D G S B VNW VSS | 58.34 |
| prim_pair | an nfet pair, ABBA, 4 fingers of 2 um x 1.5 um a device, one dummy column at each end | DA DB GA GB S B | 103.00 |
| prim_array | 16 DAC unit sources of 4 segments on a 16 x 4 grid, one dummy ring | U0 ... U15 G VSS | 3324.43 |
| prim_diode_n | a pw2nd clamp of 40 um perimeter in four fingers, in its p-tap ring | A C | 82.92 |
| prim_diode_p | a pd2nw clamp of 40 um perimeter in four fingers, in its n-tap ring | A C | 84.01 |
| prim_res | a 2.85 um res_high_po of two squares in two legs, in its p-tap ring | P M B | 78.95 |

The areas of prim_ring, prim_ring_dnw and the three pad primitives are
those of the sign-off runs of 2026-12-21 and the others those of 2026-12-20
(`signoff run signoff/prims.toml`). The pad primitives extract with
capacitance only, because Magic's resistance extraction can fail on diodes
and on cells without a transistor. A ring is only ever used around devices, so each ring
cell holds one nfet, and LVS judges the ring as the nfet's body. In
prim_ring_dnw the body B is its own port and the substrate tap strip is
VSS, so a body that reached the substrate would show as B shorted to VSS.
Both ring cells extract with resistance.

The mirror bench is netlisted from `xschem/mirror_tb.sch`. `make` writes
it to `build/benches/mirror.sp`, and `make benches` copies it to
`benches/mirror.sp`, which you commit after any change of the testbench or
of the sizes, because signoff holds the committed deck to the fresh one.
IREF is 10 uA from VDD, and the output is swept from 1.2 V to VDD. VCAS is
held by a source at 2.05 V until the DAC's bias branch exists. Runs of
`mirror_op.py` with `--vcas` in steps of 0.05 V on the extracted mirror
found every device saturated at every corner from 1.90 V to 2.20 V, with
margins of only 2 mV and 37 mV at those two ends, so the bias branch must
land well inside that window.
`python3 benches/mirror_op.py build/extracted/prim_mirror.spice`, after
`signoff extract signoff/prims.toml prim_mirror`, prints the margin
vds - vdsat of each device at OUT = 1.2 V.

The pair bench (`xschem/pair_tb.sch`, deck `benches/pair.sp`) holds both
drains at VDD - 1 V, drives GB at VDD / 2 and a 10 uA tail from S, sweeps
GA - GB over +-50 mV, and prints `vos_mv`, the differential gate voltage at
which the drain currents are equal. The stretch row pair_offset takes the
sigma of 40 samples. The sign-off run of 2026-12-20 measured 2.85 mV at tt,
against 11.6 mV um / sqrt(8 um x 1.5 um) = 3.35 mV from the kit's pair
constant. The sigma of 40 samples has a standard error of about 11 %, so
the two differ by 1.3 standard errors.

The copy errors below come from the same sign-off run, and the margins
from `mirror_op.py` on its extracted netlist.

| Corner | Copy error (%) | Least vds - vdsat at OUT = 1.2 V (V) |
|---|---|---|
| tt | 0.053 | 0.231 (output cascode) |
| ss | 0.106 | 0.122 (output source) |
| ff | 0.048 | 0.272 (output cascode) |

## Guard ring check

`make ring-check` reads the GDS and manifest of every cell and the list of
rings that the cell must have, and judges each ring. The lists are written by
hand from the schematics and kept beside the generators
(`onetile/blocks/dac16.rings.toml`, `dac16_unit.rings.toml` and
`prims.rings.toml`), so a ring that a generator leaves out, manifest entry
and all, is still asked for. Each listed ring gives its tap type, its net and
the devices that it must hold, by kind, width, length and count. A device
counts `gates`, `diodes` or `resistors`, exactly one of them.

| Counted as | Found as | w and l |
|---|---|---|
| `gates` | poly over diffusion | channel width and length |
| `diodes` | a diffusion island under the diode marker (81/23) with no poly over it | short and long side of the finger |
| `resistors` | an island of the poly resistor marker (66/13) over poly | leg width and marker length |

| Check | Fails when |
|---|---|
| presence | no drawn ring of the listed tap type holds exactly the listed devices, or one drawn ring answers for two listed ones |
| closure | the tap (tap under psdm or nsdm) leaves part of the annulus between the ring's inner box and its outer edge uncovered, or li1 or met1 does |
| contacts | a side lacks a licon or mcon row, a row has two cuts more than one pitch apart (0.34 um for licon, 0.36 um for mcon), or it stops more than a pitch plus its margin short of the side's ends |
| enclosure | the diffusion island of a gate or diode finger, or the poly of a resistor leg, crosses the ring's inner edge, or a ring named in `enclose` lies outside the hole; with `dnw = true` the deep n-well must cover it |
| list | the manifest holds a ring that the list does not name |

Rings that hold the same devices, one a channel for example, are told
apart by place: where the list names as many of them as are drawn, the
check takes them bottom first, then left first, in the list's order.

The kind of every device is that of the implant (psdm or nsdm) that covers
most of it. The net of a ring is printed but left to LVS. The check prints
one line a ring and a verdict, and exits non-zero on any failure or on an
input that it cannot read. Two planted faults of dac16 must fail it in every sign-off run:
`ring_segment_removed` cuts away the right side of the driver pfet ring, and
`ring_omitted` never places the bias pfet ring and drops it from the
manifest.

## CI time

`.ci/run` runs `make test`, `make size-check` and `signoff run` on every
configuration side by side, because the dac16 sign-off alone takes most of
the hour. Measured by one run of 2026-12-21 on a clean clone of commit
273e5ae with an empty HOME, on a machine of eight cores with nothing else
running:

| Step | Time |
|---|---|
| tools, install and `make` | 20 s |
| `make centroid-check` and `make ring-check` | 9 s |
| side by side: `make test` (650 tests) | 256 s |
| side by side: `make size-check` | 128 s |
| side by side: `signoff run` of prims | 39 s |
| side by side: `signoff run` of ainpad | 109 s |
| side by side: `signoff run` of dac16, which sets the step's time | 2940 s |
| `make pelgrom-check` | 29 s |
| `make veriloga-check` | 63 s |
| whole `.ci/run` | 3061 s |

The run before it, on commit 534e0f1, ran the same steps one after another
and took 3459 s: `make test` 214 s, `make size-check` 101 s and `make
signoff` 3010 s for the three configurations.

Most of the sign-off time goes to the dac16 rows on the extracted block. In
the run of 273e5ae the spec group of dac16 took 2265 s and its faults 673 s,
and the spec group of ainpad 107 s (2266 s and 635 s for dac16 in the run of
534e0f1, 2016 s and 658 s in the run of 52d3d91). The dac16 rows run at tt, ss, ff
and the project's corner sf, and at two crossings. Each pulse run (one
corner and output, both edges) takes about 490 s of one core and each step
run about 315 s, so the 25 transient runs of those two benches take about
10,000 s of CPU time, and each supply run, a 480 ns transient, about 630 s.
The element row runs 120 mismatch samples of three operating points each
(codes 0, 1 and 16), about 23 s each.

An earlier CI run, on commit efc2c1b, took 3919 s, over the 60-minute
limit, with 3040 s of dac16 spec. Its mismatch bench solved all 17 codes
of each sample, about 75 s a sample, where the element row needs only
three. `make size-check` runs eight sizing runs at a time (`SIZE_JOBS`,
default 8), and wrote the same sizes as with two (136 s in the run of
a3cba2f).

`make veriloga-check` took about a minute because it reads the block's
settling from the sign-off run's step runs at tt and runs the DC deck on the
block beside the model's runs.
