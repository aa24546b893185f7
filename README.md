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

The sizes come from `design/sizes.json`. Today that file holds a starting
point written by hand, and the Pelgrom sizing tool will replace it.

| Device | W total (um) | L (um) | Fingers | W per finger (um) |
|---|---|---|---|---|
| current source | 23 | 10.6 | 4 | 5.75 |
| cascode | 3 | 1.0 | 2 | 1.5 |
| switch (each) | 1 | 0.5 | 1 | 1.0 |

The widths per finger stay off the model bin edges at W of 3, 5 and 7 um,
and the lengths off the edge at L of 2 um.

The current source sits along the bottom of the ring, with its sources
strapped to the ring. The cascode and the switch pair form a row above it,
and the two switch sources face each other on one met1 strap. OUTP and OUTN
are on met2, the gates and VSS on met1. The sign-off run of 2026-12-20
(`signoff run signoff/dac16.toml`) gave an area of 489.77 um2 and 25.04 fF
of extracted wiring capacitance.

## DAC ports

The whole DAC is not drawn yet. Its port table is given here because two
of its entries bind the blocks on either side of it.

| Port | Direction | Description |
|---|---|---|
| D[15:0] | in | thermometer code, 0 V / VDD, retimed outside the DAC, rise and fall time (10 % to 90 %) of 0.5 ns or less |
| IREF | in | 10 uA reference current, sunk into the reference diode |
| OUTP, OUTN | out | current outputs, 1.2 V to 2.1 V |
| VDD | supply | 3.3 V nominal |
| VSS | supply | ground, substrate |

OUTP and OUTN together sink 16 x IREF (160 uA) at every code, so each sinks
80 uA at mid code. The feedback capacitor of the integrator cannot carry
that current, so the loop filter must source it at each virtual ground.

The edge time of D matters because the drivers switch at a raised
crossing. A driver threshold at 40 % of VDD lengthens each pulse by a tenth
of the edge time on each edge, and 1 ns edges would spend the whole 1 %
charge-asymmetry limit. The pulse and step benches will run at the slowest
allowed edge as well as at a fast one.

## Setting up

Two commands do all of the set-up on a fresh machine:

| Command | Does |
|---|---|
| `make` | installs the `onetile` package and builds every layout, netlist and view into `build/` |
| `make test` | installs pytest and runs the unit tests |
| `make signoff` | runs `signoff run` once on every configuration in `signoff/` |
| `.ci/run` | checks the tools, runs `make test`, `make` and `make signoff`, and prints `signoff/pending` |

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of this repository. `make signoff` runs it. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`,
which CI prints.

The tools used are KLayout (its Python module `klayout.db`, from PyPI),
xschem, ngspice, Magic and netgen, with OpenVAF to come for the Verilog-A
model. They must be on PATH with the sky130A PDK under `$PDK_ROOT`. Every
named package is served, so nothing is replaced by another.

## Repository

| Path | Holds |
|---|---|
| `onetile/tech.py` | layers, and every rule value named after its rule |
| `onetile/primitives/` | `mos()` and `guard_ring()` |
| `onetile/route.py` | straps, cuts, via stacks and pin labels |
| `onetile/blocks/` | `dac16_unit` |
| `onetile/checks/` | the schematic sizes check |
| `onetile/build.py` | writes `build/gds/CELL.gds` and its manifest `CELL.json` |
| `design/sizes.json` | device sizes for layouts and schematics |
| `xschem/` | schematics, symbols and `netlist.sh` |
| `signoff/` | configurations, the locked limits, and `pending` |
| `doc/design_review.rst` | findings against the design and what covers each |
| `tests/` | pytest, with inputs in `tests/cases/` |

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

## CI time

Measured by one `.ci/run` of 2026-12-20 on a clean clone with an empty
HOME, held to two cores with `taskset -c 0,1`.

| Step | Time |
|---|---|
| tools and install | 2 s |
| `make test` | 4 s |
| `make` | 10 s |
| `make signoff` (dac16) | 10 s |
| whole `.ci/run` | 26 s |
