# Test helpers: a scratch copy of the project, built and measured outside build/

set ::root [file dirname [file dirname [file normalize [info script]]]]

# Copy the tracked and untracked-but-kept files into a new folder
proc project_copy {} {
    set work [exec mktemp -d /tmp/ondril_test.XXXXXX]
    set files [exec git -C $::root ls-files --cached --others --exclude-standard]
    foreach path [split $files \n] {
        if {![file exists [file join $::root $path]]} continue
        file mkdir [file join $work [file dirname $path]]
        file copy -force [file join $::root $path] [file join $work $path]
    }
    return $work
}

proc project_patch {work patch} {
    exec patch -s -p1 -d $work -i [file join $::root tests faults $patch.patch]
}

# Draw and flatten the named cells in the copy
proc project_cells {work cells} {
    set ::env(ONDRIL_CELLS) $cells
    try {
        exec make -s -C $work cells 2>@1
    } finally {
        unset ::env(ONDRIL_CELLS)
    }
}

# LVS through signoff's own match; returns 1 when every cell matches
proc project_lvs {work cells} {
    set here [pwd]
    cd $work
    try {
        set failed [catch {exec signoff extract signoff/primitives.toml {*}$cells 2>@1} out]
    } finally {
        cd $here
    }
    return [expr {!$failed}]
}

# Figures of check/geometry.tcl for one cell, measured against its extracted netlist
proc project_geometry {work cell} {
    set out [exec tclsh [file join $work check geometry.tcl] -netlist [file join $work build extracted $cell.spice] \
                 -dir [file join $work build flat] -report [file join $work build reports $cell.tsv] $cell]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Figures of check/rules.tcl for one cell
proc project_rules {work cell} {
    set out [exec tclsh [file join $work check rules.tcl] -netlist [file join $work build extracted $cell.spice] \
                 -dir [file join $work build flat] -report [file join $work build reports $cell.rules.tsv] $cell]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
