# Netlists one xschem schematic to an ngspice file with the kit's rc file, run by tclsh

namespace eval ondril::netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh schematic/netlist.tcl \[-subckt\] \[-library DIR\]... SCHEMATIC OUTPUT"
}

# schematic/ and its subfolders, the schematic's own folder, then any extra folders
proc ondril::netlist::library {schematic extra} {
    variable root
    set top [file join $root schematic]
    set folders [list $top]
    foreach folder [lsort [glob -nocomplain -type d -directory $top *]] {
        lappend folders $folder
    }
    lappend folders [file dirname $schematic]
    foreach folder $extra {
        lappend folders [file normalize $folder]
    }
    set unique {}
    foreach folder $folders {
        if {$folder ni $unique} { lappend unique $folder }
    }
    return $unique
}

proc ondril::netlist::lines {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return [split $text \n]
}

proc ondril::netlist::cards {lines} {
    set cards {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend cards $line
    }
    return $cards
}

# Lines of the xschem log worth showing when the netlist fails
proc ondril::netlist::log_errors {log} {
    if {![file exists $log]} { return {} }
    return [lsearch -all -inline -regexp [lines $log] {(?i)error}]
}

proc ondril::netlist::verdict {schematic output log subckt failed said options} {
    set name [file rootname [file tail $schematic]]

    # missing symbols first, as they are the usual reason for the rest
    if {[file exists $output]} {
        set missing [lsearch -all -inline [lines $output] {*IS MISSING*}]
        if {[llength $missing]} {
            error "$schematic: [llength $missing] symbol(s) not found on the library path\n[join [lmap line $missing {string trim $line}] \n]"
        }
    }
    if {$failed} {
        set status [lindex [dict get $options -errorcode] end]
        set details [join [log_errors $log] \n]
        if {$details eq ""} { set details [string trim $said] }
        error "$schematic: xschem failed (status $status), see $log\n$details"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "$schematic: xschem wrote no netlist $output"
    }
    set rc_errors [lsearch -all -inline [lines $log] {*Tcl_AppInit() error*}]
    if {[llength $rc_errors]} {
        error "$schematic: the kit's xschemrc did not run to its end, see $log"
    }

    # A subcircuit symbol whose schematic is missing gets an empty .subckt and
    # status 0 from xschem, so the log is the only place that tells.
    set unread [lsearch -all -inline [lines $log] {*unable to open file*}]
    if {[llength $unread]} {
        set files [lmap line $unread {
            expr {[regexp {unable to open file: ([^,]+)} $line -> path] ? $path : $line}
        }]
        error "$schematic: xschem could not open [join [lsort -unique $files] {, }]"
    }

    # form of the result
    set cards [cards [lines $output]]
    if {$subckt} {
        set head [lindex $cards 0]
        if {![string match -nocase ".subckt $name *" "$head "]} {
            error "$schematic: $output does not begin with .subckt $name"
        }
        if {[llength $head] < 3} {
            error "$schematic: .subckt $name has no ports, the schematic has no ipin, opin or iopin"
        }
        if {[string tolower [lindex $cards end]] ne ".ends"} {
            error "$schematic: $output does not close with .ends"
        }
    } else {
        if {[string tolower [lindex $cards end]] ne ".end"} {
            error "$schematic: $output does not close with .end"
        }
    }
}

proc ondril::netlist::run {schematic output subckt extra} {
    set schematic [file normalize $schematic]
    set output [file normalize $output]

    # tools and inputs
    if {[auto_execok xschem] eq ""} {
        error "$schematic: xschem is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "$schematic: PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "$schematic: cannot read the kit's xschemrc $rcfile"
    }
    if {![file isfile $schematic]} {
        error "$schematic: no such schematic"
    }

    file mkdir [file dirname $output]
    file delete $output
    set log [file rootname $output].log
    file delete $log

    set commands [list "set undo_type memory" "set top_is_subckt $subckt"]
    foreach folder [library $schematic $extra] {
        lappend commands [list append XSCHEM_LIBRARY_PATH :$folder]
    }

    # xschem writes its rc and recent files into HOME, so it gets an empty one of
    # its own. PDK is set because the kit's rc sources its DRC and menu files from
    # PDK_ROOT/PDK, and a PDK left over from another kit stops the rc half way.
    set home [exec mktemp -d /tmp/ondril_xschem.XXXXXX]
    set here [pwd]
    cd $home
    try {
        set failed [catch {
            exec env -u DISPLAY -u XSCHEM_USER_LIBRARY_PATH HOME=$home PWD=$home PDK=ihp-sg13g2 \
                xschem -n -s -q -x -r --rcfile $rcfile --tcl [join $commands "; "] \
                -l $log -o [file dirname $output] -N [file tail $output] $schematic \
                < /dev/null 2>@1
        } said options]
    } finally {
        cd $here
        file delete -force $home
    }

    # A failed netlist is removed, or make would take it as up to date next time
    try {
        verdict $schematic $output $log $subckt $failed $said $options
    } on error message {
        file delete $output
        error $message
    }
    return $output
}

proc ondril::netlist::main {argv} {
    variable usage
    set subckt 0
    set extra {}
    set files {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            -subckt  { set subckt 1 }
            -library {
                if {![llength $argv]} { error $usage }
                set argv [lassign $argv folder]
                lappend extra $folder
            }
            -*       { error $usage }
            default  { lappend files $word }
        }
    }
    if {[llength $files] != 2} {
        error $usage
    }
    run {*}$files $subckt $extra
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ondril::netlist::main $argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
