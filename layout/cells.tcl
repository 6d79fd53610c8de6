# Draws the sample cells and one opamp_ cell per sizes entry, run by Magic from the project root

# Magic reads this script on standard input, so paths are from the project root
set here layout
set sizes_path sizing/opamp_sizes.tcl
foreach part {ondril ring pair mirror device cmim_array rppd_array npn_array build_list} {
    source [file join $here $part.tcl]
}

set failed [catch {
    set cells [ondril::build::cells [ondril::build::read_sizes $sizes_path]]
    if {[info exists ::env(ONDRIL_CELLS)]} {
        set wanted $::env(ONDRIL_CELLS)
    } else {
        set wanted [ondril::build::names $cells]
        dict for {entry reason} $ondril::build::deferred {
            puts "ondril: no cell for sizes entry $entry, $reason"
        }
    }

    ondril::require_kit
    foreach {name generator params} $cells {
        if {$name ni $wanted} continue
        [dict get $ondril::build::procedures $generator] $name $params
        puts "ondril: drew $name"
    }
} message]
if {$failed} {
    puts stderr "ondril: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
