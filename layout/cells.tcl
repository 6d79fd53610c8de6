# Build list of the primitive sample cells, run by Magic from the project root

# Magic reads this script on standard input, so paths are from the project root
set here layout
foreach part {ondril ring pair mirror cmim_array rppd_array npn_array} {
    source [file join $here $part.tcl]
}
set cells {
    pair_p_4      pair   {type p w 2.0 l 1.0 fingers 4 dummies 1 ring nwell ring_width 0.34}
    pair_p_3      pair   {type p w 2.0 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
    pair_p_1      pair   {type p w 2.0 l 1.0 fingers 1 dummies 1 ring nwell ring_width 0.34}
    pair_p_5      pair   {type p w 2.0 l 1.0 fingers 5 dummies 1 ring nwell ring_width 0.34}
    pair_n_1      pair   {type n w 2.0 l 1.0 fingers 1 dummies 1 ring psub ring_width 0.34}
    pair_n_3      pair   {type n w 2.0 l 1.0 fingers 3 dummies 2 ring psub ring_width 0.34}
    pair_n_5      pair   {type n w 2.0 l 1.0 fingers 5 dummies 1 ring psub ring_width 0.34}
    pair_p_w2345  pair   {type p w 2.345 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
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
if {[info exists ::env(ONDRIL_CELLS)]} {
    set wanted $::env(ONDRIL_CELLS)
} else {
    set wanted {}
    foreach {name generator params} $cells { lappend wanted $name }
}

set failed [catch {
    ondril::require_kit
    foreach {name generator params} $cells {
        if {$name ni $wanted} continue
        switch -- $generator {
            pair { ondril::pair::draw $name $params }
            mirror { ondril::mirror::draw $name $params }
            ring { ondril::ring::cell $name $params }
            cmim { ondril::cmim::draw $name $params }
            rppd { ondril::rppd::draw $name $params }
            npn { ondril::npn::draw $name $params }
        }
        puts "ondril: drew $name"
    }
} message]
if {$failed} {
    puts stderr "ondril: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
