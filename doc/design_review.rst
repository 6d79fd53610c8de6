Design review
=============

This is our own table of the faults found in the plan and in its changes, with the fix for each and the test or run that covers it. The first ten rows are the findings of the review of the architecture. The rows headed S are the cases of the second review of the plan, which was made by reading the plan and the specification. The rows headed B were found while the primitives were built. The rows headed C and D are the findings of the two reviews of our changes to the plan (plan_changes.md). The rows headed E are the findings of the review of the sizing and the primitives as built. The rows headed G and H come from the reviews of the amplifier as drawn and of plan change D9, the rows headed J from the review of the schematic and its benches, the rows headed K from the review of plan change D10 (the folding-node clamps), and the rows headed M from the review of plan change D11 (the helper capacitor).

A part that is not built yet is named in the last column, and its test has not run yet. Those items stay on ``signoff/pending`` until the part lands.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - gm1 was overstated
     - sg13_hv_pmos tops out near 24 /V of gm/ID at 27 C and 17 /V at 125 C. At ss, wcs, 125 C the pair gives 0.12 to 0.13 mS, so with Cc of 10 pF the crossing is 1.7 to 1.9 MHz against the 2 MHz row.
     - high
     - Tail and Cc sized from the gm/ID tables at ss, wcs, 125 C with MIM at wcs, for a 2.3 MHz crossing. Phase margin checked at ff, bcs, -40 C.
     - ``sizing/opamp.tcl`` sizes Cc from gm1 at ss, wcs, 125 C and stops under a 2.3 MHz crossing there (``tests/sizing.test``: check-crossing-under, check-crossing-over). gm1 of the sized pair from the table against an AC run of the pair (pair-gm1-ac) and the sized device at its current against ngspice (sized-device-op). The loop bench (benches/loop.sch, ``spec:ugf`` on the schematic in ``signoff run signoff/opamp.toml`` at 455c8b4) crosses 2.20 MHz or more (ss, 125 C, 1.65 V) at 0.2, 0.3, 1.65, 2.1, 3.0 and 3.1 V of common mode at all nine conditions.
   * - 2
     - Top sources smaller than the tail let an npn13G2 pass 1.5 V
     - With 8 uA top sources and a 12 uA tail, a 1 V follower step cuts off one summing branch and its folding node climbs to 2.2 to 2.7 V.
     - high
     - Each top source carries the whole tail plus the class-AB bias (2 x 17 uA against 14 uA). The output quiescent current is flat.
     - ``sizing/opamp.tcl`` stops when a top source is below the tail plus the class-AB bias at any condition (``tests/sizing.test``: check-top-source) and predicts the folding-node Vce while slewing (``doc/sizing.md``). The step bench (benches/step.sch, ``spec:vce_steps`` on the schematic in ``signoff run signoff/opamp.toml`` at 533922f) steps the follower by 1 V each way around 1.65 V and from 0.3 V to 3.0 V and back, and gives 1.16 V at worst over its transients at all nine conditions. The swing bench (``spec:vce_rails``) gives 0.770 V with the output at either rail. ``check/vce.tcl`` reads the Vce of every npn13G2 from the runs (``tests/vce.test``).
   * - 3
     - The supply bench counted load current
     - A follower at 3.0 V sources 67.5 uA into the load, so I(VDD) read 155 uA at tt although the amplifier's own current meets 150 uA.
     - high
     - ``supply.idd_ua`` is the current into VDD less the current OUT sources into the load.
     - Supply bench (benches/supply.sch, ``spec:idd`` on the schematic), which subtracts the current that OUT sources into the load at every common-mode point and prints each term. The hand check at 3.0 V is in opamp.md: the bench subtracts 67.50 uA, which is (3.0 - 1.65) V over 20 kOhm. The two readings do not agree within the tracker's change, because the NMOS output device's current falls at 3.0 V (opamp.md).
   * - 4
     - The trim search could not tell the DAC's polarity
     - A search that keeps a bit whenever the offset has not changed sign found code 37 and +30 uV with the steering swapped.
     - high
     - The search keeps a bit only while the offset has the sign the bit is meant to cancel, as an on-chip comparator would.
     - Search tests on rising and falling offset tables, fault ``trim_polarity_inverted``. Not built yet (trim DAC, calibration bench).
   * - 5
     - The model's trimmed offset flipped on code boundaries
     - With its own search, a 2 % LSB error moved the model one code from the amplifier's choice, about 94 uV apart against the 50 uV row.
     - high
     - The model is given the sample's raw offset and the amplifier's code, and the offsets are compared at that code.
     - Model rows at tt with 40 samples, a case 0.05 LSB from a boundary. Not built yet (Verilog-A model).
   * - 6
     - The residual after the search could exceed 250 uV
     - A PTAT DAC current grows the step to 138 uV at ss, wcs, 125 C. With 0.9 LSB of non-linearity a sample at -255 uV on code 31 and +7 uV on code 32 kept code 31.
     - medium
     - Flat DAC current (step near 100 uV, under 120 uV), DNL under 0.5 LSB, codes c and c+1 compared after the search.
     - ``sizing/opamp.tcl`` makes the DAC current flat and stops on a step over 120 uV or a range under 3 mV anywhere (``tests/sizing.test``: check-trim-step, check-trim-range). Its predicted step is 105 to 107 uV over the nine conditions (``doc/sizing.md``). The search test and the trim row are not built yet (trim DAC, calibration bench).
   * - 7
     - Odd finger counts cannot be centred in two rows
     - With k odd, no grid of whole fingers is point-symmetric. Three fingers a side in two rows leave a y error near 1.3 um.
     - medium
     - Every odd count is split into two halves of equal width in one ABBA row. See also B1 for the rounding.
     - ``tests/generators.test`` draws 1, 3 and 5 fingers a side of both types and w 2.345 um and checks zero centroid error. ``signoff/primitives.toml`` signs off pair_p_1, pair_p_3, pair_n_5 and pair_p_w2345 in DRC and LVS.
   * - 8
     - The ring flood fill could not run in tclsh
     - A 5 nm raster of a 60 um box is 1.4e8 cells, about 7 minutes and 10 GB in tclsh.
     - medium
     - The fill runs on a compressed grid, one cell per interval between distinct shape edges.
     - ``tests/geometry.test`` fills a 100 um ring, closed and with a 0.3 um gap, and asserts the grid's cell count. Faults ``pair_ring_gap`` (primitives, run by ``signoff``) and ``guard_ring_gap`` (amplifier, not built yet).
   * - 9
     - The PMOS pair left saturation near VSS when hot
     - With the well on the sources, Vsg at 125 C is 0.36 to 0.41 V, so with drains at 0.5 V the pair leaves saturation below 0.23 to 0.28 V of common mode.
     - low
     - The pair's n-well is tied to VDD. The pair generator brings the well out as its own port B for this.
     - ``doc/sizing.md`` predicts the pair's Vsd margin at 0.1 V of common mode with the well on VDD at every condition, smallest at ff, 125 C (0.69 V). The cmrange bench (benches/cmrange.sch) sweeps the follower from 0.3 V down to 0.1 V and up to 3.2 V with nominal devices, and its offset steps give 90.3 dB or more of rejection at the seven conditions where every point converges in the runs at e4ef617 and 455c8b4 (tt at -40 C and 125 C give no figure, review J1). The swing bench holds the output at 11.6 mV or less above VSS with the input overdriven at all nine conditions.
   * - 10
     - The 2 uVpp low-frequency stretch bound did not fit the area row
     - 2 uVpp needs about 48,000 um2 of gate per device, more than the 0.08 mm2 area row.
     - low
     - The stretch bound is 5 uVpp, about 8,000 um2 a device. Both stay stretch rows.
     - Noise and area figures from ``signoff`` against the hand estimate. Not built yet (amplifier).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - case
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - No bench powers the amplifier up
     - The PTAT core has a stable zero-current state. An operating point can land on the live solution with a start-up branch too weak at ss, -40 C, and power-up can charge the folding nodes towards 2 V before the npn13G2 mirror has base drive.
     - high
     - Change A1: fast and slow VDD ramps from 0 V in the step bench, counted in ``step.vce_max_v``, and a bench failure when the follower has not settled. The fast ramp showed the second part of the case: the tail comes up before the top sources, and without clamps an npn13G2 reached 2.2 to 2.8 V, so the folding nodes got clamps (plan change D10).
     - The step bench (benches/step.sch) ramps VDD over 10 us and 10 ms with a 10 nA sink on the PTAT core's NG node. In ``signoff run signoff/opamp.toml`` at 533922f the start-up row (``step.startup_err_mv``, our own) gives 9 uV or less at all nine conditions, a run whose follower settles on a core more than 2 % off the fast run's current is voided, and ``step.vce_max_v`` gives 1.16 V at worst. Fault ``ptat_startup_removed`` fails ``spec:startup/schematic``.
   * - S2
     - A full-range falling step can overstress a folding-node npn13G2
     - At 3.0 V the PMOS pair is off with its common source near 3 V. A step to 0.3 V discharges about 5 pC through one folding node, which the 10 uA npn13G2 needs 0.5 us to remove.
     - high
     - Change A2: 0.3 V to 3.0 V steps in both directions in the step bench, worst Vce reported, a clamp if needed. The falling step reached 1.35 to 1.36 V on hand decks of the step bench at tt, 27 C and ff, 125 C before the clamps of plan change D10, and 0.91 to 0.96 V with them.
     - Step bench (``spec:vce_steps`` on the schematic in ``signoff run signoff/opamp.toml`` at 533922f): 1.16 V at worst over all its transients at all nine conditions, the worst on the fast ramp.
   * - S3
     - No bench fixes the TRIM high level
     - A DAC with plain 3.3 V inputs passes every row when the bench drives TRIM to VDD, but reads every 1.2 V high as low. Inputs skewed to read 1.2 V draw static current, 158 uA at code 63.
     - high
     - Change A3: TRIM highs at 1.08 V in every bench, supply current worst over codes 0, 32 and 63, a level-sensing input stage in the block table and budget.
     - Supply and trim benches. Not built yet (trim DAC), rule kept in the reasons of ``opamp:spec:idd`` and ``opamp:spec:vos_trimmed``.
   * - S4
     - CMRR is simulated without mismatch
     - The single trim nulls the PMOS pair. An NMOS pair left at 0.5 mV over a 0.3 V handover gives 1.7 mV/V, 55 dB against 75 dB, while the nominal bench reports well above 75 dB.
     - medium
     - Change A4: trimmed fixed-seed mismatch samples in the CMRR bench, worst over the sweep.
     - CMRR bench. Not built yet (amplifier), rule kept in the reason of ``opamp:spec:cmrr``.
   * - S5
     - The centroid by gate area lets resistor, capacitor and npn13G2 groups escape
     - Two resistors of three segments each, ABABAB, have centroids half a pitch either side of the centre, and a gate-area checker skips them and reports 0.
     - medium
     - Change P2: centroid over each kind's active area, a group with no area fails, an even segment count per resistor in a point-symmetric order.
     - ``tests/geometry.test``: a group with no devices fails, and real rppd, cap_cmim and npn13G2 sample arrays report their body, plate and emitter centroids (geometry-rppd-sample, geometry-cmim-sample, geometry-npn-sample). A cap unit moved to the other capacitor and an npn13G2 Q1 moved to a corner fail (geometry-cmim-top-moved, geometry-npn-corner). Every array sample cell is measured by the geometry bench under ``signoff``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - Halves on the 5 nm grid are drawn 5 nm wide on each side
     - pair_p_w2345 asked for halves of 1.175 um (2.345 um rounded to 10 nm). The kit's generator centres each gate and drew 1.18 um. LVS passed, because 0.4 % is inside its tolerance.
     - medium
     - Change P1: w rounded to 20 nm for an odd count and to 10 nm otherwise, and the generator reads back the drawn gate and stops on any difference.
     - ``tests/layout.test`` (odd-width-rounding), the read-back in ``ondril::unit_device`` on every build.
   * - B2
     - A 0.3 um high-voltage ring breaks TGO.f
     - Every ring of 0.3 um gave 0.84 um of ThickGateOx in the kit's DRC deck under ``signoff``, against 0.86 um.
     - medium
     - Change P3: rings are at least 0.32 um wide, 0.34 um by default.
     - ``tests/layout.test`` (ring-width-just-under, ring-width-at-limit), DRC of every sample cell under ``signoff``.
   * - B3
     - A ring with no device cannot be compared by LVS
     - ``signoff`` refused ring_psub and ring_nwell with "the schematic holds no device".
     - low
     - Change P4: each ring sample cell encloses one unit device.
     - LVS of ring_psub and ring_nwell under ``signoff``.

Review of the changes
---------------------

The changes P1 to P5 and A1 to A4 were given to a reviewer who had no part in them, with the specification, the plan and the generators as drawn. It ran single-block ngspice decks, Magic and netgen in a folder of its own. It found no fault in P2 as a definition, nor in P3, P4, A2 or A3. For P1 it swept 4,870 unit devices of both types over w from 0.30 to 2.60 um and l from 0.45 to 3.0 um on the 10 nm grid, and every gate was drawn exactly.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A fast VDD ramp starts a PTAT core that has no start-up branch
     - A bare 1:8 npn13G2 core with no start-up device sits dead at the operating point, yet started on every 10 us and 10 ms ramp at tt, ss and ff and three temperatures. With a 1 nA sink on its core node it stayed dead on the slow ramp only.
     - high
     - A1: a worst-case leakage sink on the collapse node during the ramps, start-up judged on the slow ramp by the core current as well as by the follower.
     - Fault ``ptat_startup_removed`` against ``spec:startup/schematic``, the start-up row of our configuration, rather than ``spec:vce_steps`` as A1 first said, because a dead core shows in the output and not in any Vce. In ``signoff run signoff/opamp.toml`` at 533922f it is caught at eight of nine conditions, with the follower 182 to 314 mV off at the end of the slow ramp. At tt, 125 C the core started by itself and the follower ended 1.6 mV off.
   * - C2
     - A second trim searched at mid-supply never moves
     - At 1.65 V the NMOS pair has no tail current, so its code has no effect there and a search ends at code 0 or 63. At 3.0 V that DAC then adds about 3.1 mV, 58.8 dB of CMRR.
     - medium
     - A4: the PMOS trim is searched at 1.65 V and the NMOS trim at 3.0 V in the same run, and a second search that ends at an end code fails the sample.
     - Search test on a table with no sensitivity, CMRR bench at tt with 40 samples. Not built yet (trim DAC, CMRR bench).
   * - C3
     - The CMRR figure depends on the sweep points
     - A 200 uV step between the trimmed pairs over a 0.1 V handover reads 82.6 dB from the 0.3 V and 3.0 V end points and 54.0 dB from adjacent 10 mV points.
     - medium
     - A4: the bench defines the figure once with its sweep points, and the datasheet quotes that definition. The 75 dB limit stays.
     - Test of the figure on a synthetic offset table at two sweep steps. Not built yet (CMRR bench).
   * - C4
     - Assignment by net name pulls other devices into the amplifier's groups
     - The pair's drains are the folding nodes, which also carry the NMOS cascode sources. A 20 um2 cascode 50 um from the centre of an 8,000 um2 side moves that group's centroid by 0.125 um, and the output devices belong to no group at all.
     - medium
     - P5: inside the amplifier the groups come from each primitive instance's own devices, from a hierarchical extraction.
     - An amplifier case with a cascode on DA that must report the pair cell's own centroid. Not built yet (amplifier layout).
   * - C5
     - Series resistor segments, capacitor units and npn13G2 units have no diffusion terminal
     - Two rppd resistors of four series segments in ABBAABBA order leave the middle segments on internal nodes only, so half of a correct array would belong to no group and the check would fail.
     - low
     - P5: resistors by the series chain from their end net, capacitors by their top plate, npn13G2 by their collector.
     - ``tests/geometry.test``: geometry-rppd-sample (two resistors of four series segments), geometry-rppd-wrong-end (a resistor declared to the wrong end fails), geometry-npn-sample and geometry-npn-corner (a 1:8 npn13G2 array).
   * - C6
     - A ring band with no tap would report zero gaps
     - Read as written, P5 counts the pieces of an open ring, and a band whose tap was erased, drawn of the other kind or declared in the wrong place breaks into no pieces, so 0 gaps met the limit.
     - medium
     - P5: an open ring counts at least one gap, and only taps of the declared kind count.
     - ``tests/geometry.test`` (geometry-ring-missing, geometry-ring-wrong-kind).
   * - C7
     - Rounding is invisible to every check
     - A request of 2.345 um with three fingers is built and netlisted as 2.34 um, so LVS compares the rounded size with itself. netgen also matches the cell against 2.345 um and 2.35 um (0.43 % off) within its tolerance.
     - low
     - P1: a rounded request is written into the cell's netlist and the build log. The sizing script writes sizes on the generator's grids, and a build check compares each primitive netlist with the sizes file exactly.
     - ``tests/layout.test`` (rounding-recorded). The sizes-file comparison is not built yet (sizing script).
   * - C8
     - The generator's .mag reader halved a file without a magscale line
     - Magic saves a .mag without magscale when every coordinate lies on 10 nm, as for pair_p_w2345. ``ondril::mag_rects`` then read the n-well as 15.82 um wide instead of 31.64 um. The unit devices it reads today all carry the line.
     - low
     - The reader takes a missing magscale as 10 nm units.
     - ``tests/layout.test`` (mag-units-no-magscale, mag-units-magscale).

Second review of the changes
----------------------------

The changes P6 and P7, the array kinds of the geometry check, the rule-margin check and the rppd and npn13G2 generators were given to a reviewer who had no part in them, with the repository as it stood and the flat outputs of every sample cell. It ran both checks on edited inputs, and drew 19 further generator cases in Magic, which were clean in the kit's DRC deck with centroid error 0, six of them also run through netgen. It found no fault in the generators, in the LU.b search (300 random cases against a brute-force search), in the emitter lookup or in the netlist comparison rules of the new kinds. It also showed that two wide Metal1 lines 0.2 um apart pass the kit's deck but not the rule-margin check, so that row is the only guard there.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The resistor trace failed right arrays whose resistors share an end
     - In rppd_pair with R1A joined to R2A (a bridge), or R2B joined to the substrate rail, the trace took the first segment it met, ran through the other resistor's end and reported that R1 does not reach R1B.
     - medium
     - A resistor is the one chain of unclaimed segments between its declared ends whose inner nodes are no other resistor's end and no dummy rail. Two such chains fail.
     - ``tests/geometry.test``: geometry-rppd-shared-end (both orders), geometry-rppd-end-on-rail, geometry-rppd-two-chains.
   * - D2
     - A capacitor array whose counts are not whole multiples declared no ratio
     - A 3:1 array drawn 6:2 wrote no ratio record, and with one symmetric pair of its units turned into dummies (2:1) every figure still passed.
     - medium
     - Every two-capacitor array declares its reduced ratio as a fraction (``ratio CB CA 3/2``), which the check accepts.
     - ``tests/cmim.test`` (ratio-record), ``tests/geometry.test`` (geometry-ratio-fraction).
   * - D3
     - The wide-space figure failed legal layouts where no wide rule applied
     - Two 0.2 um Metal2 lines 0.21 um apart were held to the wide rule and printed -0.03 um, and a run of cap_cmim cells with no facing metal stopped with an error.
     - low
     - Where no wide pair exists, the nearest facing pair is held to its layer's ordinary spacing (M1.b, Mn.b, TM2.b). Where no pair faces at all, no figure is printed, as for the ratio.
     - ``tests/rules.test``: rules-worst-m2-narrow, rules-main-narrow, rules-main-none.

Review of the sizing and the primitives as built
------------------------------------------------

These are the findings E1 to E9 of the review made after the primitives and the first sizing script were built. E1 to E7 were repaired in the sizing, with plan changes R1 to R7, and each repair is checked by a test that CI runs. E8 and E9 belong to the primitive repairs that come next.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - The npn13G2 folding mirror's mismatch exceeded the trim range
     - Every npn13G2 instance draws its own 10 % emitter area. With 2 units a side and 0.12 V of degeneration, 40 seeds gave 3.7 mV one sigma at the input at tt, 27 C, and 14 of 40 samples fell outside the 3.36 mV range.
     - high
     - 64 units a side, each its own instance, with 0.11 V of degeneration at tt, 27 C (R5). The sizing predicts the raw-offset sigma of the input pair, the mirror's emitter areas, its degeneration resistors and the top sources from the kit's mismatch libraries, and stops where the trim range covers less than 3.5 sigma at any condition (R7).
     - ``tests/sizing.test``: subblock-npn-mirror runs the mirror with its degeneration over 40 fixed seeds and holds the sigma of its output current to 20 % of the prediction. check-coverage-under and check-coverage-over hold the coverage limit. mismatch-mos-hand and mismatch-rppd-hand check the mismatch figures by hand. ``doc/sizing.md`` shows the predicted sigma per group and the coverage at every condition. The trimmed-offset row waits for the trim DAC.
   * - E2
     - The class-AB loop gave almost no quiescent current
     - With 1:1 replicas and class-AB devices sized for 2 uA while 8.5 uA flowed in each, the loop set about 0.15 uA at tt, 27 C.
     - high
     - Output devices 8 times their replicas and floating devices 4 times theirs (R3), the replica current solved for 36 uA at tt, 27 C, and the loop solved at all nine conditions with the floating current split to balance the output (R2). The supply total uses the solved current.
     - ``tests/sizing.test``: subblock-classab holds the solved quiescent current to 10 % of an ngspice operating point of the class-AB stage with its replica stacks. In the amplifier the output devices carry 38.4 uA at tt, 27 C (``benches/operating_point.tcl``, table in opamp.md), and the supply bench holds the total at 148.7 uA or less at all nine conditions and six common-mode points (runs at e4ef617 and 455c8b4).
   * - E3
     - Open-loop gain at 0.3 V common mode was about 81 dB
     - In the follower at 0.3 V the NMOS output device sank the load's 67.5 uA below its Vdsat, and the output stage's gain fell from 9.3 to 2.9.
     - high
     - The sizing predicts the gain at 0.3, 1.65 and 3.0 V with the load current, with the floating split solved for the load and the PMOS drive passed through the floating pair's follow ratio. The output devices are sized for the headroom of the stack under them (R3), and the folding level follows the NMOS output device's gate (R4).
     - ``tests/sizing.test``: subblock-output-gain holds the output stage's gain at 0.3 V and the NMOS output current there to 10 % of an AC run of the stage, and check-gain-under and check-gain-over hold the 85 dB limit. The loop bench reads the gain at 0.2, 0.3, 1.65, 2.1, 3.0 and 3.1 V (``spec:gain`` on the schematic), 95.7 dB or more (ff, 125 C, 3.1 V) at all nine conditions in the run at 455c8b4.
   * - E4
     - The generators could not read the sizes file
     - The sizes rows used keys the generators did not have, and every generator merged its defaults and dropped the rest, so the Miller capacitor was drawn with 5 um units.
     - high
     - Every generator refuses a key it does not know. The sizing writes each generator's own keys, and every entry but the trim DAC is drawn as a cell ``opamp_<entry>`` and signed off under ``signoff/primitives.toml``.
     - ``tests/sizes.test`` passes every sizes entry through its generator's check, and each generator refuses unknown keys. ``signoff run signoff/primitives.toml`` holds every ``opamp_`` cell to DRC, LVS and both command benches. The trim DAC's generator stays on the pending list (``ondril:trim-dac-generator``).
   * - E5
     - Table lookups by gm/ID, at narrow widths and between grid points were off
     - Lookup by gm/ID read ID/W 7.6 % high for sg13_hv_pmos at L = 8 um, devices under 5 um were scaled from the 10 um table, Vsb between grid points put Vgs 4 to 15 mV low, and gm/gds was 13 to 16 % high near Vdsat.
     - medium
     - Lookups in log current, with a fitted Vds dependence between rows and a cubic in Vsb. Vds from 0.1 to 3.0 V and Vsb from 0 to 2.5 V. A 9 um width floor, under which sg13_hv_nmos at L = 0.45 um, ss, -40 C drifts more than 2 % from the 10 um table, and which the sizing applies to every unit device.
     - ``tests/gmid.test``: gmid-ngspice-gm-id, gmid-ngspice-vsb, gmid-ngspice-vdsat, gmid-ngspice-pair-vds and gmid-ngspice-width-floor against fresh ngspice operating points, and the range and width-table cases. Wide gates also drift (13 % at 100 um, L = 0.45 um), which the floor does not cover (named in the closing note).
   * - E6
     - The large input pair bought neither stretch row
     - The top sources dominated the 1/f noise, the 8,000 um2 pair took most of a 100,604 um2 area estimate, and the NMOS pair's gm was 1.31 to 1.34 times the PMOS pair's.
     - low (stretch rows)
     - The PMOS pair drops to 2,000 um2 a side at the same W/L, and the NMOS pair is sized for the PMOS pair's gm/ID (R6). The sizing prints every stretch prediction beside its limit.
     - ``doc/sizing.md``, stretch table. The stretch rows themselves wait for the amplifier.
   * - E7
     - Smaller budget slips
     - The tail headroom took Vsb = 0 with the pair's well on VDD, the follower's inverting gate added about 12 pF to the load, and the TRIM input stage had no branch.
     - medium
     - The headroom solves the pair's source with its real Vsb, the output pole takes 62 pF, and a 1.2 uA flat branch feeds the TRIM inputs (R2).
     - ``doc/sizing.md`` (tail headroom, output pole, supply rows). The loop bench probes the follower with its own INN gate on OUT, and ``benches/loop_check.tcl`` loads OUT with a second amplifier's INN in its open-loop run (108.41 dB and 2.72 MHz both ways at e4ef617). The cmrange bench sweeps the handover, and the supply bench counts the TRIM input stage once the trim exists.
   * - E8
     - The ring check missed two kinds of break
     - Bands meeting at a corner point, and a cut Metal1 strap over a whole tap.
     - medium
     - Diagonal moves in the outside fill, and the strap traced as a second loop.
     - Not built yet (primitive repairs).
   * - E9
     - Matched primitives are routed unequally
     - Nested rppd straps, unequal cap_cmim tracks, no npn13G2 dummies, unequal pair gate tracks.
     - medium
     - Equal strap lengths and track environments, an npn13G2 dummy ring.
     - Not built yet (primitive repairs).

Review of the repaired sizing
-----------------------------

The plan changes R1 to R7 were given to a reviewer who had no part in them, with the specification and the repository as it stood. It ran the sizing with its table lookups held to the old grid, and checked the class-AB loop, the npn13G2 mirror and the headroom against ngspice runs of sub-blocks with the kit's models. It found no fault in the class-AB loop over the nine conditions (30.2 uA at ss, -40 C and 42.9 uA at ff, 125 C in ngspice, against 30.8 and 43.3 uA predicted), in the budget (140.9 uA at ff, 125 C), in the npn13G2 Vce at rest and while slewing, or in the emitter-area mismatch (``qarea`` scales the base current with Is, so beta does not mismatch).

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The NMOS cascode margin was used up with the follower loaded, and its gm/gds was read at the wrong Vds
     - At ff, 125 C the cascode sat 50 mV over its Vdsat at rest by design, and with 67.5 uA sourced at 3.0 V the NMOS output gate fell 46 mV, leaving 4 mV. The model read the cascode at 0.3 V, which overstated r_bottom 1.8 times.
     - medium
     - The NMOS cascode runs in weak inversion (gm/ID 20), its gm/gds is read at its real Vds, and the margin is printed and checked with the follower at 0.3 V and 3.0 V.
     - ``tests/sizing.test``: check-cascode-loaded. ``doc/sizing.md``, headroom rows.
   * - F2
     - The raised trim step left 2 % to the 120 uV limit
     - At 112 uV the worst step was 117.3 uV at ff, -40 C, while 105 uV still covered 3.77 sigma.
     - medium
     - The step target is back at 105 uV. The coverage check stays.
     - ``tests/sizing.test``: check-trim-step, check-coverage-under. ``doc/sizing.md``, trim rows.
   * - F3
     - The floating class-AB current ignored the NMOS pair above the handover
     - At 3.0 V the NMOS pair draws half the tail from each top node, so at ff, 125 C the floating current is 14.7 uA, not 25 uA, and the non-driving NMOS output device carried 42.8 uA in ngspice against 31.4 uA predicted.
     - low
     - Above the handover the floating current is the top source less half the tail.
     - ``doc/sizing.md``, gain at 3.0 V. A sub-block run at 3.0 V is not written (named in the closing note).
   * - F4
     - R2 quoted the wrong quiescent range
     - The model gives 30.8 uA at ss, -40 C against the 33 uA quoted.
     - low
     - R2 quotes the range of the committed ``doc/sizing.md``.
     - ``doc/sizing.md``, supply rows.
   * - F5
     - The output stage gain at 3.0 V was no stage gain
     - With the PMOS floating device nearly off, node A moves 40 to 440 times as far as B, so v(out)/v(B) read 144 to 3,319.
     - low
     - The row is dropped. The gain at 3.0 V is the transimpedance through both branches.
     - ``doc/sizing.md``, gain rows.
   * - F6
     - The class-AB deck's feedback was not DC-only
     - The node after the inductor had no load, so the 1 S feedback stayed closed at AC.
     - low
     - A 1 F capacitor loads that node.
     - ``tests/sizing.test``: subblock-output-gain.
   * - F7
     - The 40-sample mirror run cannot see the resistor term
     - The sigma of 40 samples is known to about 11 %, and the resistors add 0.108 % to 0.336 % of emitter-area mismatch, a 7 % change.
     - low
     - Not fixed. A run with the resistors' mismatch switched off, or more samples, would separate the two.
     - Named in the closing note.
   * - F8
     - The gm step is a bump at the handover
     - The ends match within 4 %, but the handover sum reads 19.3 % over the 15 % stretch row.
     - low (stretch row)
     - R6 says that the stretch row stays unmet.
     - ``doc/sizing.md``, stretch table.
   * - F9
     - A model note in ``doc/sizing.md`` described the old folding level
     - The note said Vbe + Vre less a fixed shift, against R4.
     - low
     - The note describes R4.
     - ``doc/sizing.md``.
   * - F10
     - The trim DAC's DNL may pass 0.5 LSB
     - A hand estimate with 15 nA units on 5 by 8 um devices gives about 0.24 LSB one sigma at the mid-code carry, so about 1 sample in 28 passes 0.5 LSB.
     - low
     - Left to the trim DAC, whose sizing comes with its generator.
     - Not built yet (trim DAC).

Review of the amplifier as drawn
--------------------------------

The plan changes D1 to D8 were given to a reviewer who had no part in them, with the specification, the locked limits, the schematic netlist ``build/schematic/opamp_full.spice``, its sizes and the helper benches in ``build/helper-benches``. We ran ngspice operating points of the whole amplifier in the follower at the nine conditions and at 0.3, 1.65, 2.1 and 3.0 V, DC sweeps of the common mode from converged points, the supply and cmrange benches as written, the loop bench with the current probe's sign as corrected in ``benches/loop.sch``, and operating points started from nodesets of a stuck output, a saturated helper and a dead PTAT core. The nodesets were regenerated with ``benches/nodeset.tcl`` and matched ``build/nodeset.inc``. The helper limit is never active at rest (BHD stays within 65 mV of VDD at every condition), the start-up injector carries under 0.4 nA once the core runs, and the lowest loop crossing is 2.21 MHz (ss, 125 C, 1.65 V). We ran no supply ramp and no run with self-heating on.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - Where the nodesets do not converge, ngspice falls back to its transient operating point without an error, and the benches read its currents as if they were settled
     - The supply bench at ss, wcs, 125 C prints ``idd_ua = 107.0``. Its 1.65 V point reads 71.8 uA, while a single operating point from the same nodesets and a DC sweep from 1.65 V both give 118.5 uA. At tt, 125 C its 3.0 V point reads 83.1 uA against 127.3 uA from the sweep. Single operating points that took the same fallback read 171.0 uA (tt, 125 C, 3.0 V) and 160.4 uA (ss, 125 C, 2.1 V) against 127.3 and 114.1 uA. The node voltages look right, but the branch currents still hold charging currents (the trickle read 11.8 uA against 0.46 uA). The loop bench at tt and ss, 125 C reads 90.2 and 91.3 dB at 2.1 V from such points, against 105 to 111 dB at every other point. The log only says "Transient op finished successfully".
     - high
     - Every bench refuses the transient fallback (``optran 1 1 1 0 0 0``) and reaches each point by continuation, not by ``reset`` and ``op`` from a table. From one start that converges everywhere (tt, 27 C, 1.65 V) it sweeps the input at 27 C in 2 mV steps and then the temperature in ten steps, and holds all 466 nets of the amplifier at the end of the sweep as nodesets. DC figures (supply current, swing) are read from the last row of that sweep. AC and noise figures come from the bench's own operating point at the held nodesets, which must agree with the sweep within 10 mV on every block-level net, or the run is void. Per-corner tables are not needed. An operating point at 125 C can still fail from the exact solution, and such a point reports no figure. J1 replaced the temperature sweep by a sweep at the run's own condition from 0.3 V and found the cause of the failures left at tt, 125 C.
     - ``benches/nodeset.tcl`` writes ``benches/settle_point.inc`` and ``benches/settle_check.inc``. ``tests/nodeset.test`` runs both on a divider in ngspice: the point reached at 27 C and at 85 C, an operating point 9.9 mV from the sweep passing and one 10.1 mV from it voiding the run. The run of ``signoff run signoff/opamp.toml`` at 407961c measured supply and swing at all nine conditions and loop, noise, PSRR and cmrange at eight, with tt, 125 C open. Since J1 (tighter solver tolerances in the loop, noise and PSRR benches) the run at 455c8b4 measures all but cmrange at nine.
   * - G2
     - The split Miller loop has too little phase margin at 0.3 V
     - With the corrected probe the loop bench reads 47.8 degrees at ff, -40 C, 49.0 at ss, -40 C, 49.9 at tt, -40 C, 50.9 at ff, 27 C and 53.6 at tt, 27 C, all at 0.3 V, against the 55 degree row. The crossing there is 3.9 to 4.6 MHz, against 2.7 to 3.1 MHz at 1.65 V. The margin at 1.65 V is 57.0 to 67.0 degrees, so the 61 degrees of D2 holds only at mid-supply.
     - high
     - Plan change D9: the NMOS output device and its cascode-gate replica at L = 2 um instead of 4 um, so the output gate is a quarter of the capacitance behind the nulling resistor, and the nulling resistors re-sized by the sizing's rule (20 % smaller, because gm2 at rest rises). The NMOS output device is now saturated at 0.3 V (Vds 0.300 V against a Vdsat of 0.267 V at ff, 125 C, in the D9 review).
     - Loop bench (``spec:pm`` on the schematic) in ``signoff run signoff/opamp.toml`` at 46ea63d: 62.5 degrees at worst (ff, -40 C, 0.3 V), 2.20 MHz lowest crossing (ss, 125 C, 1.65 V), 105.1 dB lowest gain, at eight conditions. tt, 125 C gave no figure at 1.65 and 2.1 V there (G1). Since J1 the run at 455c8b4 measures all nine conditions, still 62.5 degrees at worst, and ``miller_cap_third`` is planted in ``signoff/opamp.toml`` on ``spec:pm/schematic``: that run's fault check reads 16.5 degrees (ff, -40 C) and 16.5 to 28.9 degrees over the nine conditions with the patch. Planted by hand on D9, it read 23.2 degrees at tt, 27 C (D9 review).
   * - G3
     - The handover point moves by 0.65 V over the conditions, so the benches' fixed 1.65 V and 2.1 V points do not sample what they are meant to
     - The switch carries half the tail at 1.59 V at ss, -40 C, 1.73 V at tt, -40 C, 1.95 V at tt, 27 C, 2.12 V at ss, 125 C and 2.25 V at tt, 125 C (DC sweeps of the follower). At 1.65 V and ss, -40 C it already carries 6.87 of 8.67 uA, so the PMOS trim search planned at 1.65 V (A4) would run with 79 % of the tail in the NMOS pair. The point the benches call the handover, 2.1 V, is fully handed over at ss, -40 C and only 15 % handed over at tt, 125 C (2.38 of 16.05 uA). Even at tt, 27 C the switch carried 0.052 uA at 1.65 V, not the "under 0.01 uA" of D3.
     - medium
     - Find the half-way point per condition from the switch current and use it as the handover point in the loop, supply and cmrange benches. Search the PMOS trim below the lowest handover (1.0 V, say). Consider a switch reference that tracks the pair's Vsg more closely, so that the handover stays above 1.8 V.
     - Not built yet (handover found per condition in cmrange and loop).
   * - G4
     - With the Miller capacitance split, the loop crossing no longer follows gm1, so the cmrange gm step measures the effective Cc
     - At tt, 27 C the pairs' gm is 121.2 uS at 0.3 V, 119.6 uS at 1.65 V and 126.8 uS (NMOS pair) at 3.0 V, within 6 %, while the cmrange bench finds crossings of 3.88, 2.68 and 5.19 MHz and prints ``gm_step_pct = 93.6`` (85.7 at -40 C) against the 15 % stretch row. The loop crossing reaches 5.95 MHz at ff, -40 C, 3.0 V, above the 2.4 to 4.5 MHz that D2 quotes.
     - medium
     - The cmrange bench takes gm1 from the pairs' operating points, or from an open-loop transconductance probe, instead of from the loop crossing. D2 quotes the crossing range at the common-mode ends.
     - ``build/helper-benches/cmrange.sp`` once changed, at tt.
   * - G5
     - The flat reference is neither 1 uA nor flat, and the quiescent current and the supply current follow it
     - The flat diode carries 1.150, 1.199 and 1.262 uA at tt and -40, 27 and 125 C, where the sizing puts 1 uA at 27 C and equal currents at -40 and 125 C, and it spans 1.046 uA (ss, -40 C) to 1.403 uA (ff, 125 C). The output quiescent current is 38.4 uA at tt, 27 C (target 36 uA) and 49.7 uA at ff, 125 C (43.3 uA predicted). The amplifier's own current is 146.2 uA at ff, bcs, 125 C, worst at 1.65 V over a 0.3 to 3.0 V sweep, with neither the trim DAC nor the TRIM input stage drawn. Their budgeted 2.2 uA flat, scaled by 1.17 as the flat current is at ff, 125 C, would leave about 1.2 uA to the 150 uA row. A DAC mirrored from this reference would also step about 20 % above its design value.
     - medium
     - Re-solve the mix of the flat reference (the PTAT share and the follower's offset above Vbe) against the drawn devices so that it gives 1 uA at tt, 27 C and equal ends, then re-solve the replica currents.
     - Not built yet (supply bench at ff, 125 C with the DAC drawn, and a sizing test of the drawn flat current at three temperatures).
   * - G6
     - No hidden DC state was found, but start-up is unshown
     - Operating points at 1.65 V started from a stuck-low output with the helper saturated, a stuck-high output and a dead PTAT core (with the injector on and off) reached the normal state wherever they converged, and failed to converge at -40 C. A nodeset cannot prove that no other state exists, and no supply ramp was run.
     - low
     - None beyond the ramps of plan change A1.
     - Not built yet (step bench with the A1 ramps).


Review of plan change D9
------------------------

Plan change D9 was given to a reviewer who had no part in it, with the specification, the plan changes, the study decks and the repository. It ran ngspice on copies of the signoff loop decks with the D9 cells, reached points by the benches' DC sweeps, and checked the margin, the crossing, the gain, the output device's region, the npn13G2 currents and Vce and the systematic offset. The phase margin is 62.5 degrees at worst (ff, -40 C, 0.3 V), the lowest crossing 2.204 MHz (ss, 125 C, 1.65 V, against 2.210 MHz before), the lowest gain 105.1 dB, the folding npn13G2 carry the same 33.7 uA at ff, 125 C as before, and the systematic offset is 6 uV or less. It also found that the study's ss, 125 C figures were left over from an earlier point and measured nothing there.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test
   * - H1
     - The supply current at ff, 125 C leaves no room for the trim DAC and the TRIM inputs
     - The amplifier's own current is 148.7 uA at ff, 125 C, 1.65 V (146.1 uA before D9), because the quiescent current rises from 49.7 to 52.3 uA there. The DAC and TRIM input branches still to be drawn add about 2.6 uA at the flat reference's 1.17 times, about 151.3 uA against 150. The sizing re-solves the replica stacks to 3.28 uA but the drawn replica entries do not follow, so it predicts 144.0 uA and cannot see the rise.
     - high
     - Draw the replica stacks at the solved current and derive those entries from it in the sizing, together with G5.
     - Open. ``signoff run signoff/opamp.toml`` at 46ea63d reads 148.67 uA at ff, 125 C without the DAC. Not built yet: the supply bench with the DAC drawn, and a sizing test that the drawn replica current is within 2 % of the solved one.
   * - H2
     - Several D9 points did not settle in the reviewer's decks
     - In the reviewer's copies the sweep towards 0.3 V stopped at 1.626 V at ss and tt, 125 C lost 1.65 and 2.1 V. With ``itl1=1000 itl2=1000`` the ss conditions came through.
     - high
     - The benches' own continuation (2 mV steps at 27 C, then the temperature) reaches every ss point without more iterations. ``benches/loop_check.tcl`` needs ``itl1=1000`` for its servoed open-loop run with D9.
     - ``signoff run signoff/opamp.toml`` at 46ea63d on the development machine measured the loop at all three ss conditions, but the CI runs of ece82cc and 168fd75 on a clean clone did not, where the sweep toward 0.3 V stopped short at ss, -40, 27 and 125 C. Since J1 every point is swept up from 0.3 V at the run's own condition on one thread, and the run at e4ef617 measures the loop at all three ss conditions. tt, 125 C failed at 1.65 and 2.1 V there (G1) and is measured in the run at 455c8b4 (J1). ``make bench-checks`` agrees again (108.41 dB and 2.72 MHz both ways).
   * - H3
     - The NMOS cascode margin halves at 125 C and 3.0 V
     - Vds minus Vdsat is 34 mV at tt, 125 C (0.185 V against 0.151 V) and 36 mV at ff, 125 C, against 73 to 77 mV before D9, while the sizing predicts 45 to 48 mV. No row fails (the gain is 105.1 dB or more).
     - medium
     - Raise ``cascode_margin`` in the sizing to about 0.07 V.
     - Open. Not built yet: a test of the drawn cascode's margin at 3.0 V at tt and ff, 125 C.
   * - H4
     - The npn13G2 Vce floor has little slack, and its label in the sizing report is stale
     - The hand model leaves 5 mV above the new 0.25 V floor (0.255 V at ff, 125 C), and the lowest simulated Vce is 0.272 V on the FR side at ff, 125 C. doc/sizing.md still calls the row Vce above 0.3 V.
     - low
     - The report's row now reads as the margin over the sizing's floor ``vce_min``. Reporting both folding nodes is not done.
     - ``make sizes-check`` holds doc/sizing.md to the sizing. Open: the second folding node in the report.
   * - H5
     - The miller_cap_third patch did not apply after D9
     - Its context line held the old nulling resistor (l 53.76).
     - low
     - The patch was regenerated with D9 (46ea63d).
     - ``patch --dry-run -p1`` on a copy of sizing/. Since J1 the fault is on ``signoff/opamp.toml`` with ``build = "make cells schematic"``, and the fault check of the run at 455c8b4 applies it and catches it on ``spec:pm/schematic``.

Review of the amplifier's schematic and its benches
---------------------------------------------------

After the schematic and its six benches landed (c8f01ad), three probes read them and re-ran them with decks of their own, and a clean clone ran ``.ci/run`` on two cores. The loop bench agreed with a Tian probe at two points never cross-checked before, the supply and swing benches measured their rows as written, and the raw offset sigma at tt, 27 C was 690 uV against the sizing's 689 uV. The rows below are its findings, with what we did about each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The loop figures depended on the machine, and tt, 125 C was never measured
     - The clean-clone CI run of c8f01ad gave no loop figure at tt, 125 C and at ss, -40, 27 and 125 C, while doc/opamp.md quoted eight conditions from another run. The two-copy loop deck failed its first point at ss, -40 C.
     - high
     - Every bench now reaches its point in one way: an operating point at 0.3 V from the tt, 27 C nodesets, which converges at all nine conditions (54 single-point runs, see below), then a DC sweep of the input in 2 mV steps at the run's own corner and temperature, with every net held at the end. The temperature sweep and the second amplifier copy are gone, the loop bench injects voltage and then current into one copy at the same operating point, and every ngspice run sets ``num_threads=1`` (the benches in their control blocks, ``tech/ngspice.tcl`` in its copy of the kit's .spiceinit). What is left is tt, 125 C at 1.65 and 2.1 V, where the sweep arrives but the bench's own operating point from the held nodesets does not converge. We traced it to the npn13G2 folding mirror. Its 128 devices sit with the base-collector junction about 0.18 V forward (base 0.637 V, collectors 0.459 V and 0.453 V, emitters 0.142 V at tt, 125 C, 1.65 V, so Vce is 0.31 to 0.32 V, under the 0.4 V at which the kit's model notes start its valid range), and with every net nailed to the solution by a source only the substrate nodes of those devices still change, by a few pA from one Newton iteration to the next. With the kit's substrate resistance ``rs`` raised from 1 to 10 Ohm in a local model copy for the mirror alone, the unchanged deck converges at all six points and gives the same figures as the kit model where both converge. That copy is a probe and is not used. Solver options (itl1, abstol, vntol, gmin, rshunt, KLU, 12-digit nodesets) only move the failing points around. So do changes of the mirror's bias, tried on copies of the netlist with the loop bench's procedure: shorter degeneration (down to a 19 mV emitter drop, which lifts Vce to 0.435 V but triples the raw offset by a scaled estimate), a higher NMOS cascode gate, a higher BN and twice the mirror units each left the operating point at 1.65 V or 2.1 V failing in an order that did not follow Vce, so moving the bias alone is no fix. The sizing accepts this soft saturation at every condition (``doc/sizing.md`` puts the folding-node Vbc at rest at 0.17 to 0.25 V forward everywhere, and ff, 125 C, at 0.255 V of Vce, converges), so it is not what sets tt, 125 C apart.

       What closed it is the solver's tolerances, chosen by trial and recorded as such. On copies of the bench decks at tt, 125 C, with the held op as the only change, ngspice's defaults failed. A gmin of 1e-15 S converged the loop bench at 1.65 and 2.1 V, and at all 54 points of the nine conditions with the option set for the whole deck. Set for the whole noise deck it failed at tt, 125 C, although set on the held op alone it converged there. reltol of 1e-4 converged the noise and PSRR benches at all nine conditions, but not the loop bench at tt, 125 C. gmin 1e-15 S with reltol 1e-4 failed the noise bench there. So the loop bench runs at ``gmin=1e-15`` and the noise and PSRR benches at ``reltol=1e-4``. Both are tighter than ngspice's own values, not looser. Which one converges still turns on small changes of the deck, so a change to the circuit can open a point again, and that would show as a run that gives no value. We also repeated a failed op along other paths inside one deck (smaller gmin, tighter reltol, both, each from the circuit loaded afresh). In trial decks it converged the loop and noise benches at tt, 125 C where the first op failed (not the cmrange bench), but signoff voids a run on the first op's error line, so that was dropped. The cmrange bench (a stretch row) still fails at tt, -40 C and tt, 125 C with either option (gmin 1e-15 S converges tt, -40 C but not tt, 125 C; reltol 1e-4 neither), so it stays at ngspice's defaults.
     - ``signoff run signoff/opamp.toml`` at 455c8b4 measures the loop, supply, swing and noise benches at all nine conditions: at tt, 125 C the loop gives 98.3 dB or more (3.1 V), 2.48 MHz or more and 68.2 degrees or more (1.65 V), the same as the probe with ``rs`` at 10 Ohm in the mirror (108.0 dB, 2.48 MHz and 68.2 degrees at 1.65 V, 108.2 dB, 2.82 MHz and 68.4 degrees at 2.1 V), and the noise bench 35.7 nV/rtHz. At the eight other conditions the run's loop points differ from those of the clean-clone CI run of 545ed7b (ngspice's default gmin) by 0.006 dB of gain, 1.3e-5 of the crossing and 0.0007 degrees of margin at most, and its noise and PSRR figures print the same digits, so the tighter tolerances move no figure that matters. The pending rows ``opamp:spec:gain/schematic``, ``ugf/schematic``, ``pm/schematic`` and ``noise_10k/schematic`` are gone, and ``miller_cap_third`` is caught (rows G2 and H5). ``tests/nodeset.test``: divider-op-fails shows that ``settle_check.inc`` now voids a run whose op failed by its own test, where the old test read an invalid expression as false. ``tests/nodeset.test`` runs the fragments on a divider, at the start point, above it and below it. ``tests/benches.test`` holds every netlisted deck to its reference.
   * - J2
     - Power-up does not simulate at ss, -40 C
     - A 100 us VDD ramp with ``method=gear reltol=1e-4`` stops with "Timestep too small" at 34.7 us in the PTAT core (node pb, VDD near 1.15 V). A transient started near the solution at tt, 125 C also stopped at 12 ns on ``ptat_npn`` q8 in our runs for J1.
     - high
     - The cause is the circuit. Below the core's minimum supply (1.6 to 1.7 V of VDD for 90 % of its current at -40 C, 1.4 V at 125 C, from DC sweeps of the bias block) the start-up detector turns the injector off as soon as the base rises, the core cannot hold itself and collapses, and the trickle turns the injector on again. On a 10 ms ramp the bias then runs a relaxation oscillation with a period of 15 to 90 us, which starts between 0.6 and 1.2 V of VDD and stops near 1.9 V, and every cycle ends in a regenerative snap of the core. We saw it with the bench's 10 nA sink at tt, 27 C and ss, -40 C, and at ss, -40 C also without the sink. With a 2 us step ceiling Newton fails at one of the snaps (q8 or node pb) at most conditions of a 10 ms ramp, while a 100 ns ceiling ran through at tt, 27 C and ss, -40 C in 457 and 483 s. The step bench's slow ramp runs at trtol=1 and reltol=1e-4, which follow every snap at all nine conditions in 40 to 140 s on hand decks and in ``signoff run`` at 533922f. These were chosen by trial. The oscillation itself is not mended: two diode-connected PMOS in series with the trickle moved its onset to 1.1 V (hot) to 2.2 V (cold) but did not remove it, because the onset spreads with temperature more than the core's minimum supply does.
     - Step bench ramps at nine conditions in ``signoff run signoff/opamp.toml`` at 533922f. The relaxation below the core's minimum supply stays open (issue on the review cases).
   * - J3
     - The loop crossing fell under 2 MHz just outside the common-mode points
     - At 0.1 V (ss, -40 C) it crossed at 1.88 MHz and at 3.2 V (ff, -40 C) at 1.76 MHz, while 0.2 V and 3.1 V, which the swing rows promise as output, held the rows.
     - low
     - The loop and supply benches read 0.2 and 3.1 V besides 0.3, 1.65, 2.1 and 3.0 V. The datasheet is not written yet, so the input range over which the rows hold is stated only here.
     - Loop bench at e4ef617: at 3.1 V the gain falls to 95.7 dB (ff, 125 C) and the crossing to 2.30 MHz (ss, 125 C), both inside the rows.
   * - J4
     - A pending reason was untrue on a clean clone
     - ``opamp:spec:noise_10k/schematic`` said tt, 125 C was not measured, while the clean-clone run measured noise at nine conditions.
     - low
     - Every /schematic reason was rewritten from the run at e4ef617 and names it.
     - ``signoff/pending``, whose reasons the clean-clone CI run of 53268b4 bears out.
   * - J5
     - A trim set at 27 C does not hold over temperature with a flat DAC current
     - Over 40 seeds at tt, 14 samples drifted by more than 250 uV at -40 C or 125 C.
     - medium
     - A DAC current that is a fixed fraction of the folding mirror's current (architecture, offset and trim).
     - Not built yet (trim DAC, drift row).
   * - J6
     - The NMOS pair is not off at mid-supply when cold
     - 1 mV on one side of the NMOS pair moves OUT by 0.23 mV at tt, -40 C in the follower at 1.65 V.
     - medium
     - Keep the handover above the trim's common mode at every condition, or trim below the lowest handover (review G3).
     - Not built yet (trim and drift benches).
   * - J7
     - The trim range is one step short on one side
     - With code 32 as no injection one polarity reaches 31 steps.
     - low
     - Coverage counted from 31 steps.
     - Not built yet (sizing test with the trim).
   * - J8
     - The schematic pages are netlists drawn as boxes
     - bias, input_stage, folded_cascode and output_stage have no wire, and every primitive symbol is a plain box.
     - medium
     - Symbols that show their devices and pages wired with VDD at the top.
     - Not built yet (schematic pages).
   * - J9
     - The ring check misses corner cuts and Metal1 cuts on the amplifier's cells
     - A corner square cut from every ring layer, and a 0.6 um cut of the Metal1 strap, read ring_gaps 0 with LVS passing.
     - medium
     - As E8.
     - Not built yet (primitive repairs).
   * - J10
     - The geometry check refused the generator's own npn13G2 netlist
     - ``netlist_devices`` looked up the model name before lowering its case, so ``npn13G2`` was refused while the extracted ``npn13g2`` passed.
     - low
     - The model name is lowered first.
     - ``tests/geometry.test``: geometry-netlist-generator-npn reads a generator line with ``npn13G2``, geometry-netlist-unknown-model still refuses a model the check does not know.

The evidence for the start point comes from runs of the follower made apart from the benches at 0.2, 0.3, 1.65, 2.1, 3.0 and 3.1 V at the nine conditions, one operating point a run from the tt, 27 C nodesets. Every run at 0.2 and 0.3 V converged. At 1.65 V and above, 24 of 36 failed, all at -40 C, at 27 C or at ss, 125 C, while tt and ff at 125 C converged at every point. The same runs with DC sweeps from 0.3 V in 2 mV steps reached all 54 points.

Review of plan change D10
-------------------------

A reviewer who had no part in the change was given the specification, the plan changes and commit 6aeab56, and compared the netlist with and without the two clamp instances on hand decks of the loop, supply, step and swing benches at the nine conditions. It found no case where an npn13G2 passes 1.5 V with the clamps, over 1 us, 10 us and 10 ms ramps, the full-range steps and the output driven to either rail, and no change in supply current, noise, crossing or phase margin.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The clamps cost open-loop gain at the top of the common-mode range when hot
     - With the NMOS pair carrying the tail, the npn13G2 current halves, the Vce rises to 0.37 to 0.45 V and each clamp leaks 54 to 66 nA, about 0.9 MOhm on the folding node. The loop gain falls from 95.72 to 94.43 dB at ff, 125 C, 3.1 V and from 105.09 to 103.20 dB at 3.0 V.
     - low
     - Accepted. The worst gain is 9.4 dB above its row. A 2/1 um clamp would leak half as much but sinks 20 uA only at 1.49 V at ss, -40 C (a DC sweep of the device alone), too close to the row. doc/opamp.md and D10 give the figure.
     - Loop bench (``spec:gain`` on the schematic in ``signoff run signoff/opamp.toml`` at 533922f): 94.4 dB at ff, 125 C, 3.1 V.
   * - K2
     - D10 gave narrower figures than the circuit shows
     - The Vce at rest is 0.27 to 0.63 V over the six common-mode points, not 0.28 to 0.46 V. The leakage reaches 66 nA, not 12 nA. Without clamps the 10 us ramp takes an npn13G2 to 2.23 to 2.82 V at all nine conditions, not three, and a 1 us ramp to 3.0 V. With them the worst is 1.16 V, not 1.12 V.
     - low
     - D10 restated with these ranges. doc/opamp.md lists the clamps in its block table and explains them.
     - Step bench (``spec:vce_steps`` at 533922f): 1.16 V at ss, 125 C.
   * - K3
     - The clamps' leakage moves the offset with temperature and common mode
     - With one clamp 3.2 mV (one sigma) off in threshold, the offset moves 5.2 uV at ff, 125 C, 1.65 V and 26 uV at 3.0 V, about 100 times more than at 27 C, where the trim is set. The nominal offset step from 1.65 to 3.0 V at ff, 125 C grows from 4.7 to 24 uV.
     - low
     - None needed against the 250 uV rows. The CMRR stretch row in the run at 533922f reads 81.2 dB at ff, 125 C, against 90.3 dB or more before the clamps, and D10 says so.
     - cmrange bench (stretch, at 533922f): 81.2 dB or more at the eight conditions it measures. The drift row with 40 samples is not built yet.
   * - K4
     - The change left ``make test`` failing
     - ``tests/opamp_schematic.test`` failed 8 of 15 cases at 6aeab56 and b6aca74, because the reference connectivity had no clamps.
     - low
     - The reference gained both instances at 533922f.
     - ``tests/opamp_schematic.test``: opamp-matches-reference and the compare cases.
   * - K5
     - ``npn_vce_over`` is caught only when cold, by a thin margin
     - With the clamps no cascode bias passes 1.5 V, since a clamp sinks 35 to 57 uA at 1.5 V. Without them the helper loop and BN still hold the cascode drains, so the Vce at rest passes 1.5 V only at -40 C (1.514 V at ff, 1.563 V at tt, 1.600 V at ss in the reviewer's sweep).
     - low
     - A first patch tied the folding cascodes' gate to the helper's drain and took the clamps out. It reached 1.57 and 1.62 V at tt and ss, -40 C, but its operating points failed at two other conditions in each of two runs, which leaves the row without a verdict rather than failed. The fault now ties the gate of the PTAT core's NMOS cascodes to the top-source gate PT, with the clamps in place. The core leaves its normal state when cold, its bias overruns the clamps, and the folding mirror sits at 1.81 V at rest at ff, -40 C, while every condition converges.
     - Fault ``npn_vce_over`` against ``spec:vce_rest/schematic``: 1.81 V at ff, -40 C and 1.29 to 1.49 V at the other eight conditions in a ``signoff sim`` of the supply bench on the patched schematic. The final run is named in doc/opamp.md.
   * - K6
     - The clamps broke the loop bench's second simulation
     - Found by the clean-clone CI run of 8a81cea, not by the review. ``benches/loop_check.tcl`` runs the follower open loop with a 1 GH feedback inductor and a servoed second copy. With the clamps, Newton's method from the nodesets and both gmin steppings failed, and source stepping ended at OUT 3.29 V with INN at 0.01 V across the inductor (-152 dB at 10 Hz, no crossing), which is no DC solution. The follower alone in the same deck converged at once.
     - high
     - The open-loop deck also starts INN, INP2 and SERVO at 1.65 V, the nets around the two inductors that the benches' nodesets do not hold.
     - ``make bench-checks`` at the commit that adds the nodesets: 108.48 dB, 2.719 MHz and -110.44 degrees in both runs. Not yet run by a clean-clone CI.

Review of plan change D11
-------------------------

A reviewer who had no part in the change was given the specification, the plan changes and commit 40855dc. It ran its own probe decks on the schematic and on the assembly of extracted primitives, reached by DC sweeps from 0.3 V, at tt, 27 C, ff, -40 C and ss with wcs passives at 3.0 V and -40 C, and hold transients of the follower on the assembly at tt, 27 C and at that crossing. It found that the probe breaks the whole local loop (ML is left only on the two cascode drains and the probe's source, and no extracted coupling of ML reaches QB), that the loop needs the capacitor (16.3 degrees without it on the schematic at ff, -40 C, 0.3 V), and that every hold settles within 10 uV with no ring. It did not run the step bench, mismatch samples or the fault builds.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 7 22 17

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - M0
     - The helper's loop rang once the primitives were extracted
     - 1.7 degrees at 31.2 MHz at tt, 27 C, 1.65 V, and a 4.8 mV ring at 2.5 V.
     - high
     - Plan change D11.
     - Own row ``stable`` and the loop bench's ``helper_pm_deg``.
   * - M1
     - At 40855dc no bench held the follower at a fixed input, so neither netlist was held to the new row
     - ``signoff/opamp.toml`` had no bench that used ``opamp_prims.spice`` or ``nodeset_prims.inc``.
     - high
     - The stable bench (benches/stable.sch) holds both followers at the five levels, and our own row ``stable`` takes their greatest peak to peak.
     - Row ``stable`` at the nine conditions in the clean-clone CI run named in doc/opamp.md, and 6.00 mV at tt, 27 C with the capacitor taken out (doc/opamp.md).
   * - M2
     - The helper loop's margin was quoted above its worst
     - On the assembly at ss with wcs passives, 3.0 V, -40 C the loop keeps 55.2 degrees at 2.1 V, 54.6 at 2.5 V and 54.2 at 2.7 V (16.4 to 17.0 MHz), below the 55 to 66 degrees first quoted.
     - low
     - No row holds this loop. The loop bench prints its least margin at every condition, and doc/opamp.md quotes the worst of the run it names.
     - ``loop.helper_pm_deg`` in the clean-clone CI run named in doc/opamp.md.
   * - M3
     - The capacitor costs the main loop some margin where it is least
     - At ff, -40 C, 0.3 V the schematic's margin falls from 62.6 to 60.2 degrees and the crossing rises from 5.448 to 5.564 MHz. The assembly gives 59.9 degrees.
     - low
     - Accepted, 5 degrees above the row. The loop bench now reads the margin at every crossing.
     - ``spec:pm`` on the schematic in the clean-clone CI run named in doc/opamp.md.
   * - M4
     - The documents did not describe the change
     - doc/plan_changes.md had no D11, and doc/opamp.md listed no ``helper_cap``.
     - low
     - Both now do.
     - Reading of the documents.
   * - M5
     - The capacitor's dummy ring stopped an operating point
     - Found by the loop bench after the review. With twelve dummy units, whose cap_cmim internal nodes each hang on 55 mOhm, the loop bench's op at tt, 125 C, 2.1 V failed from the held nodesets. Without the ring, or with the capacitor's body emptied, it converged.
     - high
     - The helper capacitor, matched to nothing, has no dummy ring.
     - Loop bench at tt, 125 C in the clean-clone CI run named in doc/opamp.md.
   * - M6
     - The helper probe's operating point of the assembly failed at tt, 125 C
     - At 1.65 V the op of the extracted copy stopped at the internal node of a Miller cap_cmim unit, with rshunt at 1 TOhm, gmin at 1e-15 S or the default, and with or without itl1=1000.
     - medium
     - The probe's deck puts 10 GOhm on every net. The loop bench itself keeps 1 TOhm, which lowered the gain at tt, 125 C, 2.1 V by 0.44 dB when tried there.
     - ``loop.helper_pm_deg`` at tt, 125 C in the clean-clone CI run named in doc/opamp.md.
