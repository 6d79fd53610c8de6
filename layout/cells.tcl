# Build list of the primitive sample cells, run by Magic from the project root

# Magic reads this script on standard input, so paths are from the project root
set here layout
foreach part {ondril ring pair} {
    source [file join $here $part.tcl]
}
set cells {
    pair_p_4     pair {type p w 2.0 l 1.0 fingers 4 dummies 1 ring nwell ring_width 0.34}
    pair_p_3     pair {type p w 2.0 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
    pair_p_1     pair {type p w 2.0 l 1.0 fingers 1 dummies 1 ring nwell ring_width 0.34}
    pair_p_5     pair {type p w 2.0 l 1.0 fingers 5 dummies 1 ring nwell ring_width 0.34}
    pair_n_1     pair {type n w 2.0 l 1.0 fingers 1 dummies 1 ring psub ring_width 0.34}
    pair_n_3     pair {type n w 2.0 l 1.0 fingers 3 dummies 2 ring psub ring_width 0.34}
    pair_n_5     pair {type n w 2.0 l 1.0 fingers 5 dummies 1 ring psub ring_width 0.34}
    pair_p_w2345 pair {type p w 2.345 l 1.0 fingers 3 dummies 1 ring nwell ring_width 0.34}
    ring_psub    ring {kind psub width 0.34 net VSS device sg13_hv_nmos w 2.0 l 1.0}
    ring_nwell   ring {kind nwell width 0.34 net NW device sg13_hv_pmos w 2.0 l 1.0}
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
            ring { ondril::ring::cell $name $params }
        }
        puts "ondril: drew $name"
    }
} message]
if {$failed} {
    puts stderr "ondril: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
