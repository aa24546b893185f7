# dac16 results

The figures below come from the sign-off runs of 2026-12-20 (DC rows) and
2026-12-21 (transient rows), both `signoff run signoff/dac16.toml`, on the
netlist that Magic extracts with resistance and capacitance from the GDS of
dac16. Each row holds at tt (3.3 V, 27 C), ss (3.0 V, 125 C) and ff (3.6 V,
-40 C). The element sigma is the sigma/mean of 40 fixed-seed mismatch
samples at each corner. The transient rows run at outputs of 1.2 V, 1.65 V
and 2.1 V, and the table gives each corner's worst output in parentheses.

| Row | Limit | tt | ss | ff | Worst | Status |
|---|---|---|---|---|---|---|
| element_sigma, element sigma_I/I | 0.5 % | 0.354 % | 0.273 % | 0.437 % | 0.437 % at ff | met |
| fs_compliance, full-scale change from 1.2 V to 2.1 V | 0.5 % | 0.040 % | 0.144 % | 0.022 % | 0.144 % at ss | met |
| fs_gain, full scale against 16 x IREF at 1.65 V | 0.25 % | 0.014 % | 0.006 % | 0.017 % | 0.017 % at ff | met |
| supply_current, every element toggling at 50 MHz | 200 uA | 195.4 uA | 193.4 uA | 198.4 uA | 198.4 uA at ff | met |
| core_area | 20,000 um2 | | | | 8239.8 um2 | met |
| charge_asymmetry, one unit pulse against I_dc T | 1 % | 0.668 % (2.1 V) | 0.732 % (2.1 V) | 0.441 % (2.1 V) | 0.732 % at ss, 2.1 V | met |
| pulse_check, numpy against .measure | 0.01 % | 2.3e-5 % (1.65 V) | 2.2e-5 % (1.2 V) | 2.4e-5 % (2.1 V) | 2.4e-5 % at ff, 2.1 V | met |
| settling, full-scale step to 1 % | 5 ns | 2.050 ns (2.1 V) | 3.554 ns (2.1 V) | 1.415 ns (2.1 V) | 3.554 ns at ss, 2.1 V | met |

## Pulse and step figures

Each cell gives the worse output's figure at the 0.5 ns edge, then at the
0.1 ns edge. The pulse error is signed (a positive error is extra charge),
and the rows judge its magnitude.

| Corner | Output | Pulse error, slow / fast | Worse output | Settling, slow / fast |
|---|---|---|---|---|
| tt | 1.2 V | +0.071 % / +0.079 % | OUTN | 1.849 ns / 1.778 ns |
| tt | 1.65 V | +0.373 % / +0.303 % | OUTN | 1.912 ns / 1.819 ns |
| tt | 2.1 V | +0.668 % / +0.399 % | OUTN | 2.050 ns / 1.938 ns |
| ss | 1.2 V | +0.329 % / +0.337 % | OUTN | 3.408 ns / 3.338 ns |
| ss | 1.65 V | +0.593 % / +0.564 % | OUTN | 3.530 ns / 3.440 ns |
| ss | 2.1 V | +0.732 % / +0.596 % | OUTN | 3.554 ns / 3.440 ns |
| ff | 1.2 V | -0.173 % / -0.220 % | OUTP | 1.257 ns / 1.218 ns |
| ff | 1.65 V | +0.152 % / +0.054 % | OUTP | 1.310 ns / 1.238 ns |
| ff | 2.1 V | +0.441 % / +0.198 % | OUTP | 1.415 ns / 1.299 ns |

The pulse carries more charge as the output rises, because at 2.1 V the
on-switch saturates and the common source node follows the driver crossing
(design review R4), and the slow edge adds most of it. The OUTP and OUTN
errors of one pulse differ by at most 0.13 % (ss, 1.2 V). Settling is
slowest at ss, where every output still takes under 3.6 ns against the
5 ns limit. The numpy check agrees with the deck's charge to 2.5e-5 % of
the unit charge or better in all 18 pulses.

`make pelgrom-check` on the same run put the sampled element sigma at 1.134
(tt), 1.143 (ss) and 1.117 (ff) times the Pelgrom prediction
A_VT / sqrt(W L) x gm/Id x sqrt(15/16), inside the band of 0.78 to 1.22.
Against the sizing tool's 2 / (VGS - VT) form the ratios are 1.054, 1.046
and 1.046. The sample at ff reads 0.437 %, above the sizing target of
0.42 %, and under the 0.5 % limit.

The supply current leaves 1.6 uA of the 200 uA limit at ff. Of the
198.4 uA, 160 uA is the elements and 10 uA is IREF. The rest, about 28 uA,
is the bias branch and the switching current of the drivers, the switch
gates and the extracted wiring.

## Cascode faults

Both cascode faults halve the cascode L from 1 um to 0.5 um in
`design/sizes.json` and rebuild the layout, the reference replica's
cascode with the elements'. In the same run neither row failed.

| Fault | Row | Figure under the fault | Result |
|---|---|---|---|
| cascode_l_halved | fs_compliance | 0.059 % to 0.143 % over the three corners, worst at ss | not caught, listed |
| cascode_l_halved_gain | fs_gain | 0.009 % to 0.025 % over the three corners, worst at ff | not caught, listed |

The long current source gives enough output resistance alone, so the
compliance row holds, as design review R1 predicted. The gain row holds
too, because the replica's cascode shortens with the elements' and keeps
tracking them.
