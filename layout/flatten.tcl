# Flattens and extracts every drawn cell for check/geometry.tcl and check/rules.tcl, run by Magic from the project root

set cellsdir [file normalize build/cells]
set flatdir [file normalize build/flat]
set failed [catch {
    file mkdir $flatdir
    addpath $cellsdir
    set names [lmap path [lsort [glob -directory $cellsdir *.groups]] {file rootname [file tail $path]}]
    if {[info exists ::env(ONDRIL_CELLS)]} {
        set names [lmap name $names {expr {$name in $::env(ONDRIL_CELLS) ? $name : [continue]}}]
    }
    if {![llength $names]} {
        error "no drawn cells in $cellsdir"
    }
    cd $flatdir
    foreach name $names {
        load $name
        cellname delete ${name}_flat
        flatten ${name}_flat
        load ${name}_flat
        save ${name}_flat
        extract all
        if {![file exists ${name}_flat.ext]} {
            error "Magic wrote no ${name}_flat.ext"
        }
        file copy -force [file join $cellsdir $name.groups] $name.groups
        puts "ondril: flattened and extracted $name"
    }
} message]
if {$failed} {
    puts stderr "ondril: $message"
    exit 1
}
quit -noprompt
