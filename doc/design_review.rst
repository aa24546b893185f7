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
       through an edge: none of 108 driver sizings tried kept a switch on,
       and the most skewed one drew 45 uA and spoilt the pulse charge by
       9 % to 17 %. The drivers are kept small and balanced.
       ``make study-switch-overlap`` prints -1.76 V at tt and 1.65 V. The
       charge of the gap goes to the switch that turns on, so on the
       extracted block the pulse charge error stays between -0.22 % and
       +0.73 % at every corner, output and edge (sign-off run of
       2026-12-21). A reduced-swing or latching driver would meet the
       rule.
     - Still open, listed
     - ``miss:dac16:switch_overlap``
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
