# Ondril

Ondril is a library of matched-layout primitives drawn by Magic Tcl procedures on IHP SG13G2, and the trimmed precision op-amp for bridge-sensor readout that is built only from them. The kit's PCells draw one device at a time and know nothing of a matched pair, so our generators place the units, dummies, rings and straps themselves, and `check/geometry.tcl` measures centroid error, dummy ties and ring continuity from what Magic wrote. LVS alone cannot see a mirror whose fingers all sit on one side.

## Commands

| command | what it does |
|---|---|
| `make` | draws every primitive sample cell and one cell for every sizes entry, with their netlists, flattens and extracts them, netlists the amplifier's schematic and testbenches, and runs `signoff run` on every configuration (`signoff/primitives.toml`, then `signoff/opamp.toml`) |
| `make test` | runs our tcltest suite, regenerates the gm/ID tables and the sizes and fails where they differ from the committed ones, then runs the same build and sign-off, compares the committed symbols, runs the second simulations of the loop bench and of the helper loop, and prints `signoff/pending` |

Everything is written under `build/`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on `signoff/pending`, the list of what is not met yet.

## Tools

| tool | use |
|---|---|
| Magic 8.3 with the kit's tech file and device generators (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic`) | layout generators, flattening and extraction |
| netgen | LVS, called by `signoff` |
| KLayout | the kit's DRC deck, called by `signoff` |
| xschem 3.4 with the kit's xschemrc | the amplifier's schematic and its testbenches |
| ngspice 45 with the kit's `.spiceinit` | simulation |
| OpenVAF | the amplifier's Verilog-A model (later) |
| tclsh 8.6 with tcltest and tcllib | checks, sizing and tests |
| `signoff` | the project's sign-off (`signoff help`); its configurations are `signoff/*.toml` |

`.ci/run` installs tcllib from Debian where tclsh cannot load it, and stops with a message naming any tool that is missing.

## Layout

| path | contents |
|---|---|
| `tech/sweep.tcl` | gm/ID characterisation of sg13_hv_nmos, sg13_hv_pmos, npn13G2 and rppd at every corner, and the check of narrower and wider gates against the W 10 um tables (`width.tsv`), written to `tech/gmid/` (generated, committed) |
| `tech/ngspice.tcl` | one ngspice run in its own folder beside the kit's `.spiceinit`, shared by the sizing checks and the bench scripts |
| `tech/gmid.tcl` | table lookups by interpolation, and the width floor under which a gate is not sized from the tables |
| `sizing/opamp.tcl` | device sizes of the amplifier from the tables, written to `sizing/opamp_sizes.tcl` with predictions in `doc/sizing.md` (both generated, committed), stopping where a budget does not close. It solves the class-AB loop, predicts the raw offset of every matched group from the kit's mismatch libraries and the gain at three common modes |
| `sizing/subblocks.tcl` | ngspice runs of the class-AB stage, the output stage at 0.3 V and the npn13G2 mirror over 40 fixed seeds, whose figures `doc/sizing.md` shows beside the predictions |
| `layout/ondril.tcl` | shared procedures: units, painting, vias, port labels, kit unit devices, netlist and group files |
| `layout/ring.tcl` | substrate (`psub`) and n-well guard rings, and the tie strips that go between units taller than 20 um (LU.a, LU.b) |
| `layout/pair.tcl` | common-centroid pair in one ABBA row with dummies and a ring, tied at the source (ports DA DB GA GB S B) or at the gate for a cascode (DA DB G SA SB B) |
| `layout/mirror.tcl` | interdigitated 1:N current mirror in one row, reference units at the centre, with dummies and a ring; the output may have its own gate (split gate, ports DR DO GO S B) or both sides their own sources (split source, DR DO SR SO B) |
| `layout/device.tcl` | one transistor of 1 to 16 equal parallel units in a row with dummies and a ring, for the followers, current sources and diodes of the bias network (ports D G S B, a diode has D and G joined by the cell above) |
| `layout/cmim_array.tcl` | common-centroid array of cap_cmim units for one or two capacitors, with a ring of dummy units |
| `layout/rppd_array.tcl` | matched rppd resistors of 2 to 32 interleaved series segments in one row with dummies, Metal1 straps and a substrate ring |
| `layout/npn_array.tcl` | arrays of the kit's npn13G2 cell on one emitter grid, with side buses and a substrate ring |
| `layout/build_list.tcl` | the sample cells, and one cell `opamp_<entry>` for every entry of `sizing/opamp_sizes.tcl` but `trim_dac`, drawn by the generator that the entry names |
| `layout/cells.tcl` | draws the build list, run by Magic |
| `layout/signoff_lists.tcl` | writes the cell lists of `signoff/primitives.toml` from the build list (`-check` only compares); `tests/cell_lists.test` fails while they differ |
| `layout/flatten.tcl` | flat layout and flat extraction of every cell, for the geometry and rule checks |
| `check/geometry.tcl` | centroid error, untied dummies, ratio error and ring gaps, a command bench of `signoff` |
| `check/rules.tcl` | margins to LU.b and the wide-metal spacing rules, a command bench of `signoff` (the kit's DRC deck stays the verdict) |
| `check/vce.tcl` | the largest npn13G2 collector-emitter voltage of a bench run, read from the deck's netlist and the `vce_*.raw` files the supply, swing and step benches write, a post script of `signoff` |
| `schematic/symbols.tcl` | one xschem symbol for every `opamp_` cell, typed from the `.subckt` line of its netlist in `build/cells` (`-check` only compares, and `make symbols-check` fails while they differ) |
| `schematic/netlist.tcl` | netlists a schematic with the kit's xschemrc and `schematic/` on the library path, as a subcircuit (`-subckt`, for `schematic/*.sch`) or as a testbench deck (`benches/*.sch`), and fails on a missing symbol or schematic |
| `schematic/assemble.tcl` | the amplifier assembled from the primitives' extracted netlists (`build/schematic/opamp_prims.spice`, every subcircuit suffixed `_prims`), with a double-injection probe at the base-current helper's gate (`-probe`). The stable bench holds it beside the schematic through `benches/opamp_prims.sym`. With `-cells ""` each primitive keeps its own body, which gives a probe copy of the schematic |
| `schematic/primitives/` | the symbols of `schematic/symbols.tcl` (generated, committed), each a type=primitive subcircuit call whose body is the generator's netlist |
| `schematic/*.sch` | the amplifier (`opamp.sch`) and its four blocks, drawn on the primitive symbols, with their block symbols |
| `benches/` | the amplifier's testbenches (loop, supply, swing, noise, psrr, cmrange, step, stable) drawn in xschem around `opamp.sym`, which `make schematic` netlists to the decks in `build/benches/` that `signoff/opamp.toml` runs. `make schematic` also runs `nodeset.tcl`, which writes the starting voltages and the continuation fragments that every bench includes (`build/benches/nodeset.inc`, `settle_point.inc`, `settle_check.inc`) from the netlist as built, and the starting voltages of the extracted copy (`nodeset_prims.inc`) |
| `signoff/` | configurations, the locked limits files and `pending`. `crossings.toml` adds the corners run outside CI (doc/crossings.md) |
| `tests/` | tcltest files, `cases/` (inputs we write), `faults/` (deliberate-bug patches), `misses` (failing cases that stay in) |
| `benches/helper_probe.tcl` | the phase margin of the base-current helper's loop at every point that the loop bench held, on the primitives' extracted netlists (with `-schematic` also on the schematic), a post script of `signoff` |
| `benches/operating_point.tcl`, `benches/loop_check.tcl` | the operating point of every transistor group for `doc/opamp.md`, and the loop bench's figures against an open-loop run with inductor feedback (`make bench-checks`) |
| `benches/helper_check.tcl` | the helper loop's margin at tt, 27 C and 1.65 V on the extracted primitives, probed at the helper's gate and again with the loop broken at the mirror's base node (`make bench-checks`) |
| `doc/` | the amplifier (`opamp.md`), the sizing predictions, the plan changes and the design review table |
