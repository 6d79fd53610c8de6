# Phase margin of the base-current helper's loop at every point of a loop bench run, a post script of signoff

set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here tech ngspice.tcl]
source [file join $here schematic assemble.tcl]

namespace eval helper_probe {
    variable sweep "dec 20 1 1g"
    # largest distance of a block-level net of the schematic copy from the bench's own operating point (V)
    variable tolerance 0.01
    variable probe xfolded_cascode
}

proc helper_probe::fail {message} {
    return -code error -errorcode HELPER $message
}

proc helper_probe::slurp {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Run deck

# The lines of run.sp before its first instance: title, models, seed,
# temperature and vdd. Its include of the cells is left out, since each copy
# brings its own.
proc helper_probe::header {deck} {
    set lines {}
    foreach line [lrange [split [slurp $deck] \n] 1 end] {
        set card [string trim $line]
        if {[regexp -nocase {^x} $card]} {
            if {![llength [lsearch -all -regexp $lines {^\.temp\s}]]} {
                fail "$deck: no .temp line before the first instance"
            }
            return $lines
        }
        if {[regexp -nocase {^\.include\s+"?cells\.spice"?$} $card]} continue
        lappend lines $card
    }
    fail "$deck: no instance line"
}

# Common-mode points of the bench, from its foreach line
proc helper_probe::points {deck} {
    set found [regexp -all -inline -line {^\s*foreach\s+cm\s+(.*)$} [slurp $deck]]
    if {[llength $found] != 2} {
        fail "$deck: [expr {[llength $found] / 2}] foreach lines over cm, expected one"
    }
    set points [regexp -all -inline {\S+} [lindex $found 1]]
    foreach point $points {
        if {![string is double -strict $point]} {
            fail "$deck: point '$point' is not a number"
        }
    }
    if {![llength $points]} {
        fail "$deck: the foreach line over cm names no point"
    }
    return $points
}

# The bench's operating point at one point: a dict of net to voltage, from
# the two lines (names, values) that wrdata writes with wr_vecnames
proc helper_probe::hold {path} {
    set lines [lsearch -all -inline -not -exact [split [string trim [slurp $path]] \n] ""]
    if {[llength $lines] != 2} {
        fail "$path: [llength $lines] lines, a hold holds a line of names and one of values"
    }
    lassign $lines names values
    set names [regexp -all -inline {\S+} $names]
    set values [regexp -all -inline {\S+} $values]
    if {[llength $names] != [llength $values]} {
        fail "$path: [llength $names] names for [llength $values] values"
    }
    set hold [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$path: $name = '$value' is not a number"
        }
        dict set hold [string tolower $name] $value
    }
    if {![dict exists $hold out] || ![dict exists $hold x1.$helper_probe::probe.ml]} {
        fail "$path: out or x1.$helper_probe::probe.ml is missing"
    }
    return $hold
}

# Starting voltages of every net of x2, from nodeset_prims.inc
proc helper_probe::starts {path} {
    set starts [dict create]
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {![regexp {^\.nodeset v\((x2\.[^)]+)\)=(\S+)$} $line -> net value] || ![string is double -strict $value]} {
            fail "$path: cannot read '$line'"
        }
        dict set starts $net $value
    }
    if {![dict size $starts]} {
        fail "$path: no nodeset"
    }
    return $starts
}

# Nets that sit on a block's level, not inside a primitive
proc helper_probe::block_net {net} {
    return [expr {[regexp {^x[12]\.x[a-z_]+\.[a-z0-9_]+$} $net] || [regexp {^x[12]\.[a-z0-9_]+$} $net]}]
}

# Point deck

# Both copies follow INP with 20 kOhm to VDD/2 and 50 pF, as in the loop bench.
# The schematic copy x1 starts from every held net, and x2 from every held net
# that it also has. Its nets inside a primitive differ from the schematic's and
# take the starts of nodeset_prims.inc.
proc helper_probe::deck {header prims schematic hold starts point} {
    variable sweep
    variable probe
    set lines [list "* helper loop at $point V" {*}$header ".include $prims"]
    set copies {x2 opamp_prims out2}
    if {$schematic ne ""} {
        lappend lines ".include $schematic"
        lappend copies x1 opamp_probe out
    }
    # The loop bench's gmin, but not its itl1=1000, and 10 GOhm on every net in
    # place of its 1 TOhm. At tt, 125 C, 1.65 V the op of the extracted copy
    # did not converge from the holds with 1 TOhm, stuck at the internal node of
    # one Miller cap_cmim unit, which hangs on 55 mOhm alone. The helper's loop
    # crosses near 20 MHz, where 10 GOhm is nothing.
    lappend lines ".option rshunt=1e11 gmin=1e-15" \
        "vdd VDD 0 {vdd}" "vinp INP 0 $point" "vtrim TRIM5 0 1.08" "vmid mid 0 1.65"
    foreach {copy cell out} $copies {
        lappend lines "[string toupper $copy] VDD 0 INP $out $out 0 0 0 0 0 TRIM5 $cell" \
            "rl_$copy $out mid 20k" "cl_$copy $out 0 50p" ".nodeset v($out)=[dict get $hold out]"
    }
    dict for {net value} $starts {
        set held x1.[string range $net 3 end]
        if {[dict exists $hold $held]} {
            set value [dict get $hold $held]
        }
        lappend lines ".nodeset v($net)=$value"
    }
    if {$schematic ne ""} {
        dict for {net value} $hold {
            if {[string match x1.* $net] && ![string match *#* $net]} {
                lappend lines ".nodeset v($net)=$value"
            }
        }
        foreach net {hg hn} {
            lappend lines ".nodeset v(x1.$probe.$net)=[dict get $hold x1.$probe.ml]"
        }
    }

    # the two injections at the same operating point, as in the loop bench
    set nets [lmap {copy cell out} $copies {set copy}]
    lappend lines ".control" "set num_threads=1" "optran 1 1 1 0 0 0" "op" \
        "* a failed op leaves a plot without vectors, where if takes the expression as false, and every ac would try the op again" \
        "if length(v(x2.$probe.ml)) = 1" "else" "echo \"helper: the operating point did not converge\"" \
        "quit 1" "end" "set wr_vecnames" "set wr_singlescale" "wrdata op.data all"
    foreach copy $nets {
        lappend lines "alter v.$copy.$probe.vhinj acmag=1"
    }
    lappend lines "ac $sweep"
    foreach copy $nets {
        lappend lines "let tv_$copy = -v($copy.$probe.ml)/v($copy.$probe.hg)"
    }
    lappend lines "set voltage_plot = \$curplot"
    foreach copy $nets {
        lappend lines "alter v.$copy.$probe.vhinj acmag=0" "alter i.$copy.$probe.ihinj acmag=1"
    }
    lappend lines "ac $sweep"
    set columns {}
    foreach copy $nets {
        lappend lines "let ti_$copy = -i(v.$copy.$probe.vhinj)/i(v.$copy.$probe.vhy)" \
            "let tv_$copy = {\$voltage_plot}.tv_$copy" \
            "let t_$copy = (tv_$copy*ti_$copy - 1)/(tv_$copy + ti_$copy + 2)" \
            "let mag_$copy = db(t_$copy)" "let phase_$copy = 180/pi*cph(t_$copy)"
        lappend columns mag_$copy phase_$copy
    }
    lappend lines "wrdata loop.data $columns" ".endc" ".end"
    return [join $lines \n]
}

# Results

# Columns of a wrdata file with names, as a dict of name to list
proc helper_probe::table {path} {
    set lines [lsearch -all -inline -not -exact [split [string trim [slurp $path]] \n] ""]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 2} {
        fail "$path: no values"
    }
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path: a row of [llength $values] values for [llength $names] names"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                fail "$path: $name = '$value' is not a number"
            }
            dict lappend columns [string tolower $name] $value
        }
    }
    return $columns
}

# Every downward 0 dB crossing as {frequency margin}, interpolated in log
# frequency between the two points around it. The phase is the unwrapped one,
# so the margin is wrapped into (-180, 180] after the interpolation.
proc helper_probe::crossings {frequencies magnitudes phases} {
    set found {}
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set before [lindex $magnitudes $k-1]
        set after [lindex $magnitudes $k]
        if {$before > 0 && $after <= 0} {
            set share [expr {double($before) / ($before - $after)}]
            set low [lindex $frequencies $k-1]
            set frequency [expr {$low * pow([lindex $frequencies $k] / $low, $share)}]
            set phase [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
            set margin [expr {180 + $phase}]
            set margin [expr {$margin - 360 * ceil(($margin - 180) / 360.0)}]
            lappend found [list $frequency $margin]
        }
    }
    return $found
}

# One point: the crossings of each copy as a dict of copy to crossings
proc helper_probe::point {work header prims schematic hold starts point} {
    variable tolerance
    set name point_$point
    set folder [file join $work $name]
    if {[catch {ngspice::run $work $name [deck $header $prims $schematic $hold $starts $point]} message]} {
        set log [file join $folder run.log]
        if {[file isfile $log] && [string match "*helper: the operating point did not converge*" [slurp $log]]} {
            fail "$point V: the operating point did not converge (see $log)"
        }
        fail "$point V: $message"
    }

    # operating point against the bench's own
    set op [table [file join $folder op.data]]
    foreach copy [expr {$schematic eq "" ? {x2} : {x2 x1}}] {
        set worst 0
        dict for {net values} $op {
            if {![string match $copy.* $net] || ![block_net $net]} continue
            set held x1.[string range $net 3 end]
            if {![dict exists $hold $held]} continue
            set worst [expr {max($worst, abs([lindex $values 0] - [dict get $hold $held]))}]
        }
        set what [expr {$copy eq "x1" ? "schematic" : "primitives"}]
        puts [format "helper: %s V, %s: block-level nets within %.3g V of the bench's operating point" $point $what $worst]
        if {$copy eq "x1" && $worst > $tolerance} {
            fail "$point V: the schematic copy is $worst V off the bench's operating point"
        }
    }

    set data [table [file join $folder loop.data]]
    if {![dict exists $data frequency]} {
        fail "$point V: loop.data has no frequency"
    }
    set result [dict create]
    foreach copy [expr {$schematic eq "" ? {x2} : {x2 x1}}] {
        set what [expr {$copy eq "x1" ? "schematic" : "primitives"}]
        foreach column [list mag_$copy phase_$copy] {
            if {![dict exists $data $column]} {
                fail "$point V: loop.data has no $column"
            }
        }
        set found [crossings [dict get $data frequency] [dict get $data mag_$copy] [dict get $data phase_$copy]]
        if {![llength $found]} {
            fail "$point V: the helper's loop gain on the $what never falls through 0 dB"
        }
        set index 0
        foreach crossing $found {
            lassign $crossing frequency margin
            puts [format "helper: %s V, %s: crossing %d at %.4g MHz, margin %.2f deg" \
                $point $what [incr index] [expr {$frequency / 1e6}] $margin]
        }
        dict set result $copy $found
    }
    return $result
}

proc helper_probe::main {arguments} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set root [pwd]
    set view 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -schematic {
                set view 1
            }
            -dir - -root {
                if {![llength $arguments]} {
                    fail "$option needs a folder"
                }
                set arguments [lassign $arguments [dict get {-dir folder -root root} $option]]
            }
            default {
                fail "unknown argument '$option'"
            }
        }
    }
    if {$folder eq ""} {
        fail "SIGNOFF_DIR is not set and no -dir was given"
    }
    set folder [file normalize $folder]
    set root [file normalize $root]
    set deck [file join $folder run.sp]
    set prims [file join $root build schematic opamp_prims.spice]
    if {![file isfile $prims]} {
        fail "no $prims (make schematic)"
    }
    set header [header $deck]
    set points [points $deck]
    set starts [starts [file join $root build benches nodeset_prims.inc]]
    set holds [dict create]
    foreach point $points {
        dict set holds $point [hold [file join $folder hold_$point]]
    }
    set work [file join $folder helper_probe]
    file delete -force $work
    file mkdir $work

    # The schematic copy (-schematic) comes from the cells signoff supplied. It
    # triples the time of a point at tt, 125 C, so the sign-off runs without it.
    set schematic ""
    if {$view} {
        set cells [file join $folder cells.spice]
        if {![regexp -line {^\.subckt\s+folded_cascode\s} [slurp $cells]]} {
            fail "$cells defines no folded_cascode, so there is no schematic to probe"
        }
        set schematic [file join $work opamp_probe.spice]
        if {[catch {ondril::assemble::write $cells "" _probe 1 $schematic} message]} {
            fail "the schematic copy: $message"
        }
    }

    set least [dict create]
    foreach point $points {
        set result [point $work $header $prims $schematic [dict get $holds $point] $starts $point]
        dict for {copy found} $result {
            set first [lindex $found 0 0]
            if {![dict exists $least $copy] || $first < [dict get $least $copy ugf]} {
                dict set least $copy ugf $first
            }
            foreach crossing $found {
                set margin [lindex $crossing 1]
                if {![dict exists $least $copy pm] || $margin < [dict get $least $copy pm]} {
                    dict set least $copy pm $margin
                }
            }
        }
    }
    puts [format "helper_pm_deg = %.4g" [dict get $least x2 pm]]
    puts [format "helper_ugf_mhz = %.4g" [expr {[dict get $least x2 ugf] / 1e6}]]
    if {$schematic ne ""} {
        puts [format "helper_pm_schematic_deg = %.4g" [dict get $least x1 pm]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {helper_probe::main $argv} message options]} {
        puts stderr "helper_probe: $message"
        if {[dict get $options -errorcode] ne "HELPER"} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
