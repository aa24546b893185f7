# dac16 results

The figures below come from the sign-off run of 2026-12-20
(`signoff run signoff/dac16.toml`), on the netlist that Magic extracts with
resistance and capacitance from the GDS of dac16. Each row holds at tt
(3.3 V, 27 C), ss (3.0 V, 125 C) and ff (3.6 V, -40 C). The element sigma
is the sigma/mean of 40 fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss | ff | Worst | Status |
|---|---|---|---|---|---|---|
| element_sigma, element sigma_I/I | 0.5 % | 0.354 % | 0.273 % | 0.437 % | 0.437 % at ff | met |
| fs_compliance, full-scale change from 1.2 V to 2.1 V | 0.5 % | 0.040 % | 0.144 % | 0.022 % | 0.144 % at ss | met |
| fs_gain, full scale against 16 x IREF at 1.65 V | 0.25 % | 0.014 % | 0.006 % | 0.017 % | 0.017 % at ff | met |
| supply_current, every element toggling at 50 MHz | 200 uA | 195.4 uA | 193.4 uA | 198.4 uA | 198.4 uA at ff | met |
| core_area | 20,000 um2 | | | | 8239.8 um2 | met |

The charge asymmetry, pulse check and settling rows have no bench yet and
stay on the pending list.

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
