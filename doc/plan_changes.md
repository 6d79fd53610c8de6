# Changes to the plan

The plan of record is the architecture document and its design review. The changes below were made while the first primitives were built and while the cases of the second review of the plan were taken in. A reviewer who had no part in them was given the specification and these changes to hunt for faults, and its findings are in the design review table (design_review.rst).

## Primitives

| # | change | reason |
|---|---|---|
| P1 | An odd finger count is split into two halves of equal width as planned, but the requested w is rounded to 20 nm, not 10 nm, so each half is a multiple of 10 nm. An even count rounds w to 10 nm, and l is always rounded to 10 nm. A rounded request is written into the cell's netlist and the build log. The generator also reads back the gate that the kit drew and stops if it is not exactly the w and l asked for. The sizing script will write every w and l on these grids, and a build check will compare each primitive netlist with the sizes file exactly. | The kit's Magic generator centres each gate on its origin, so a half-width on the 5 nm grid is drawn 5 nm wider on each side. A request of 2.345 um gave halves of 1.175 um in the plan, and the kit drew 1.18 um. LVS still passed (0.4 % is inside its 1 %), so only a read-back can see it. Rounding itself is invisible to LVS too (review finding C7), which is why the sizes must already lie on the grid. |
| P2 | The centroid of a matched group is taken over the active area of each device kind: the gate for a MOS device, the body for a resistor, the plate for a capacitor, the emitter for an npn13G2. A group with no devices or no area fails the check instead of reporting zero. Resistor arrays use an even number of segments per resistor in a point-symmetric order. In the flat layout these areas are the gate layer, `ppolyres`, `mimcap` with `mimcapcontact`, and `gemitterc` found inside the `pbase` piece that holds the extraction's marker. | A centroid by gate area alone would skip resistor, capacitor and npn13G2 groups and report 0 (second review, case 5). |
| P3 | A guard ring's tap band is at least 0.32 um wide (default 0.34 um). | Magic grows the thick-oxide marker 0.27 um around high-voltage diffusion, so a 0.3 um band gives 0.84 um of marker against the 0.86 um of TGO.f. The kit's DRC deck under `signoff` reported it on every ring. |
| P4 | The sample cells `ring_psub` and `ring_nwell` each enclose one unit device (sg13_hv_nmos and sg13_hv_pmos) whose bulk is the ring's net. | A cell with no device cannot be compared by LVS (`signoff` refuses a schematic that holds no device), and a ring guards a device in every real use. |
| P5 | In the geometry check a device belongs to a matched group when one of its diffusion terminals is on the group's drain net, and it is a dummy when both are on the rail. A device that is neither fails the check. A ring is the tap diffusion of the declared kind inside the band that the generator declares. It is closed when a flood fill from outside cannot reach the enclosed box. Otherwise its gap count is the number of pieces that the band breaks into, and at least 1, so a band with no tap of its kind counts as a gap. Inside the amplifier the groups of a primitive are taken from that primitive instance's own devices, from a hierarchical extraction, before the drain-net rule is applied. Resistor segments are assigned by the series chain between their two declared ends, capacitor units by their top plate and npn13G2 units by their collector. Magic leaves the npn13G2 emitter unconnected in its own extraction, so the emitter is left out when the check compares its devices with the signed-off netlist, and the nodes between rppd segments are compared as unnamed. | The plan names the figures but not how a device is assigned or how gaps are counted. Net names alone would pull the NMOS cascodes on the folding nodes into the input pair's groups (review finding C4), and series segments have no diffusion terminal (C5). |
| P6 | The ratioed mirror takes no count of reference units. Every unit is drawn at the requested w. An even N puts one reference unit in the middle of N outputs (`OOROO` for 1:4), and an odd N puts two reference units in the middle of 2N outputs (`OOORROOO` for 1:3). The cell's .groups file declares `ratio OUT REF N`, and the geometry check reports `ratio_err`, the size of the difference between the counted OUT units over the counted REF units and N. A ratio may also be a fraction P/Q, which the capacitor arrays use. A run in which no cell declares a ratio prints no `ratio_err` line at all. | A row that is symmetric about a single reference unit needs an even output count, so the reference count follows from N and a separate parameter could only add cases that cannot be centred. A zero printed for a run without a mirror would pass the ratio row with nothing measured. A signed figure would let a mirror that is short of output units meet the row's max of 0 by being negative, because `signoff` takes our own figures as printed. |
| P7 | The cap_cmim array draws one or two capacitors from a list of unit counts. When both counts are odd, both are doubled (1:1 is drawn as 2:2 and 1:3 as 2:6), and the build log says so. The active units fill an R by C grid with no spare cell, every capacitor's units in point-symmetric pairs and an odd count's last unit in the centre. The dummy units' top plates are tied to the common bottom plate (BOT) through TopVia1 beside each dummy. The sample cells `cmim_pair` and `cmim_1to3` have no substrate ring. | Only one capacitor can hold the centre unit, so two odd counts can never share the array centre. Each channel between columns carries one TopMetal1 track per capacitor, A units reaching left and B units right, so no track crosses another. A third capacitor would need a second routing layer over the plates. Both plates are on Metal5 and TopMetal1 with no active device under them, so a ring would guard nothing. |

## Amplifier benches

These rules come from the second review of the plan. A1 and A2 are built in the step bench (benches/step.sch). A3 and A4 wait for the trim DAC and the CMRR bench, so each stands here and in the reason of its pending row until that bench exists.

| # | change | reason |
|---|---|---|
| A1 | The step bench also ramps VDD from 0 V with every node discharged, once fast (10 us) and once slow (10 ms), at all nine conditions. A worst-case leakage sink is placed on the PTAT core's collapse node during the ramps. Start-up is judged on the slow ramp by the core current at its end as well as by the follower settling, and the bench fails on either. Its Vce figure includes the ramps. A fault `ptat_startup_removed` takes the start-up branch out and must fail the start-up row of our configuration (`spec:startup/schematic`, the follower's error at the end of the slow ramp), since a dead core shows in the output and not in any Vce. | The PTAT core has a stable zero-current state, and an operating point can land on the live solution even when the start-up branch is too weak. The tail can also charge the folding nodes before the npn13G2 mirror has base drive (second review, case 1). A fast ramp alone starts even a core with no start-up branch (review finding C1). |
| A2 | The step bench includes 0.3 V to 3.0 V steps with 10 ns edges in both directions, through the pair handover, and reports the worst Vce over them. A folding-node clamp is added if a step passes 1.5 V. | The PMOS pair's common source must discharge through one folding node on a falling full-range step, which a 1 V step around mid-supply never shows (second review, case 2). |
| A3 | Every bench drives TRIM highs at 1.08 V, the lowest level of the 1.2 V supply (1.2 V less 10 %), and lows at 0 V. The supply current is the worst over codes 0, 32 and 63. The trim inputs get a level-sensing input stage, which is in the block table and the current budget. One case of the supply bench drives TRIM at 3.3 V to show that the inputs tolerate it. | A DAC whose inputs only read 3.3 V logic passes every row when the bench drives TRIM to VDD, and an input stage skewed to read 1.2 V draws static current at code 63 (second review, case 3). |
| A4 | The CMRR bench runs 40 fixed-seed mismatch samples. Each is trimmed with the binary search of the PMOS trim at 1.65 V and, where the NMOS pair has a trim of its own, with a second search at 3.0 V in the same run. A second search that ends at code 0 or 63 fails the sample. The bench then sweeps the common mode through the handover. The figure is defined once in the bench, with its sweep points, and the datasheet quotes that definition. Where the NMOS pair's own offset still breaks 75 dB, the row stays printed as unmet under the pending rules. | The single trim nulls the PMOS pair only, and a nominal bench has no offset step between the pairs to see (second review, case 4). At 1.65 V the NMOS pair carries no tail, so a second trim searched there never moves (review finding C2), and the same offset step reads 83 dB or 54 dB depending on the sweep points (C3). |

## Sizing repaired

These changes came from repairing the sizing against findings E1 to E7 of the review of the sizing and the primitives. The figures quoted are from `tclsh sizing/opamp.tcl` at the commit that holds them, and doc/sizing.md lists them at every condition.

| # | change | reason |
|---|---|---|
| R1 | The pair takes `tie gate` (one gate, separate sources) for the PMOS and NMOS cascodes, and the mirror takes `split gate` (an output device with its own gate beside its diode-connected replica) and `split source` (a floating class-AB device with its own source beside its replica). The top sources are a pair whose gates are joined in the schematic, and the NMOS pair's tail is a mirror of its own (`tail_n`). | The cascodes' sources are the folding nodes, so a common-source pair would short them. An output device shares only its source with its replica, and a floating class-AB device only its gate. A 1:1 mirror as top source diode-connects one branch. |
| R2 | The budget row "bias distribution and class-AB bias, 8 uA PTAT" becomes 4 uA of PTAT bias distribution and two class-AB replica stacks of 3.4 uA each at tt, 27 C, whose current is the mean of the PTAT and flat currents. The output quiescent current is the class-AB loop's solved value, not a branch of its own. A TRIM input stage of 1.2 uA flat is added. The top sources stay at 2 x 17 uA. | With the replicas 1:1 the loop gave 0.15 uA of quiescent current (E2). In weak inversion the loop sets Iq near N M Ir squared over the floating current, so a replica current between PTAT and flat keeps Iq at 30.5 to 43.6 uA over the nine conditions while the floating current is PTAT. The total stays at 141.5 uA at ff, 125 C. |
| R3 | The output devices are 8 times their replicas and the floating class-AB devices 4 times theirs. The output devices are sized for a gm/ID of 8 at 36 uA at tt, 27 C, the NMOS one at L = 4 um and the PMOS one at L = 1 um, and every unit is held at the tables' 9 um width floor, which sets both output devices' width (72 um). | The NMOS output device's gate at rest is the ceiling of the bottom stack (npn13G2 Vce, degeneration and cascode Vdsat). A wide, weakly inverted device (E3's fix as first planned) leaves it near 0.52 V at ff, 125 C, and the stack does not fit. At 0.3 V common mode the NMOS output device then runs near its Vdsat, so the output stage's gain falls to 3.9 to 9.8, and the first stage's gain carries the row. |
| R4 | The NMOS cascode gate is biased from a replica of the NMOS output device, so the folding nodes sit 50 mV above the cascode's Vdsat under the NMOS output device's gate at rest, not at a fixed 0.5 V. The PMOS cascode gets its Vdsat and 50 mV in the same way, and the top source the rest of the PMOS output device's Vsg. | The hv NMOS gate voltage at ff, 125 C is about 0.3 V lower than at ss, -40 C, and a fixed folding level either starves the cascode hot or the npn13G2 cold (the margin was 0.053 V at ff, 125 C). Tracking the output device holds the cascode margin at rest everywhere and leaves the npn13G2 Vce at 0.33 V or more. With the follower at 3.0 V the NMOS output gate falls, and the margin there is 41 mV, which the sizing checks. |
| R5 | The npn13G2 folding mirror has 64 units a side, each its own instance, on an 8 by 16 array in alternating ABBA and BAAB rows, with 0.11 V of degeneration at tt, 27 C in rppd resistors 4 um wide. | Every npn13G2 instance draws its own 10 % emitter area (E1), and the degeneration is held to 0.15 V at 125 C by the stack of R4, so only the unit count is left to average the mismatch. The predicted raw offset is 0.55 to 0.91 mV one sigma, which the trim range covers 3.77 times or more. |
| R6 | The PMOS input pair is 8 fingers of 62.5 um at L = 4 um (2,000 um2 a side, was 8,000), and the NMOS pair is sized for the PMOS pair's gm/ID at the same current rather than given a scaled tail. | The same W/L keeps gm/ID, so gm1, Cc and the offset barely move, while the pair's area falls by 12,000 um2 (E6). Matching gm/ID in the table gives equal gm without a tail ratio that no 1:N mirror can draw. The ends then match within a few %, but at the handover both pairs run in moderate inversion on half the tail, and the gm spread reads 17 to 19 %, so the 15 % stretch row stays unmet, as do the area and 0.1 to 10 Hz noise rows. |
| R7 | The sizing stops where the trim range covers less than 3.5 times the predicted raw sigma at any condition. The step target stays at 105 uV. | A step target of 112 uV was tried first and left 2 % to the 120 uV limit (review finding F2), while 105 uV already covers 3.77 sigma. |

## Amplifier as drawn

These changes came from bringing up the amplifier at transistor level, on the schematic that signoff/opamp.toml holds to the specification. The figures quoted are from `signoff sim signoff/opamp.toml BENCH --corner tt --schematic` at the commit that holds them, unless another run is named.

| # | change | reason |
|---|---|---|
| D1 | The bias network is drawn from single devices (the `device` generator) and one gate-tied pair, in 1 uA units of the PTAT mirror at tt, 27 C. An NMOS PTAT reference feeds the tail reference (2 uA), the top-source reference (1 uA into a diode of one top-source finger at about 1/4.25 of its current) and the sinks of the helper, the cascode-gate replicas and the class-AB replica stacks. The budget row for bias becomes 7.7 uA PTAT and 2.2 uA flat. | Every bias current needs its own drain, which a pair or a mirror cannot give without a spare reference unit. |
| D2 | The Miller capacitance is split into two equal halves, one from OUT to each output gate, each through its own nulling resistor of twice the single-capacitor value. Cc is sized for a 2.6 MHz hand-model crossing at ss, wcs, 125 C (6.6 pF at tt), while the sizing still stops under 2.3 MHz. | With one capacitor on the NMOS gate, the PMOS output device sits outside the Miller loop when it carries the load at 3.0 V common mode, and the loop crossed at 11 MHz with a negative phase margin there. With the split, the loop crosses 2.7 to 5.2 MHz at tt, 27 C, with 62.5 degrees at 1.65 V but 53.6 degrees at 0.3 V, and the margin at 0.3 V misses 55 degrees at five conditions (review G2, still open). The loop bench crosses about a fifth below gm1 / 2 pi Cc, so Cc is sized for 2.6 MHz to stay above 2 MHz. |
| D3 | There is no separate common-mode tracker. The handover switch (a PMOS pair with both halves in parallel, L = 2 um) senses the PMOS pair's common source against the PMOS cascode gate, and the tail moves to the NMOS pair's mirror when the common source rises above it. The 3 uA tracker branch is removed from the budget. | The common source already follows the input common mode at one Vsg above it. A tracker whose output sits a Vsg above the common mode cannot drive a PMOS switch within the supply. At L = 2 um the handover is half done at 1.95 V at tt, 27 C and near 2.2 V at 125 C, and the switch carries about 0.03 uA at 1.65 V there. It moves to 1.59 V at ss, -40 C (review G3). |
| D4 | The cascode gates come from replicas of the output devices. The NMOS cascode gate is one NMOS-output unit pair at 1 uA (about a twentieth of the output device's density at rest) under a diode of the cascode's own L. The PMOS cascode gate is nine PMOS-output units at 1 uA above a diode at the PMOS cascode's density, and it is also the handover switch's gate. | This is plan change R4 as built. At tt, 27 C it leaves the NMOS cascode 0.21 V and the PMOS cascode 0.24 V of Vds, and the npn13G2 0.46 V of Vce. |
| D5 | The base-current helper is fed through a PMOS limit of two PTAT units, and sinks one unit. | With the helper's drain on VDD, the mirror has a second stable state: the folding mirror saturated, the helper sourcing over 100 uA into the bases, and the output stuck low. The limit removes it. |
| D6 | The start-up branch is a 0.5/100 um PMOS trickle, a detector on the npn13G2 base that pulls the trickle node low once the core conducts, and an injector on the PMOS mirror's diode. | The detector on the NMOS reference gate left the operating point unable to converge at 125 C. On the base it converges, and the trickle draws 0.35 to 0.5 uA. |
| D7 | The npn13G2 netlists switch self-heating off (`selft=0`), and every bench starts its operating point from the nodesets in benches/nodeset.inc, with `rshunt=1e12`. | With self-heating on, the operating point of the whole amplifier failed to converge at -40 C and 125 C (the kit's thermal limiting function receives NaN). Each unit dissipates under 1 uW, a few mK. The nodesets come from continuation runs at tt, in temperature and common mode (benches/nodeset.tcl). The extracted netlist will not carry `selft=0`, which the layout issue must take up. |
| D8 | The flat reference is a Vbe over rppd current through a follower gated by the PTAT core's NMOS gate, plus a PTAT part from the NMOS reference, summed in a PMOS diode. | The follower's source sits near the npn13G2 base, so no amplifier is needed. It runs at a quarter of the core device's current, so its source sits about 40 mV above Vbe, which the PTAT part absorbs. |
| D9 | The NMOS output device and its cascode-gate replica (`ncas_replica`) go from L = 4 um to L = 2 um, and the sizing's floor on the folding npn13G2 Vce at rest goes from 0.3 V to 0.25 V. The nulling resistors follow from the sizing's own rule, which still puts the zero on the output pole at rest, and come out 20 % smaller (43.37 um segments instead of 53.76 um), because gm2 at rest rises from 0.742 to 0.920 mS. | Review G2. At 0.3 V common mode the NMOS output device carries the load current, gm2 rises, the output pole moves above the nulling zero, and the loop crosses at 4 to 4.6 MHz. There the pole of the nulling resistor with the large L = 4 um output gate took the margin down to 47.8 degrees (ff, -40 C). A study on the signoff loop decks with edited cell netlists gave 62.9 degrees at worst with this change, with the crossing at 1.65 V unchanged (2.54 MHz at ss, 27 C). The folding nodes sit about 80 mV lower, so the simulated npn13G2 Vce at rest falls from 0.306 V to 0.277 V at ff, 125 C, and the hand model gives 0.255 V. Its Vbc stays under 0.25 V forward, where the base-collector junction carries nothing that matters. Less degeneration or an L between 2 and 4 um did not close the margin (the tables hold only 2 and 4 um). |
| D10 | Each folding node gets a clamp: an sg13_hv_pmos of 4/1 um (`fold_clamp`) with its source and n-well on the folding node, its gate on that side's npn13G2 emitter and its drain on VSS. Its Vsg is the npn13G2 Vce, and it sinks 20 uA at a Vce of 1.14 V (ff, 125 C) to 1.28 V (ss, -40 C). At rest that is 0.27 to 0.63 V over the common-mode points, below its threshold. It leaks about 12 nA a side at ff, 125 C and 1.65 V and up to 66 nA at 3.1 V, where the NMOS pair has the tail and the npn13G2 current halves. That leakage costs 1.2 to 1.9 dB of gain at 3.0 and 3.1 V when hot, and its mismatch shifts the offset by about 5 uV a sigma at ff, 125 C and 1.65 V, which the trim at 27 C does not see (review of D10, K1 and K3). | On a 10 us VDD ramp the pair's tail comes up several microseconds before the top sources, whose 3,200 um2 of gate the 1 uA top reference must pull down against the ramp. The NMOS pair takes the tail through the handover switch and pulls TA and TB to ground, the cascodes and the base-current helper lose their current, the npn13G2 mirror has no base drive, and the PMOS pair charges both folding nodes to the common source. Without clamps an npn13G2 reached 2.2 to 2.8 V of Vce for about 4 us at all nine conditions, and 3.0 V on a 1 us ramp at 125 C (hand decks of the step bench on the schematic, and the review of D10). With them the step bench gives 1.16 V at worst over both ramps and all its steps (ss, 125 C, in the run at 533922f). |
| D11 | A capacitor of four 10 um cap_cmim units (`helper_cap`, about 0.6 pF) is placed across the base-current helper, with its top plate on the helper's gate ML and its bottom plate on the helper's source QB. It is matched to nothing and has no dummy ring. | The helper loop runs from ML through the helper follower into the 128 npn13G2 bases at QB, through QA's collector FL and back up the NMOS cascode to ML. It crossed near 30 MHz with 11 degrees of margin on the schematic and with 2 to 5 degrees, below zero at some points, on the primitives' extracted netlists, where the follower rang by a few millivolts at 10 to 30 MHz above the handover. The pole at QB, the bases' capacitance on a 1 uA follower, sat just under that crossing. Above the pole the capacitor carries ML to QB itself. More helper current would have moved the pole up, but the supply current has 1.3 uA left at ff, 125 C. With an ideal capacitor from the helper's gate to QB, 0.3 pF gave 40 degrees and 0.5 pF 50 degrees at ss, -40 C, 2.9 V on the extracted primitives, so four units were drawn. A ring of twelve dummy units stopped the loop bench's operating point at tt, 125 C, 2.1 V (review M5). In the clean-clone run of 43ca79e the helper's loop on the extracted primitives keeps 54.0 degrees at worst (ss, -40 C, 3.0 V), the main loop 60.2 degrees at its worst crossing (ff, -40 C, 0.3 V, against 62.5 degrees before), and the follower holds every level within 0.2 uV peak to peak on both netlists. |
