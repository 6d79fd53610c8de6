# Ondril build: layouts, netlists and sign-off. Every output goes under build/.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIGS := signoff/primitives.toml signoff/opamp.toml

.PHONY: all cells signoff test bench-checks unit pending clean tables tables-check sizes sizes-check symbols symbols-check schematic

all: signoff

# sample cells and one cell per sizes entry, then their flat views for the geometry and rule checks
cells: $(wildcard layout/*.tcl) sizing/opamp_sizes.tcl
	mkdir -p build
	rm -rf build/cells build/flat
	$(MAGIC) < layout/cells.tcl > build/cells.log 2>&1 || { tail -n 20 build/cells.log; exit 1; }
	$(MAGIC) < layout/flatten.tcl > build/flatten.log 2>&1 || { tail -n 20 build/flatten.log; exit 1; }

# only a last line of SIGNOFF PASS is signed off; OPEN means every failure is pending
signoff: cells schematic
	@for config in $(CONFIGS); do \
		signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

unit:
	tclsh tests/all.tcl

pending:
	@echo "signoff/pending, items not met yet:"
	@cat signoff/pending

test: unit tables-check sizes-check signoff symbols-check bench-checks pending

clean:
	rm -rf build

# gm/ID tables: regenerated into build/ and compared with the committed ones
tables:
	tclsh tech/sweep.tcl -out tech/gmid -work build/sweep

tables-check:
	tclsh tech/sweep.tcl -out build/gmid -work build/sweep
	diff -r tech/gmid build/gmid > build/gmid.diff || { head -n 20 build/gmid.diff; echo "tech/gmid differs from a fresh sweep"; exit 1; }

# sizes and predictions from the committed tables, compared with the committed ones
sizes:
	tclsh sizing/opamp.tcl -sizes sizing/opamp_sizes.tcl -doc doc/sizing.md

sizes-check:
	mkdir -p build/sizing
	tclsh sizing/opamp.tcl -sizes build/sizing/opamp_sizes.tcl -doc build/sizing/sizing.md
	diff sizing/opamp_sizes.tcl build/sizing/opamp_sizes.tcl
	diff doc/sizing.md build/sizing/sizing.md

# xschem symbols of the opamp_ cells, typed from the .subckt lines in build/cells
symbols: cells
	tclsh schematic/symbols.tcl

symbols-check:
	tclsh schematic/symbols.tcl -check

# block schematics schematic/*.sch as subcircuits, testbenches benches/*.sch as decks
BLOCKS := $(patsubst schematic/%.sch,build/schematic/%.spice,$(wildcard schematic/*.sch))
BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))
SCHEMATIC_SOURCES := schematic/netlist.tcl $(wildcard schematic/*.sch schematic/*.sym schematic/*/*.sch schematic/*/*.sym)

schematic: $(BLOCKS) $(BENCHES) build/schematic/opamp_full.spice build/schematic/opamp_prims.spice build/benches/nodeset.inc

# the benches' nodesets and continuation fragments, from the netlists as built, so a
# fault's patched netlist gets its own
build/benches/nodeset.inc: build/schematic/opamp_full.spice build/schematic/opamp_prims.spice benches/nodeset.tcl tech/ngspice.tcl
	tclsh benches/nodeset.tcl -netlist $< -prims build/schematic/opamp_prims.spice -out $@ -work build/nodeset

# The amplifier assembled from its primitives as signoff extracts them, with a
# probe at the base-current helper's gate, for the benches that hold it beside
# the schematic
build/schematic/opamp_prims.spice: build/schematic/opamp_full.spice schematic/assemble.tcl
	@mkdir -p build/extracted
	@cells=$$(awk 'tolower($$1) == ".subckt" && $$2 ~ /^opamp_/ { print $$2 }' $<); \
	signoff extract signoff/primitives.toml $$cells > build/extract.log 2>&1 || { tail -n 20 build/extract.log; exit 1; }
	tclsh schematic/assemble.tcl -netlist $< -cells build/extracted -suffix _prims -probe -out $@

build/schematic/%.spice: schematic/%.sch $(SCHEMATIC_SOURCES)
	tclsh schematic/netlist.tcl -subckt $< $@

build/benches/%.spice: benches/%.sch $(SCHEMATIC_SOURCES) $(wildcard benches/*.sym)
	tclsh schematic/netlist.tcl $< $@

# amplifier netlist for the sign-off, opamp.spice followed by every primitive cell it calls.
# A call found neither among the .subckts of opamp.spice nor in build/cells stops the
# rule, to avoid handing on a file that only fails later inside the sign-off.
build/schematic/opamp_full.spice: build/schematic/opamp.spice $(wildcard build/cells/opamp_*.spice)
	@rm -f $@
	@called=$$(awk 'tolower($$1) ~ /^x/ { print $$NF }' $< | sort -u); \
	defined=$$(awk 'tolower($$1) == ".subckt" { print $$2 }' $<); \
	cells=""; \
	for cell in $$called; do \
		case " $$(echo $$defined) " in *" $$cell "*) continue ;; esac; \
		if [ ! -f build/cells/$$cell.spice ]; then \
			echo "$<: $$cell is neither a .subckt here nor a netlist build/cells/$$cell.spice (make cells)"; exit 1; \
		fi; \
		cells="$$cells build/cells/$$cell.spice"; \
	done; \
	{ echo "* opamp.spice and the primitive cells it calls, written by make from build/schematic and build/cells"; \
	  cat $<; \
	  for path in $$cells; do echo; cat $$path; done; } > $@.tmp && mv $@.tmp $@

# second simulations: the loop bench's figures on the schematic netlist, and the
# helper loop's margin broken at the mirror's base node on the extracted primitives
bench-checks: schematic
	tclsh benches/loop_check.tcl
	tclsh benches/helper_check.tcl
