Design review
=============

The dac16 block is a 16-element NMOS-only NRZ current-steering DAC that
feeds the first active-RC integrator of a 3.3 V continuous-time delta-sigma
modulator. The ainpad block is the analog input pad with its ESD clamps,
series resistor and a 4:1 thick-oxide mux. This page holds the findings
against that design. Each finding gives the case that fails, its severity,
the fix or the reason there is none, and the test, bench row or fault entry
that covers it. Where that item is not built yet, you will find the key of
the open item in the pending list instead, and the key leaves the list when
its item is met or built.

Findings of the plan
--------------------

These are the findings of the design review of the plan, sections R1 to R9.
Their figures come from hand calculation and from simulation without
extraction, because the benches of the project are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 7 30 27 22

   * - ID
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The cascode fault cannot fail the compliance row
     - high
     - At code 16 with OUTP swept from 1.2 V to 2.1 V, halving the cascode
       L from 1 um to 0.5 um leaves the full-scale change at 0.037 % to
       0.15 % over the corners, at least 3.7 times under the 0.5 % limit.
       The long current source (L near 11 um) gives enough output
       resistance alone, and the lower VGS of the shorter cascode raises the
       drain of the current source by 0.1 V to 0.17 V.
     - There is no design fix, because the fault would bite only on a
       starved current source. The fault against the compliance row stays
       in as a listed miss with this analysis. The same patch is planted
       again against the fs_gain row (full scale within 0.25 % of
       16 x IREF), where it moves full scale by +0.4 % to +0.6 %. Both
       entries rebuild the GDS and netlists from ``design/sizes.json``.
     - The faults cascode_l_halved (against fs_compliance) and
       cascode_l_halved_gain (against fs_gain) of ``signoff/dac16.toml``,
       and ``tests/test_dac16.py``, which shows that the patched build
       draws all 34 cascode fingers at 0.5 um. In the sign-off run of
       2026-12-20 on the extracted block neither fault was caught:
       fs_compliance read 0.059 % to 0.143 % and fs_gain 0.009 % to
       0.025 % under the fault. The gain row holds as well because the
       reference replica's cascode shortens with the elements'. Both run
       in every sign-off run and stay open under their rows of the pending
       list (``dac16:faults:cascode_l_halved`` and
       ``dac16:faults:cascode_l_halved_gain``).
   * - R2
     - Least W L alone picks a current source that cannot conduct
     - high
     - Under the square law the predicted sigma depends on L only, so the
       least W L is W = 0.42 um, L = 11 um (4.6 um2). It meets 0.41 % at
       every corner but needs VGS = 4.31 V and vdsat = 2.80 V at ss, above
       the 3.0 V supply. An ideal IREF source in the bench would force the
       node there and hide the fault.
     - The sizing tool bounds vdsat to 0.65 V and V(IREF) to VDD - 0.4 V at
       ss, then minimises W L over every corner. The mismatch then binds at
       ff (-40 C).
     - The sizing unit test that picks again without the headroom bounds.
       On the kit's models it lands on W 0.42 um, L 11 um with VGS 4.31 V
       and vdsat 2.80 V at ss, and the bounded pick does not. ``make size``
       prints V(IREF) and vdsat at ss and writes them to
       ``design/sizes.json`` (1.549 V and 0.640 V for the current source of
       W 5.4 um, L 10 um). Every dac16 sign-off run now drives IREF from a
       10 uA source into the extracted block at ss, and the fs_gain and
       fs_compliance rows would show a source that cannot conduct.
   * - R3
     - The pulse figure reads the static error of the mirror
     - medium
     - A plain diode reference copies 9.73 uA to 9.94 uA (-0.6 % to
       -2.7 %). Taken against the nominal 10 uA x 20 ns, ideal edges read up
       to -2.7 % and fail the 1 % row, and a +1 % copy error can mask a -2 %
       edge error. A window that closes at the falling crossing of D adds
       -t_d / T.
     - The figure is taken against the settled current of the same element
       in the same run. The window opens 5 ns before D rises and closes
       10 ns after D falls, and the static baseline is subtracted. The
       reference replica is cascoded like the elements.
     - The pulse bench takes I_dc from two operating points of the same
       run and integrates from 5 ns before D0 rises to 10 ns after it
       falls, above the static baseline. ``tests/test_pulse_charge.py``
       holds the numpy check to this on synthetic pulses: 2 % low with
       ideal edges reads 0 %, 0.2 ns of extra fall delay reads +1.0 %, and
       a truncated window fails. ``tests/test_transient_benches.py`` runs
       the deck itself on a behavioural dac16, where an element copying
       2 % high with ideal edges reads 0 % and 0.2 ns of extra fall delay
       reads 1.0 %. The charge_asymmetry row on the extracted block read
       0.732 % at worst (ss, 2.1 V) in the sign-off run of 2026-12-21. The
       static copy error of the cascoded replica is measured by the fs_gain
       row, full scale at 1.65 V against 16 x IREF.
   * - R4
     - The pulse and step rows were measured at 1.65 V only
     - medium
     - At ss the on-switch drops 0.08 V at 1.2 V output, sits at its
       saturation edge at 1.65 V and saturates at 2.1 V (0.51 V drop).
       There the common source node follows the driver crossing, and its
       dip can carry about 3 fC (5 fF x 0.6 V) against the 2 fC limit.
     - The charge_asymmetry, pulse_check and settling rows run at vout of
       1.2 V, 1.65 V and 2.1 V at every corner.
     - Those three rows in every sign-off run, at the nine corners and
       outputs after extraction. In the run of 2026-12-21 the pulse error
       rose with the output at every corner, to 0.668 % (tt), 0.732 % (ss)
       and 0.441 % (ff) at 2.1 V, and settling took 3.554 ns at worst (ss,
       2.1 V).
   * - R5
     - The numpy check tolerance was half the row limit
     - medium
     - With a tolerance of 0.5 % of Q (1 fC), a ``.measure`` bug that
       doubles a true 0.4 % to 0.8 %, or turns 0.2 % into -0.2 %, still
       passes the check.
     - Both methods integrate the same samples with the trapezoid rule, and
       the pulse_check row bounds their difference at 0.01 % of the unit
       charge.
     - The pulse_check row, whose post script
       ``onetile/checks/pulse_charge.py`` read 2.4e-5 % at worst in the run
       of 2026-12-21, and the unit test in ``tests/test_pulse_charge.py``
       that doubles the measured charge of a 0.4 % waveform and must fail.
       The fix assumed that ``.measure INTEG`` is a trapezoid sum, which
       it is not in ngspice-45 (finding D5).
   * - R6
     - The MC against Pelgrom band missed its own expected ratio
     - medium
     - The gm/Id of the PDK models is 0.87 to 0.94 times 2 / (VGS - VT),
       and element 0 over the mean of 16 adds a factor of
       sqrt(15/16) = 0.968. A correct design then reads about 0.84 of the
       formula at ss and fails the old lower bound of 0.7 in about one seed
       set in 13. A tool that takes the pair constant (11.6 mV um) reads
       0.69 or 1.37 and still lands inside the old band of 0.7 to 1.4 in
       40 % to 60 % of seed sets. The sizing margin of 1.23 was labelled
       95 % but is nearer 97.5 %.
     - The prediction uses the simulated gm/Id and the sqrt(15/16) factor.
       The band is 0.78 to 1.22, the two-sided 95 % interval of a 40-sample
       sigma, and the sizing target is 0.5 % / 1.18 = 0.42 %.
     - ``onetile/checks/pelgrom.py``, run by ``make pelgrom-check`` in CI
       on the element_sigma samples of each sign-off run, and its unit
       tests in ``tests/test_pelgrom.py``: just inside and just outside
       each bound in both directions, and the pair constant, which must
       fail. The sizing target of 0.42 % is set in ``design/sizing.toml``
       and the worst predicted sigma of the pick (0.418 % at ff) is in
       ``design/sizes.json``.
   * - R7
     - RC extraction on cells without MOS devices
     - medium
     - Magic's resistance extraction can fail on diodes and on cells with no
       MOS device. The ring test instance has no MOS device and every pad
       channel has diodes. A pex step that cannot run fails the whole
       sign-off run.
     - Extraction is "rc" for the DAC and its sub-cells and "c" for the ring
       test instance and the clamp cells, with the reason written beside
       each in the configuration.
     - On the DAC side the unit element ``dac16_unit`` is extracted with
       "rc" in every dac16 sign-off run. The two ring test cells
       (``prim_ring``, ``prim_ring_dnw``) now each hold one nfet whose
       body is the ring, as a ring is used in a block, so every cell of
       the prims configuration is extracted with "rc". pex passed on all
       seven in the prims sign-off run of 2026-12-21. The clamp cells come
       with the pad channel (``unbuilt:ainpad:pad_channel``).
   * - R8
     - CI time had no budget and signed off twice
     - medium
     - About 190 ngspice runs at about 8 s of model loading each cost
       28 CPU-minutes a pass. With both ``make`` and ``.ci/run`` signing
       off, that doubles and comes near the 60-minute limit on two cores
       before DRC, LVS and the faults.
     - ``make`` builds only, ``make signoff`` runs each configuration once,
       and ``.ci/run`` calls each of them once. The README records the
       measured time of each CI step.
     - The README's table of measured CI step times, measured again on
       every change that adds runs, and the split of ``make`` (build only)
       and ``make signoff`` (one run a configuration).
   * - R9
     - No designed path for a positive pad-to-VSS zap
     - medium
     - Nothing in the block clamps VDD to VSS, so the VDD diode can only
       pass current into an unclamped rail, and the pw2nd diode conducts
       only near its 11.7 V breakdown. The transmission gate behind the
       resistor then sees about 11 V across its 5 V gate oxide.
     - A secondary diode pair is placed after the series resistor, and the
       datasheet names the rail clamp as part of the pad ring.
     - A current-pulse run on the extracted pad channel outside CI that
       records the worst gate-to-drain voltage of the transmission gate
       (``unbuilt:study:pad_esd_stress``, with its pass limits under S2).
       The secondary diodes are held open by
       ``unbuilt:ainpad:pad_channel``.

Further cases
-------------

A second reading of the plan found four more cases. They were found by
reading alone, and nothing has been simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 8 14

   * - ID
     - Case
     - Affects
     - Rule adopted
     - Status
     - Pending key
   * - S1
     - Common-mode sink current. The 16 elements sink 160 uA in total at
       every code, so each output sinks 80 uA DC at mid code from a virtual
       ground of the first integrator, which its feedback capacitor cannot
       carry. Input resistors sized for a full scale of +/-80 uA (about
       20.6 kohm) supply only about 22 uA from a 1.65 V input common mode
       into a 1.2 V virtual ground. Every DAC bench holds the outputs with
       sources, so no DAC row can see this.
     - The port table of dac16 and the first integrator of the loop filter
     - The port table of dac16 states that OUTP and OUTN together sink
       16 x IREF (160 uA) at every code, 80 uA each at mid code. The loop
       filter must source that current at each virtual ground through a
       pull-up whose noise, matching, capacitance and supply current are
       budgeted in the loop filter. A study at tt (``make study-cm-sink``,
       the schematic netlist of 16 unit elements at mid code into an ideal
       integrator of 20.6 kohm and 5 pF, run on 2026-12-20) showed each
       output sinking 79.9 uA against 21.8 uA from the input resistor, and
       the integrator output slewing at 11.6 V/us, as the hand figure of
       58 uA into 5 pF gives.
     - Not built yet
     - ``unbuilt:later:loop_filter``
   * - S2
     - ESD stress level and pass limits. The ainpad rows (input capacitance,
       mux on-resistance and leakage) all improve as the clamps shrink, so
       a channel with tiny clamps passes every one of them.
     - Clamp, resistor and metal sizing of the pad channel
     - The pad channel is designed for a 2 kV human-body model zap (about
       1.33 A peak through 1.5 kohm), with a rail clamp assumed in the pad
       ring. The current-pulse run fails when the gate-to-drain voltage of
       the transmission gate exceeds the thick-oxide rating, or when the
       current per um of diode perimeter, resistor width or metal width
       exceeds the limits stated by the PDK.
     - Not built yet
     - ``unbuilt:study:pad_esd_stress``
   * - S3
     - Edge time of D. D is specified only as 0 V / VDD. With a driver
       threshold at 40 % of VDD, 1 ns edges lengthen the pulse by about
       0.2 ns, which is 1 % of the 20 ns period and the whole
       charge-asymmetry limit.
     - The charge_asymmetry and settling rows, the drivers and the
       quantizer output latches
     - The port table of dac16 gives a maximum rise and fall time of D
       (10 % to 90 %) of 0.5 ns. The pulse and step benches run at that
       edge time and at a fast edge, and the quantizer latches are held to
       it.
     - Covered. The pulse and step benches drive D with 0.625 ns ramps
       (0.5 ns from 10 % to 90 %) and with 0.125 ns ramps, and the rows
       take the worse. The slow edge gave the worse pulse error at 6 of
       the 9 corners and outputs, and the slower settling at all 9 (run of
       2026-12-21).
     - none
   * - S4
     - Ring check blind to a ring that was never drawn. The ring check takes
       the expected rings from the manifest of the generator, so a ring
       whose ``guard_ring()`` call is dropped leaves neither geometry nor a
       manifest entry, and the check has nothing to fail.
     - The ring check and its planted faults
     - Each block keeps a hand-written list of required rings, with the net
       of each and the gates it must enclose. The check fails when a
       listed ring is missing from the GDS, and a planted fault leaves out
       a whole ring.
     - Covered. The ring check ``onetile/checks/rings.py`` (``make
       ring-check``, run in CI on every cell) reads the lists kept beside
       the generators (``onetile/blocks/*.rings.toml``). The planted fault
       ring_omitted never places the bias pfet ring of dac16 and drops it
       from the manifest, and the check reports the ring as missing.
       ``tests/test_ring_faults.py`` applies it, and ring_segment_removed,
       to a copy.
     - none

Findings of the drawn DAC
-------------------------

Drawing the whole DAC and simulating its schematic at tt, ss and ff turned
up the cases below. The figures come from scratch runs on the schematic
netlist of ``xschem/dac16.sch`` on 2026-12-20, not from extraction and not
kept in the repository, unless a row names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 14

   * - ID
     - Case
     - Finding and rule adopted
     - Status
     - Pending key
   * - D1
     - Both switches off together. The plan asks for drivers with a raised
       crossing so that the two switches of an element never turn off
       together.
     - A switch conducts only while its gate is above x + VT, which lies at
       2.15 V to 3.23 V over the corners and outputs because of body
       effect. Two rail-to-rail inverters cannot hold one gate that high
       through an edge: none of 108 sizings tried kept a switch on, and
       the study printed -2.228 V at worst. The block now has a
       make-before-break driver, the rail latch: each gate rises through a
       pfet and falls only once the other gate has risen, through a tail
       that holds the fall slow, down to the rail drvlow. The switch
       overlap study of 2026-12-21 on the schematic read +0.118 V at worst
       (tt, 2.1 V, slow edge) over every corner, output, edge and
       crossing, with the off current at 1.2 V output at 1.6e-8 % or
       less. Four candidates and their figures are given below under
       "Driver candidates of D1". On the extracted block the sign-off run
       of 2026-12-21 meets every row at tt, ss, ff and sf; the crossing
       ss, 3.0 V, -40 C misses the pulse charge row (T7).
     - Fixed
     - none
   * - D2
     - Switch in saturation. The on-switch has its gate at VDD and sits in
       triode at 1.2 V and 1.65 V output.
     - Only the sources and cascodes are held to saturation at 1.2 V
       output. At ss (3.0 V, 125 C) their margins vds - vdsat are 0.095 V
       and 0.102 V, about 0.2 V in all against the 0.15 V budget of the
       stack, with VCAS at 2.016 V in a window of 1.90 V to 2.14 V.
     - Met. The fs_compliance row read 0.144 % at worst (ss) on the
       extracted block in the sign-off run of 2026-12-20.
     - none
   * - D3
     - Driver current. The estimate of the plan charges each switch gate at
       50 MHz, but a gate charges once in each 40 ns of a D toggling every
       cycle.
     - The drivers draw 12.6 uA at ff (3.6 V, -40 C) with every element
       toggling, and the VSS current reaches 186.5 uA against the 200 uA
       limit.
     - Met, with little margin. The supply_current row read 198.4 uA at
       ff on the extracted block in the sign-off run of 2026-12-20.
     - none
   * - D4
     - Latch-up spacing in the array. The array is 63 um wide, so its
       centre lay more than 15 um from the guard ring (LU.2), which only
       Magic's rules flagged.
     - The rows of the array are grouped, with a contacted p-tap strip
       between groups. ``tests/test_centroid.py`` holds every diffusion of
       prim_array within 14.5 um of a tap.
     - Fixed
     - none
   * - D5
     - The numpy check against a Simpson sum. Design review R5 has both
       methods integrate the same samples with the trapezoid rule, but
       ``.measure INTEG`` in ngspice-45 switches to Simpson's 3/8 and 1/3
       rules wherever consecutive steps are equal, which a fixed maximum
       step makes nearly everywhere.
     - On the schematic at ff and 2.1 V the two differed by 0.017 % of the
       unit charge, over the 0.01 % of the pulse_check row, with no fault
       in either. The deck now reads the charge off the running trapezoid
       integral ``integ()`` with ``.measure FIND`` at the window edges, and
       a scratch run at the same point read 5.6e-5 %. On the extracted
       block both methods agree to 2.4e-5 % at worst.
     - Fixed
     - none

Driver candidates of D1
-----------------------

Four drivers were run through the switch overlap study (``make
study-switch-overlap``) on the schematic on 2026-12-21, at every corner,
output and edge of the study and at its three crossings. The figures of
each point are given below. The pulse error is the schematic figure of the
study, which reads lower than the extracted block. The two candidates that
were not drawn are kept under ``benches/studies/drivers/``. The one that
keeps the slice's old ports runs against the schematic of the two
inverters, which is kept as ``tests/cases/switch_overlap_dac16.spice``.

The two inverters (``make study-switch-overlap
NETLIST=tests/cases/switch_overlap_dac16.spice``) are the driver that the
block had before. Both switches are off at every rising edge of D.

.. csv-table:: Two inverters
   :header: "Corner", "Output (V)", "Edge", "switch_overlap_v (V)", "x_dip_v (V)", "off_current_pct", "Pulse error (%)"
   :widths: 8 8 7 14 10 12 12

   "tt", "1.20", "slow", "-1.246", "0.290", "5.6e-15", "-0.125"
   "tt", "1.20", "fast", "-1.328", "0.282", "5.6e-15", "-0.154"
   "tt", "1.65", "slow", "-1.762", "0.610", "5.6e-15", "+0.112"
   "tt", "1.65", "fast", "-1.801", "0.558", "5.6e-15", "+0.009"
   "tt", "2.10", "slow", "-2.054", "0.846", "7.8e-17", "+0.374"
   "tt", "2.10", "fast", "-2.079", "0.679", "7.8e-17", "+0.137"
   "ss", "1.20", "slow", "-1.258", "0.334", "2.8e-13", "-0.036"
   "ss", "1.20", "fast", "-1.250", "0.327", "2.8e-13", "-0.025"
   "ss", "1.65", "slow", "-1.641", "0.625", "7.7e-15", "+0.245"
   "ss", "1.65", "fast", "-1.680", "0.590", "7.7e-15", "+0.167"
   "ss", "2.10", "slow", "-1.798", "0.724", "6.2e-15", "+0.385"
   "ss", "2.10", "fast", "-1.792", "0.644", "6.2e-15", "+0.199"
   "ff", "1.20", "slow", "-1.145", "0.248", "4.4e-15", "-0.280"
   "ff", "1.20", "fast", "-1.283", "0.253", "4.4e-15", "-0.353"
   "ff", "1.65", "slow", "-1.613", "0.553", "5.1e-15", "-0.055"
   "ff", "1.65", "fast", "-1.743", "0.516", "5.1e-15", "-0.177"
   "ff", "2.10", "slow", "-2.155", "0.863", "1.3e-18", "+0.208"
   "ff", "2.10", "fast", "-2.228", "0.697", "1.3e-18", "-0.016"
   "ffhot", "2.10", "slow", "-1.832", "0.899", "6.1e-16", "-0.076"
   "ffhot", "2.10", "fast", "-1.860", "0.780", "6.1e-16", "-0.052"
   "sscold", "2.10", "slow", "-2.032", "0.565", "1.6e-15", "+0.621"
   "sscold", "2.10", "fast", "-2.079", "0.448", "1.6e-15", "+0.213"
   "sf", "2.10", "slow", "-2.078", "0.972", "1.5e-16", "+0.501"
   "sf", "2.10", "fast", "-2.188", "0.807", "1.5e-16", "+0.158"

Driver share of the supply current, every element toggling (uA): tt 10.11, ss 8.76, ff 12.38, ffhot 13.34, sscold 7.99, sf 10.19.

The starved latch (``SLICE=benches/studies/drivers/starved_latch.spice``)
raises each gate through a pfet and lowers it through an nfet whose current
is starved by a copy of the bias branch's lower diode. A pfet on the OUTN
gate, driven by the OUTP gate, holds OUTN high until OUTP has passed VDD -
abs(VTp). The slow fall keeps the falling gate above x + VT until the
rising gate has passed it, but the driver draws as much as the two
inverters, adds about 1 ns from D to the current, and its pulse error rises
to 0.9 % at ss and -40 C, because the starved edge turns every small
difference between the two paths into time.

.. csv-table:: Starved latch
   :header: "Corner", "Output (V)", "Edge", "switch_overlap_v (V)", "x_dip_v (V)", "off_current_pct", "Pulse error (%)"
   :widths: 8 8 7 14 10 12 12

   "tt", "1.20", "slow", "+1.056", "0.001", "5.6e-15", "+0.020"
   "tt", "1.20", "fast", "+1.031", "0.004", "5.6e-15", "+0.021"
   "tt", "1.65", "slow", "+0.571", "0.002", "5.6e-15", "-0.039"
   "tt", "1.65", "fast", "+0.545", "0.007", "5.6e-15", "-0.062"
   "tt", "2.10", "slow", "+0.247", "0.005", "7.8e-17", "+0.194"
   "tt", "2.10", "fast", "+0.220", "0.020", "7.8e-17", "+0.142"
   "ss", "1.20", "slow", "+0.829", "0.002", "2.8e-13", "-0.203"
   "ss", "1.20", "fast", "+0.812", "0.006", "2.8e-13", "-0.260"
   "ss", "1.65", "slow", "+0.417", "0.004", "7.7e-15", "-0.190"
   "ss", "1.65", "fast", "+0.395", "0.015", "7.7e-15", "-0.245"
   "ss", "2.10", "slow", "+0.282", "0.008", "6.2e-15", "+0.053"
   "ss", "2.10", "fast", "+0.258", "0.025", "6.2e-15", "-0.050"
   "ff", "1.20", "slow", "+1.338", "0.001", "4.4e-15", "+0.099"
   "ff", "1.20", "fast", "+1.318", "0.004", "4.4e-15", "+0.222"
   "ff", "1.65", "slow", "+0.834", "0.001", "5.1e-15", "-0.046"
   "ff", "1.65", "fast", "+0.814", "0.005", "5.1e-15", "+0.069"
   "ff", "2.10", "slow", "+0.367", "0.003", "1.3e-18", "-0.028"
   "ff", "2.10", "fast", "+0.347", "0.007", "1.3e-18", "+0.069"
   "ffhot", "2.10", "slow", "+0.562", "0.004", "6.1e-16", "-0.330"
   "ffhot", "2.10", "fast", "+0.539", "0.010", "6.1e-16", "-0.330"
   "sscold", "2.10", "slow", "+0.173", "0.004", "1.6e-15", "+0.897"
   "sscold", "2.10", "fast", "+0.147", "0.024", "1.6e-15", "+0.884"
   "sf", "2.10", "slow", "+0.284", "0.006", "1.5e-16", "+0.231"
   "sf", "2.10", "fast", "+0.264", "0.017", "1.5e-16", "+0.106"

Driver share of the supply current, every element toggling (uA): tt 11.24, ss 10.57, ff 12.18, ffhot 12.87, sscold 9.85, sf 11.23.

The tracking low level (``NETLIST=tests/cases/switch_overlap_dac16.spice
SLICE=benches/studies/drivers/tracking_low.spice``) pulls each gate down
through a pfet follower whose gate is x, so that the off gate stops about
one pfet threshold above x. It draws the least of the four at tt, but the
follower tracks the pfet threshold rather than the switch's. The off
current at 1.2 V output reads up to 0.008 % at the end of a state, against
1e-6 % at the operating point, because the unbiased follower still creeps
tens of ns after the edge, and a scratch run outside the study, at sf and
1.2 V, read 0.53 %. Its slow fall turns into a pulse error of -3.35 % at ss
and -40 C.

.. csv-table:: Tracking low level
   :header: "Corner", "Output (V)", "Edge", "switch_overlap_v (V)", "x_dip_v (V)", "off_current_pct", "Pulse error (%)"
   :widths: 8 8 7 14 10 12 12

   "tt", "1.20", "slow", "+0.984", "0.005", "4.0e-03", "-0.463"
   "tt", "1.20", "fast", "+0.994", "0.015", "3.9e-03", "-0.443"
   "tt", "1.65", "slow", "+0.494", "0.006", "8.0e-04", "-0.470"
   "tt", "1.65", "fast", "+0.501", "0.024", "7.8e-04", "-0.472"
   "tt", "2.10", "slow", "+0.158", "0.016", "3.8e-04", "-0.429"
   "tt", "2.10", "fast", "+0.168", "0.040", "3.7e-04", "-0.431"
   "ss", "1.20", "slow", "+0.727", "0.005", "8.2e-03", "+0.299"
   "ss", "1.20", "fast", "+0.758", "0.027", "8.0e-03", "+0.233"
   "ss", "1.65", "slow", "+0.322", "0.009", "2.5e-03", "+0.248"
   "ss", "1.65", "fast", "+0.340", "0.037", "2.5e-03", "+0.199"
   "ss", "2.10", "slow", "+0.186", "0.022", "2.4e-03", "+0.301"
   "ss", "2.10", "fast", "+0.203", "0.046", "2.4e-03", "+0.270"
   "ff", "1.20", "slow", "+1.234", "0.005", "2.3e-03", "-0.397"
   "ff", "1.20", "fast", "+1.238", "0.011", "2.2e-03", "-0.240"
   "ff", "1.65", "slow", "+0.740", "0.006", "3.2e-04", "-0.388"
   "ff", "1.65", "fast", "+0.729", "0.015", "3.1e-04", "-0.255"
   "ff", "2.10", "slow", "+0.255", "0.012", "6.8e-05", "-0.333"
   "ff", "2.10", "fast", "+0.270", "0.025", "6.6e-05", "-0.240"
   "ffhot", "2.10", "slow", "+0.415", "0.015", "4.4e-04", "-0.233"
   "ffhot", "2.10", "fast", "+0.371", "0.039", "4.3e-04", "-0.163"
   "sscold", "2.10", "slow", "+0.162", "0.007", "7.7e-04", "-2.634"
   "sscold", "2.10", "fast", "+0.161", "0.036", "7.8e-04", "-3.355"
   "sf", "2.10", "slow", "+0.248", "0.010", "5.3e-02", "+0.200"
   "sf", "2.10", "fast", "+0.255", "0.042", "5.1e-02", "-0.214"

Driver share of the supply current, every element toggling (uA): tt 7.76, ss 6.61, ff 9.97, ffhot 11.45, sscold 5.27, sf 7.45.

The rail latch is the driver now in the block (``make
study-switch-overlap`` on the schematic). Each gate rises through its pfet and falls to a
shared rail, drvlow, through a stack of three nfets: an enable nfet driven
from D, a cross nfet driven by the other gate, and a tail biased from the
pbias mirror that limits the current. The falling gate starts only once the
other gate has risen a threshold above the rail, and then falls slowly
enough that the rising gate passes the settled x + VT first. drvlow is held
near one pfet threshold above VSS by a pfet clamp in an n-well of its own,
and a 200 um2 nfet capacitor holds it when all 16 gates fall together. The
gates swing from VDD to drvlow, so the charge of the p and n lines is drawn
over VDD - drvlow rather than VDD. It meets both aims at every point, and
its driver share is 21 % under that of the two inverters at ff.

.. csv-table:: Rail latch
   :header: "Corner", "Output (V)", "Edge", "switch_overlap_v (V)", "x_dip_v (V)", "off_current_pct", "Pulse error (%)"
   :widths: 8 8 7 14 10 12 12

   "tt", "1.20", "slow", "+0.935", "0.012", "4.5e-11", "+0.105"
   "tt", "1.20", "fast", "+0.943", "0.011", "4.6e-11", "-0.122"
   "tt", "1.65", "slow", "+0.455", "0.025", "7.1e-15", "+0.170"
   "tt", "1.65", "fast", "+0.464", "0.024", "7.1e-15", "-0.058"
   "tt", "2.10", "slow", "+0.118", "0.073", "1.1e-14", "+0.200"
   "tt", "2.10", "fast", "+0.149", "0.070", "1.1e-14", "-0.056"
   "ss", "1.20", "slow", "+0.726", "0.014", "1.6e-08", "-0.151"
   "ss", "1.20", "fast", "+0.723", "0.019", "1.6e-08", "-0.299"
   "ss", "1.65", "slow", "+0.322", "0.038", "3.1e-11", "-0.068"
   "ss", "1.65", "fast", "+0.318", "0.045", "3.1e-11", "-0.247"
   "ss", "2.10", "slow", "+0.179", "0.071", "5.6e-12", "-0.091"
   "ss", "2.10", "fast", "+0.173", "0.074", "5.6e-12", "-0.375"
   "ff", "1.20", "slow", "+1.180", "0.009", "8.1e-14", "+0.165"
   "ff", "1.20", "fast", "+1.207", "0.012", "8.2e-14", "-0.092"
   "ff", "1.65", "slow", "+0.692", "0.018", "5.3e-15", "+0.230"
   "ff", "1.65", "fast", "+0.709", "0.017", "5.3e-15", "-0.051"
   "ff", "2.10", "slow", "+0.223", "0.044", "7.6e-15", "+0.282"
   "ff", "2.10", "fast", "+0.263", "0.040", "7.6e-15", "+0.055"
   "ffhot", "2.10", "slow", "+0.329", "0.049", "9.2e-15", "+0.086"
   "ffhot", "2.10", "fast", "+0.365", "0.047", "9.2e-15", "-0.136"
   "sscold", "2.10", "slow", "+0.122", "0.043", "1.6e-14", "+0.351"
   "sscold", "2.10", "fast", "+0.124", "0.051", "1.6e-14", "+0.034"
   "sf", "2.10", "slow", "+0.160", "0.071", "9.6e-15", "+0.336"
   "sf", "2.10", "fast", "+0.175", "0.070", "9.6e-15", "+0.071"

Driver share of the supply current, every element toggling (uA): tt 8.56, ss 7.81, ff 9.73, ffhot 10.89, sscold 6.83, sf 8.43.

Third reading
-------------

The make-before-break driver and the study were read once more, for
behaviour at limits and mode changes. T1 to T3 were read before the driver
was drawn, and each changed the plan and the study. T4 was read before
the pad benches were written, T5 comes from the ESD study of the drawn pad
channel, and T7 from the sign-off run of the drawn driver.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 12 14

   * - ID
     - Case
     - Finding and rule adopted
     - Status
     - Pending key
   * - T1
     - A fixed raised low level. For 2.1 V output the switch gates must
       cross above the settled x + VT (3.05 V at tt, 2.70 V at ss, 3.23 V
       at ff), which a raised low level can reach only at 2.4 V to 2.9 V,
       and at 1.2 V output such a level turns the off switch on with 22 %
       to 37 % of the unit current.
     - The crossing is not raised by the low level. The driver is
       make-before-break, and its low level, the rail drvlow, lies far
       under the off switch's threshold at every output. The study reads
       the off current at the operating points and at the end of each
       state of the transient, because a low level that creeps after an
       edge leaks more than the operating point shows. The rail latch
       reads 1.6e-8 % at worst at 1.2 V output (ss), in the study run of
       2026-12-21, where the tracking low level reads 0.008 %.
     - Covered by the study
     - none
   * - T2
     - The overlap read at one instant, and the NAND threshold. With x and
       VT read at the same instant, a switch that still conducts reads
       near zero while x falls. Cross-coupled NAND gates decide below VDD
       - abs(VTp), under the level needed.
     - The study takes the settled x + VT of the switch that was on before
       each edge from an operating point and prints the dip of x, and
       ``tests/test_switch_overlap.py`` holds it to a synthetic edge whose
       instant reading is 0 V and settled reading -0.7 V. In the rail
       latch the cross nfet only lets the falling gate start, and its tail
       holds the fall slow enough that the rising gate passes the level
       first. The study run of 2026-12-21 read +0.118 V of overlap at
       worst (tt, 2.1 V, slow edge) and a dip of x of 0.074 V at most.
     - Covered by the study
     - none
   * - T3
     - Driver current against the supply row. A NAND-pair driver draws
       twice the current of the two inverters at ff, which would put the
       block near 211 uA against 200 uA.
     - The drivers and their wiring get 25 uA at ff after extraction, a
       candidate is drawn only if its schematic driver share times the
       measured ratio of extracted to schematic driver current keeps the
       supply row at ff, and it stays only if the extracted run meets the
       row. The ratio was 1.98 for the two inverters (24.6 uA extracted
       against 12.4 uA on the schematic at ff). The rail latch's 9.73 uA
       at ff (study run of 2026-12-21) gives an estimate of 193.6 uA.
       The sign-off run of 2026-12-21 on the extracted block with the
       rail latch read 194.26 uA at ff, 190.68 uA to 194.26 uA over tt,
       ss, ff and sf, and 196.21 uA at the crossing ff, 3.6 V and 125 C
       (row supply_current_hot), against 198.4 uA at ff and 200.02 uA at
       that crossing with the two inverters.
     - Covered by the supply rows
     - none
   * - T4
     - Pad benches that hold OUT. The DAC benches hold their outputs with
       sources at 1.65 V. Held the same way, OUT would make the selected
       channel carry 1.65 V / (Rs + Ron), over a milliampere, against the
       20 nA leakage row, and would hide the capacitance of the mux and of
       OUT behind the series resistor.
     - No source holds OUT in the ainpad benches. ``cin`` loads OUT with
       20.6 kohm to 1.65 V (the integrator's input resistor), ``ron``
       forces 10 uA into OUT, and ``leak`` leaves OUT open with the other
       three pads at the opposite rail. The kit's combined diode cards
       carry series resistances of picoohms, and their round-off puts
       about 0.1 mA of error into the branch current of a source on a pad
       and 260 nA into a sense resistor fed from a source referred to VSS.
       So cin reads Im(Y) across a sense resistor (which the AC figure
       does not feel), and leak makes the pad side of its 100 ohm sense
       resistor node 0 and sweeps every other source below it, where the
       error carries no current. In the sign-off run of 2026-12-21 at
       fee676d the leakage row read 15.49 nA at ss, the largest of its three
       corners.
     - Covered by the cin, ron and leak benches
     - none
   * - T5
     - The ESD study on a netlist without resistance. The channel is
       extracted with capacitance only, because Magic's resistance
       extraction can fail on diodes, and such a netlist holds no contact,
       via or strap resistance. At 1.33 A each 0.1 ohm left out hides
       0.13 V, and a clamp's p+ contacts alone hold 585 ohm a cut in the
       kit's Magic values. The kit's combined library also gives the diode
       cards no series resistance.
     - The study splices lumped resistors into the extracted netlist from
       the cut counts and strap sizes in the channel's manifest and the
       values of the kit's Magic tech file, and loads the kit's ngspice
       library, whose diode cards carry rs / area. In the run of
       2026-12-21 at fee676d (``make study-esd``, ``doc/ainpad_esd.md``)
       the splice added 0.22 ohm to 0.84 ohm to each side of a primary
       clamp and 2.2 ohm to 12.8 ohm to each side of a secondary, and the
       worst gate voltage was 4.23 V against 5.5 V. The series resistor
       carries 5.74 mA/um against the 0.5 mA/um range of its models.
     - Covered by the study; the resistor item is open
     - ``unbuilt:study:pad_esd_stress``
   * - T6
     - A relative bound on an off output. The check of the Verilog-A model
       compares the OUTP and OUTN currents of the model and the extracted
       block at codes 0 and 16, where one output is off. The block's off
       output carries tens of pA (19 pA to 34 pA at tt) and the model's
       none, so a bound relative to the block reads the difference as
       100 %, and one relative to the model divides by zero.
     - Every DC current is held to 1 % of the larger of the block's
       current and the unit current (10 uA), so an off output may differ
       by 100 nA. ``test_off_output_against_zero`` in
       ``tests/test_veriloga.py`` passes 35 pA against zero and fails
       101 nA of difference. In the check of 2026-12-21 (``make
       veriloga-check``) the largest off-output difference was 34 pA.
     - Covered by the check
     - none
   * - T7
     - A handover that waits on a floating gate. At the falling edge of D
       the OUTP gate loses its pull-up as soon as db rises, while its
       pull-down waits for both db and the OUTN gate. For that time the
       gate floats over a conducting switch and follows the common source
       node up, so it must first fall from above VDD before the current
       moves to OUTN. At the rising edge of D the OUTN gate is held
       until D is high and is not lifted as far.
     - The sign-off run of 2026-12-21 put the pulse charge error at ss,
       3.0 V, -40 C and 2.1 V output at 1.108 % (OUTN, 0.5 ns edge),
       over the 1 % limit, where the two inverters read 0.936 %. A
       scratch run on the extracted netlist of that point, with the gate
       nodes of element 0 saved, read the OUTP gate at 3.26 V and the
       handover (OUTP current half way) 1.30 ns after the falling edge
       starts, against 1.15 ns after the rising edge. Six changes were
       run on copies of the extracted netlist of that run, with the slow
       edge and, for the pull-up sizes, the fast edge, at this crossing,
       at tt and 2.1 V, and at ss and 1.2 V. The OUTN pull-up (now 0.42
       um by 0.85 um) at 0.5 by 0.5, 0.42 by 0.65, 0.42 by 0.5 and 0.7
       by 0.5 read 0.82 %, 1.03 %, 0.93 % and 0.62 % at the crossing,
       and -1.13 %, -0.73 %, -0.97 % and -1.41 % at ss and 1.2 V: a
       stronger pull-up ends every pulse earlier, most at low output.
       Swapping the enable and cross nfets of the OUTP stack read 1.13 %
       at the crossing, and of both stacks 1.85 %. Only the 0.42 by 0.5
       pull-up meets 1 % at the three points, by 0.07 % and 0.03 %,
       which leaves nothing for the points not run or for mismatch, so
       the sizes stay. The fix is in the topology: the falling gate's
       pull-up must hold it until its pull-down starts. These runs are
       scratch runs and are not kept in the repository.
     - Still open, listed; the row runs as a stretch row
     - ``miss:dac16:charge_asymmetry_cold``
   * - T8
     - Pad rows at crossings of the supply and temperature ranges that
       the three corners skip.
     - The extracted ainpad fails mux_ron (stretch) at ss, 3.0 V, -40 C
       and input_leakage at ff, 3.6 V, 125 C.
     - Still open, listed
     - ``unbuilt:study:corner_crossings``
