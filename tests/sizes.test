# Sizes entries through their generators' checks, unknown keys, tie and split options, without Magic

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {ondril ring pair mirror device cmim_array rppd_array npn_array build_list} {
    source [file join $root layout $part.tcl]
}

set checks {
    pair   ondril::pair::check
    mirror ondril::mirror::check
    device ondril::device::check
    ring   ondril::ring::check
    cmim   ondril::cmim::check
    rppd   ondril::rppd::check
    npn    ondril::npn::check
}

# every entry of the committed sizes

# trim_dac names generator dac, which is not written yet
set skipped {
    trim_dac {its generator comes with the trim (pending row ondril:trim-dac-generator)}
}
testConstraint dacGenerator 0

set sizes [ondril::build::read_sizes [file join $root sizing opamp_sizes.tcl]]

test sizes-read {the sizes file gives entries, each naming its generator} -body {
    set bad {}
    dict for {entry params} $sizes {
        if {![dict exists $params generator]} { lappend bad $entry }
    }
    list [expr {[dict size $sizes] > 0}] $bad
} -result {1 {}}

dict for {entry params} $sizes {
    if {[dict exists $skipped $entry]} {
        puts "sizes-$entry skipped: [dict get $skipped $entry]"
        test sizes-$entry "$entry is skipped: [dict get $skipped $entry]" -constraints dacGenerator -body {}
        continue
    }
    test sizes-$entry "$entry passes the check of its generator" -body {
        set generator [dict get $params generator]
        if {![dict exists $checks $generator]} {
            error "entry $entry names generator $generator, which has no check"
        }
        set checked [[dict get $checks $generator] [dict remove $params generator]]
        expr {[dict size $checked] > 0}
    } -result 1
}

test sizes-skipped-by-name {trim_dac is the only entry skipped here and in the build, and it still names dac} -body {
    list [dict keys $skipped] [dict keys $ondril::build::deferred] [dict get $sizes trim_dac generator] \
        [dict exists $checks dac] [dict exists $ondril::build::procedures dac]
} -result {trim_dac trim_dac dac 0 0}

# unknown keys

test key-pair-invented {the pair check refuses an invented key} -body {
    ondril::pair::check {type p colour blue}
} -returnCodes error -result {ondril::pair: unknown key 'colour'}

test key-pair-real {the pair check refuses the kit's nf and a trim DAC's lsb_a} -body {
    list [catch {ondril::pair::check {nf 4}} m1] $m1 [catch {ondril::pair::check {lsb_a 1e-8}} m2] $m2
} -result {1 {ondril::pair: unknown key 'nf'} 1 {ondril::pair: unknown key 'lsb_a'}}

test key-pair-derived {a key that the pair check derives is no caller key} -body {
    ondril::pair::check {unit_w 1.0}
} -returnCodes error -result {ondril::pair: unknown key 'unit_w'}

test key-mirror-invented {the mirror check refuses an invented key} -body {
    ondril::mirror::check {colour blue}
} -returnCodes error -result {ondril::mirror: unknown key 'colour'}

test key-mirror-real {the mirror check refuses a pair's tie and the derived ref_units} -body {
    list [catch {ondril::mirror::check {tie gate}} m1] $m1 [catch {ondril::mirror::check {ref_units 2}} m2] $m2
} -result {1 {ondril::mirror: unknown key 'tie'} 1 {ondril::mirror: unknown key 'ref_units'}}

test key-rppd-invented {the rppd check refuses an invented key} -body {
    ondril::rppd::check {colour blue}
} -returnCodes error -result {ondril::rppd: unknown key 'colour'}

test key-rppd-real {the rppd check refuses squares} -body {
    ondril::rppd::check {w 1.0 squares 50}
} -returnCodes error -result {ondril::rppd: unknown key 'squares'}

test key-cmim-invented {the cmim check refuses an invented key} -body {
    ondril::cmim::check {colour blue}
} -returnCodes error -result {ondril::cmim: unknown key 'colour'}

test key-cmim-real {the cmim check refuses unit_um and capacitors} -body {
    list [catch {ondril::cmim::check {unit_um 10}} m1] $m1 [catch {ondril::cmim::check {capacitors {1 3}}} m2] $m2
} -result {1 {ondril::cmim: unknown key 'unit_um'} 1 {ondril::cmim: unknown key 'capacitors'}}

test key-npn-invented {the npn check refuses an invented key} -body {
    ondril::npn::check {colour blue}
} -returnCodes error -result {ondril::npn: unknown key 'colour'}

test key-npn-real {the npn check refuses the kit's nx and assignment for assign} -body {
    list [catch {ondril::npn::check {nx 2}} m1] $m1 [catch {ondril::npn::check {assignment ABBA}} m2] $m2
} -result {1 {ondril::npn: unknown key 'nx'} 1 {ondril::npn: unknown key 'assignment'}}

test key-ring-invented {the ring check refuses an invented key} -body {
    ondril::ring::check {colour blue}
} -returnCodes error -result {ondril::ring: unknown key 'colour'}

test key-ring-real {the ring check refuses a pair's ring_width} -body {
    ondril::ring::check {kind psub ring_width 0.34}
} -returnCodes error -result {ondril::ring: unknown key 'ring_width'}

test key-ring-cell {the sample ring cell refuses an unknown key before it draws} -body {
    ondril::ring::cell ring_test {kind psub device sg13_hv_nmos fingers 2}
} -returnCodes error -result {ondril::ring: unknown key 'fingers'}

test key-first-of-several {with two unknown keys the first is named} -body {
    ondril::rppd::check {squares 50 nx 2}
} -returnCodes error -result {ondril::rppd: unknown key 'squares'}

test key-not-a-dict {an odd-length parameter list is refused, not read as keys} -body {
    ondril::mirror::check {type n ratio}
} -returnCodes error -result {ondril::mirror: parameters must be key and value pairs, not 'type n ratio'}

test key-empty {no keys at all take the defaults} -body {
    lmap generator {pair mirror ring cmim rppd npn} {
        expr {[dict size [[dict get $checks $generator] {}]] > 0}
    }
} -result {1 1 1 1 1 1}

test key-sample-keys {every sample cell passes its generator's check} -body {
    set bad {}
    foreach {name generator params} [ondril::build::samples] {
        if {$generator eq "ring"} {
            set params [dict remove $params device w l]
        }
        if {[catch {[dict get $checks $generator] $params} message]} {
            lappend bad "$name: $message"
        }
    }
    set bad
} -result {}

# tie and split

test tie-default {a pair ties its sources unless told otherwise} -body {
    dict get [ondril::pair::check {}] tie
} -result source

test tie-bad {a tie other than source or gate is refused} -body {
    ondril::pair::check {tie drain}
} -returnCodes error -result {ondril::pair: tie must be source or gate, not drain}

test tie-empty {an empty tie is refused} -body {
    ondril::pair::check {tie {}}
} -returnCodes error -result {ondril::pair: tie must be source or gate, not }

test split-default {a mirror splits nothing unless told otherwise} -body {
    dict get [ondril::mirror::check {}] split
} -result none

test split-bad {a split other than none, gate or source is refused} -body {
    ondril::mirror::check {split drain}
} -returnCodes error -result {ondril::mirror: split must be none, gate or source, not drain}

test split-case {split is matched exactly, Gate is refused} -body {
    ondril::mirror::check {split Gate}
} -returnCodes error -result {ondril::mirror: split must be none, gate or source, not Gate}

# netlists

proc netlist_of {generator params} {
    set checked [ondril::${generator}::check $params]
    return [ondril::${generator}::netlist $checked]
}

test ports-pair-source {a source-tied pair has ports DA DB GA GB S B} -body {
    lassign [netlist_of pair {type n ring psub fingers 2 tie source}] ports lines
    list $ports [lindex $lines 0] [lindex $lines 1]
} -result {{DA DB GA GB S B} {XA1 DA GA S B sg13_hv_nmos w=2.0u l=1.0u ng=1 m=1} {XB1 DB GB S B sg13_hv_nmos w=2.0u l=1.0u ng=1 m=1}}

test ports-pair-gate {a gate-tied pair has ports DA DB G SA SB B, one gate and a source a side} -body {
    lassign [netlist_of pair {type p fingers 2 tie gate}] ports lines
    list $ports [lindex $lines 0] [lindex $lines 1] [llength $lines]
} -result {{DA DB G SA SB B} {XA1 DA G SA B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1} {XB1 DB G SB B sg13_hv_pmos w=2.0u l=1.0u ng=1 m=1} 6}

test ports-mirror-none {an unsplit mirror has ports DR DO S B} -body {
    lassign [netlist_of mirror {ratio 2 split none}] ports lines
    list $ports [lrange $lines 0 1]
} -result {{DR DO S B} {{XR1 DR DR S B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XO1 DO DR S B sg13_hv_nmos w=2.0u l=1.0u ng=1}}}

test ports-mirror-gate {a gate-split mirror has ports DR DO GO S B, the outputs on GO} -body {
    lassign [netlist_of mirror {type p ring nwell ratio 4 split gate}] ports lines
    list $ports [lindex $lines 0] [lindex $lines 1] [llength [lsearch -all $lines "XO* DO GO S B *"]]
} -result {{DR DO GO S B} {XR1 DR DR S B sg13_hv_pmos w=2.0u l=1.0u ng=1} {XO1 DO GO S B sg13_hv_pmos w=2.0u l=1.0u ng=1} 4}

test ports-mirror-source {a source-split mirror has ports DR DO SR SO B, a common gate on DR} -body {
    lassign [netlist_of mirror {ratio 1 split source}] ports lines
    list $ports [lsearch -all -inline $lines XR*] [llength [lsearch -all $lines "XO* DO DR SO B *"]]
} -result {{DR DO SR SO B} {{XR1 DR DR SR B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XR2 DR DR SR B sg13_hv_nmos w=2.0u l=1.0u ng=1}} 2}

test ports-no-multiplier {no unit line of a mirror carries m=, the dummies are tied to B} -body {
    lassign [netlist_of mirror {ratio 3 dummies 2 split gate}] ports lines
    list [llength [lsearch -all $lines *m=*]] [lsearch -all -inline $lines XD*]
} -result {0 {{XD1 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XD2 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XD3 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1} {XD4 B B B B sg13_hv_nmos w=2.0u l=1.0u ng=1}}}

test ports-tracks {every signal port has a Metal2 track, and only B has one on both sides} -body {
    set bad {}
    foreach {generator option values} {pair tie {source gate} mirror split {none gate source}} {
        foreach value $values {
            set nets [ondril::${generator}::nets $value]
            set tracks [concat [dict get $nets below] [dict get $nets above]]
            foreach port [dict get $nets ports] {
                set count [llength [lsearch -all $tracks $port]]
                if {$count != ($port eq "B" ? 2 : 1)} {
                    lappend bad "$generator $option $value: $port on $count tracks"
                }
            }
        }
    }
    set bad
} -result {}

# rows and buses

test row-space-at-limit {a 20 um unit is spaced 0.4 um with no tie strip} -body {
    ondril::ring::row_space 20.0 0.34
} -result {80 0}

test row-space-past-limit {a 20.01 um unit gets a tie strip 0.6 um from each neighbour} -body {
    ondril::ring::row_space 20.01 0.34
} -result {308 1}

test bus-single-tap {a bus through one tap is stretched to 0.6 um about it} -body {
    ondril::bus_span {1000} 22
} -result {940 1060}

test bus-long {a bus through taps 2 um apart keeps its length} -body {
    ondril::bus_span {1400 1000} 22
} -result {978 1422}

cleanupTests
