# The build list from the sizes file, and the cell lists of signoff/primitives.toml against it

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout build_list.tcl]
source [file join $root layout signoff_lists.tcl]

proc config_text {} {
    set in [open [file join $::root signoff primitives.toml]]
    set text [read $in]
    close $in
    return $text
}

proc expected_names {} {
    set sizes [ondril::build::read_sizes [file join $::root sizing opamp_sizes.tcl]]
    return [ondril::build::names [ondril::build::cells $sizes]]
}

# the committed configuration

test committed-lists {every cell list of signoff/primitives.toml names exactly the cells that layout/cells.tcl draws} -body {
    set lines [ondril::lists::differences [config_text] signoff/primitives.toml [expected_names]]
    if {[llength $lines]} {
        error "[join $lines \n]\nrun tclsh layout/signoff_lists.tcl to rewrite the lists"
    }
    set lines
} -result {}

test committed-lists-found {the library and both benches have their lists} -body {
    lmap entry [ondril::lists::found [config_text] signoff/primitives.toml] {lindex $entry 0}
} -result {library.cells geometry.command geometry.cell rules.command rules.cell}

test committed-every-entry {every sizes entry but trim_dac has its opamp_ cell in the list} -body {
    set sizes [ondril::build::read_sizes [file join $root sizing opamp_sizes.tcl]]
    set names [expected_names]
    set missing {}
    foreach entry [dict keys $sizes] {
        if {$entry ne "trim_dac" && "opamp_$entry" ni $names} { lappend missing $entry }
    }
    list $missing [expr {"opamp_trim_dac" in $names}]
} -result {{} 0}

# the build list

set sample {
    input_p  {generator pair type p tie source w 125.0 l 8 fingers 8 dummies 2 ring nwell ring_width 0.34}
    tail     {generator mirror type p split none w 11.26 l 4 ratio 7 dummies 1 ring nwell ring_width 0.34}
    trim_dac {generator dac type n w 0.3 l 8 bits 6 lsb_a 1.386e-08}
}

test build-opamp-cells {each entry becomes opamp_ENTRY with its generator's keys unchanged, trim_dac left out} -body {
    ondril::build::opamp_cells $sample
} -result {opamp_input_p pair {type p tie source w 125.0 l 8 fingers 8 dummies 2 ring nwell ring_width 0.34} opamp_tail mirror {type p split none w 11.26 l 4 ratio 7 dummies 1 ring nwell ring_width 0.34}}

test build-unknown-generator {an entry whose generator has no drawing procedure stops the build and is named} -body {
    ondril::build::opamp_cells {bias_dac {generator dac bits 4}}
} -returnCodes error -result {ondril: sizes entry bias_dac names generator 'dac', which has no drawing procedure (pair, mirror, device, ring, cmim, rppd, npn)}

test build-no-generator {an entry without a generator stops the build and is named} -body {
    ondril::build::opamp_cells {input_p {type p w 125.0}}
} -returnCodes error -result {ondril: sizes entry input_p names no generator}

test build-entry-not-dict {an entry whose parameters are no dict is refused by name} -body {
    ondril::build::opamp_cells {input_p {generator pair type}}
} -returnCodes error -result {ondril: sizes entry input_p names no generator}

test build-sizes-not-dict {sizes that are no dict are refused} -body {
    ondril::build::opamp_cells {input_p}
} -returnCodes error -result {ondril: the sizes are not a dict of entry names to parameters}

test build-bad-name {an entry name that cannot name a cell is refused} -body {
    ondril::build::opamp_cells {{input p} {generator pair}}
} -returnCodes error -result {ondril: sizes entry 'input p' is no plain name, so it cannot name a cell}

test build-samples-first {the samples come first, then the sizes cells in the file's order} -body {
    set names [ondril::build::names [ondril::build::cells $sample]]
    list [lindex $names 0] [lrange $names end-2 end] [llength $names]
} -result {pair_p_4 {npn_pair_2x2 opamp_input_p opamp_tail} 39}

test build-read-missing {a missing sizes file is refused} -body {
    ondril::build::read_sizes [file join [temporaryDirectory] nothing_here.tcl]
} -returnCodes error -match glob -result {ondril: cannot read the sizes file *nothing_here.tcl}

test build-read-no-variable {a sizes file that sets no ondril_sizes is refused} -body {
    ondril::build::read_sizes [makeFile {set sizes {}} other_sizes.tcl]
} -returnCodes error -match glob -result {ondril: *other_sizes.tcl sets no ondril_sizes}

test build-read-garbled {a sizes file that is no Tcl fails} -body {
    ondril::build::read_sizes [makeFile "set ondril_sizes \{" garbled_sizes.tcl]
} -returnCodes error -match glob -result {*missing close-brace*}

test build-read-isolated {reading the sizes leaves no variable behind here} -body {
    ondril::build::read_sizes [makeFile {set ondril_sizes {a {generator pair}}; set stray 1} iso_sizes.tcl]
    list [info exists ::ondril_sizes] [info exists ::stray]
} -result {0 0}

# the list reader and writer

set good {include = "signoff/primitives.limits.toml"

[library]
cells = ["a", "b"]
layout = "build/cells/{cell}.mag"

[[bench]]
name = "geometry"
command = "tclsh check/geometry.tcl -netlist $SIGNOFF_NETLIST -dir build/flat a b"
cell = ["a", "b"]
no_corners = "drawn"
}

test lists-match {lists equal to the build list give no difference} -body {
    ondril::lists::differences $good cfg {a b}
} -result {}

test lists-missing {a cell of the build list that a list lacks is reported for every list} -body {
    ondril::lists::differences $good cfg {a b c}
} -result {{cfg:4: library.cells lacks c} {cfg:9: geometry.command lacks c} {cfg:10: geometry.cell lacks c}}

test lists-extra {a listed cell that the build list does not have is reported} -body {
    ondril::lists::differences $good cfg {a}
} -result {{cfg:4: library.cells has b that the build list does not} {cfg:9: geometry.command has b that the build list does not} {cfg:10: geometry.cell has b that the build list does not}}

test lists-order {the same cells in another order are a difference} -body {
    ondril::lists::differences $good cfg {b a}
} -result {{cfg:4: library.cells is in another order} {cfg:9: geometry.command is in another order} {cfg:10: geometry.cell is in another order}}

test lists-one-list-off {a difference in the command alone is found} -body {
    set text [string map {"-dir build/flat a b" "-dir build/flat a"} $good]
    ondril::lists::differences $text cfg {a b}
} -result {{cfg:9: geometry.command lacks b}}

test lists-no-library {a configuration without library cells fails} -body {
    ondril::lists::found [string map {{cells = ["a", "b"]} {}} $good] cfg
} -returnCodes error -result {cfg: no cells list under [library]}

test lists-garbled {a list item that is no string fails} -body {
    ondril::lists::found [string map {{cells = ["a", "b"]} {cells = ["a", b]}} $good] cfg
} -returnCodes error -result {cfg:4: cannot read list item 'b'}

test lists-split-line {a list that runs over lines fails instead of being half read} -body {
    ondril::lists::found [string map {{cells = ["a", "b"]} "cells = \[\"a\",\n\"b\"\]"} $good] cfg
} -returnCodes error -result {cfg:4: expected a one-line list of strings, not ["a",}

test lists-bench-no-cell {a bench with a command but no cell list fails} -body {
    ondril::lists::found [string map {{cell = ["a", "b"]} {}} $good] cfg
} -returnCodes error -result {cfg: bench geometry has a command but no cell list}

test lists-bench-other-command {a bench command that runs no check script fails} -body {
    ondril::lists::found [string map {{tclsh check/geometry.tcl} {python3 bench.py}} $good] cfg
} -returnCodes error -match glob -result {cfg:9: bench command does not run a check script: *}

test lists-rewrite {the writer sets every list and keeps the rest, and the result reads back equal} -body {
    set text [ondril::lists::rewrite $good cfg {a c}]
    list [ondril::lists::differences $text cfg {a c}] [lindex [split $text \n] 3] [lindex [split $text \n] 8] \
        [string equal [string map {{"a", "c"} {"a", "b"}} [string map {"flat a c" "flat a b"} $text]] $good]
} -result {{} {cells = ["a", "c"]} {command = "tclsh check/geometry.tcl -netlist $SIGNOFF_NETLIST -dir build/flat a c"} 1}

cleanupTests
