# Cells that layout/cells.tcl draws and signoff/primitives.toml signs off (plain Tcl, no Magic needed)

namespace eval ondril::build {
    # drawing procedure of every generator name
    variable procedures {
        pair   ondril::pair::draw
        mirror ondril::mirror::draw
        device ondril::device::draw
        ring   ondril::ring::cell
        cmim   ondril::cmim::draw
        rppd   ondril::rppd::draw
        npn    ondril::npn::draw
    }

    # Sizes entries left out on purpose, with the reason printed in the build log
    variable deferred {
        trim_dac {its generator comes with the trim (pending row ondril:trim-dac-generator)}
    }
}

# sample cells
proc ondril::build::samples {} {
    return {
        pair_p_4      pair   {type p w 2.0 l 1.0 fingers 4 dummies 1 ring nwell ring_width 0.34}
        pair_p_3      pair   {type p w 2.0 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
        pair_p_1      pair   {type p w 2.0 l 1.0 fingers 1 dummies 1 ring nwell ring_width 0.34}
        pair_p_5      pair   {type p w 2.0 l 1.0 fingers 5 dummies 1 ring nwell ring_width 0.34}
        pair_n_1      pair   {type n w 2.0 l 1.0 fingers 1 dummies 1 ring psub ring_width 0.34}
        pair_n_3      pair   {type n w 2.0 l 1.0 fingers 3 dummies 2 ring psub ring_width 0.34}
        pair_n_5      pair   {type n w 2.0 l 1.0 fingers 5 dummies 1 ring psub ring_width 0.34}
        pair_p_w2345  pair   {type p w 2.345 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
        pair_n_gate_2 pair   {type n tie gate w 2.0 l 1.0 fingers 2 dummies 1 ring psub ring_width 0.34}
        pair_p_gate_3 pair   {type p tie gate w 2.0 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
        pair_n_w24    pair   {type n w 24.0 l 1.0 fingers 2 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to1 mirror {type n w 2.0 l 1.0 ratio 1 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to2 mirror {type n w 2.0 l 1.0 ratio 2 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to3 mirror {type n w 2.0 l 1.0 ratio 3 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to4 mirror {type n w 2.0 l 1.0 ratio 4 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to5 mirror {type n w 2.0 l 1.0 ratio 5 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to6 mirror {type n w 2.0 l 1.0 ratio 6 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to7 mirror {type n w 2.0 l 1.0 ratio 7 dummies 1 ring psub ring_width 0.34}
        mirror_n_1to8 mirror {type n w 2.0 l 1.0 ratio 8 dummies 1 ring psub ring_width 0.34}
        mirror_p_1to3 mirror {type p w 2.0 l 1.0 ratio 3 dummies 1 ring nwell ring_width 0.34}
        mirror_p_1to8 mirror {type p w 2.0 l 1.0 ratio 8 dummies 1 ring nwell ring_width 0.34}
        mirror_p_gate_1to4   mirror {type p split gate w 2.0 l 1.0 ratio 4 dummies 1 ring nwell ring_width 0.34}
        mirror_n_gate_1to3   mirror {type n split gate w 2.0 l 1.0 ratio 3 dummies 1 ring psub ring_width 0.34}
        mirror_n_source_1to2 mirror {type n split source w 2.0 l 1.0 ratio 2 dummies 1 ring psub ring_width 0.34}
        mirror_p_source_1to1 mirror {type p split source w 2.0 l 1.0 ratio 1 dummies 1 ring nwell ring_width 0.34}
        mirror_p_w24_1to2    mirror {type p w 24.0 l 1.0 ratio 2 dummies 1 ring nwell ring_width 0.34}
        device_n_1     device {type n w 2.0 l 1.0 units 1 dummies 1 ring psub ring_width 0.34}
        device_p_3     device {type p w 2.0 l 1.0 units 3 dummies 1 ring nwell ring_width 0.34}
        device_n_w24_2 device {type n w 24.0 l 1.0 units 2 dummies 1}
        ring_psub     ring   {kind psub width 0.34 net VSS device sg13_hv_nmos w 2.0 l 1.0}
        ring_nwell    ring   {kind nwell width 0.34 net NW device sg13_hv_pmos w 2.0 l 1.0}
        cmim_pair     cmim   {size 5.0 units {1 1} dummies 1}
        cmim_1to3     cmim   {size 5.0 units {1 3} dummies 1}
        rppd_pair     rppd   {w 1.0 l 4.0 segments 4 resistors 2 dummies 1 ring_width 0.34}
        rppd_ladder   rppd   {w 1.0 l 3.0 segments 4 resistors 4 dummies 1 ring_width 0.34}
        npn_ptat_1to8 npn    {
            rows 3 columns 3 assign AAAABAAAA
            devices {A {name Q8 collector C8 base B emitter E8} B {name Q1 collector C1 base B emitter E1}}
            ratio {{Q8 Q1 8}} substrate SUB ring_width 0.34
        }
        npn_pair_2x2  npn    {
            rows 2 columns 2 assign ABBA
            devices {A {name A collector CA base B emitter E} B {name B collector CB base B emitter E}}
            substrate SUB ring_width 0.34
        }
    }
}

# One cell opamp_ENTRY for each entry of the sizes dict, with the entry's keys
# but generator passed on unchanged
proc ondril::build::opamp_cells {sizes} {
    variable procedures
    variable deferred
    if {[catch {dict size $sizes}]} {
        error "ondril: the sizes are not a dict of entry names to parameters"
    }
    set cells {}
    dict for {entry params} $sizes {
        if {[dict exists $deferred $entry]} continue
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $entry]} {
            error "ondril: sizes entry '$entry' is no plain name, so it cannot name a cell"
        }
        if {[catch {dict exists $params generator} named] || !$named} {
            error "ondril: sizes entry $entry names no generator"
        }
        set generator [dict get $params generator]
        if {![dict exists $procedures $generator]} {
            error "ondril: sizes entry $entry names generator '$generator', which has no drawing procedure ([join [dict keys $procedures] {, }])"
        }
        lappend cells opamp_$entry $generator [dict remove $params generator]
    }
    return $cells
}

# Sample cells, then the sizes cells, as name generator parameters
proc ondril::build::cells {sizes} {
    set cells [ondril::build::samples]
    set names [lmap {name generator params} $cells {set name}]
    foreach {name generator params} [ondril::build::opamp_cells $sizes] {
        if {$name in $names} {
            error "ondril: cell $name is both a sample cell and a sizes entry"
        }
        lappend cells $name $generator $params
        lappend names $name
    }
    return $cells
}

proc ondril::build::names {cells} {
    return [lmap {name generator params} $cells {set name}]
}

# Sizes dict of a sizes file, read in an interpreter of its own so that the file
# sets nothing but ondril_sizes here
proc ondril::build::read_sizes {path} {
    if {![file readable $path]} {
        error "ondril: cannot read the sizes file $path"
    }
    set reader [interp create]
    try {
        $reader eval [list source $path]
        if {![$reader eval {info exists ondril_sizes}]} {
            error "ondril: $path sets no ondril_sizes"
        }
        return [$reader eval {set ondril_sizes}]
    } finally {
        interp delete $reader
    }
}
