# Changes to the plan

The plan of record is the architecture document and its design review. The changes below were made while the first primitives were built and while the cases of the second review of the plan were taken in. A reviewer who had no part in them was given the specification and these changes to hunt for faults, and its findings are in the design review table (design_review.rst).

## Primitives

| # | change | reason |
|---|---|---|
| P1 | An odd finger count is split into two halves of equal width as planned, but the requested w is rounded to 20 nm, not 10 nm, so each half is a multiple of 10 nm. An even count rounds w to 10 nm, and l is always rounded to 10 nm. The generator also reads back the gate that the kit drew and stops if it is not exactly the w and l asked for. | The kit's Magic generator centres each gate on its origin, so a half-width on the 5 nm grid is drawn 5 nm wider on each side. A request of 2.345 um gave halves of 1.175 um in the plan, and the kit drew 1.18 um. LVS still passed (0.4 % is inside its 1 %), so only a read-back can see it. |
| P2 | The centroid of a matched group is taken over the active area of each device kind: the gate for a MOS device, the body for a resistor, the plate for a capacitor, the emitter for an npn13G2. A group with no devices or no area fails the check instead of reporting zero. Resistor arrays use an even number of segments per resistor in a point-symmetric order. | A centroid by gate area alone would skip resistor, capacitor and npn13G2 groups and report 0 (second review, case 5). Only the MOS part is built so far. The resistor and capacitor parts come with their generators. |
| P3 | A guard ring's tap band is at least 0.32 um wide (default 0.34 um). | Magic grows the thick-oxide marker 0.27 um around high-voltage diffusion, so a 0.3 um band gives 0.84 um of marker against the 0.86 um of TGO.f. The kit's DRC deck under `signoff` reported it on every ring. |
| P4 | The sample cells `ring_psub` and `ring_nwell` each enclose one unit device (sg13_hv_nmos and sg13_hv_pmos) whose bulk is the ring's net. | A cell with no device cannot be compared by LVS (`signoff` refuses a schematic that holds no device), and a ring guards a device in every real use. |
| P5 | In the geometry check a device belongs to a matched group when one of its diffusion terminals is on the group's drain net, and it is a dummy when both are on the rail. A device that is neither fails the check. A ring is the tap diffusion inside the band that the generator declares. It is closed when a flood fill from outside cannot reach the enclosed box, and otherwise its gap count is the number of pieces that the band breaks into. | The plan names the figures but not how a device is assigned or how gaps are counted. |

## Amplifier benches

These rules come from the second review of the plan. The benches are not built yet, so each rule stands here and in the reason of its pending row until the bench exists.

| # | change | reason |
|---|---|---|
| A1 | The step bench also ramps VDD from 0 V with every node discharged, once fast (10 us) and once slow (10 ms), at all nine conditions. Its Vce figure includes the ramps, and the bench fails when the follower has not settled by the end of the ramp. | The PTAT core has a stable zero-current state, and an operating point can land on the live solution even when the start-up branch is too weak. The tail can also charge the folding nodes before the npn13G2 mirror has base drive (second review, case 1). |
| A2 | The step bench includes 0.3 V to 3.0 V steps with 10 ns edges in both directions, through the pair handover, and reports the worst Vce over them. A folding-node clamp is added if a step passes 1.5 V. | The PMOS pair's common source must discharge through one folding node on a falling full-range step, which a 1 V step around mid-supply never shows (second review, case 2). |
| A3 | Every bench drives TRIM highs at 1.08 V, the lowest level of the 1.2 V supply (1.2 V less 10 %), and lows at 0 V. The supply current is the worst over codes 0, 32 and 63. The trim inputs get a level-sensing input stage, which is in the block table and the current budget. | A DAC whose inputs only read 3.3 V logic passes every row when the bench drives TRIM to VDD, and an input stage skewed to read 1.2 V draws static current at code 63 (second review, case 3). |
| A4 | The CMRR bench runs 40 fixed-seed mismatch samples, trims each with the binary search at mid-supply, then sweeps the common mode through the handover and reports the worst. Where the NMOS pair's own offset still breaks 75 dB, the NMOS pair gets a trim of its own or the row stays printed as unmet under the pending rules. | The single trim nulls the PMOS pair only, and a nominal bench has no offset step between the pairs to see (second review, case 4). |
