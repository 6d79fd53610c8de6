# Largest npn13G2 collector-emitter voltage of a bench run, from the deck and its vce_*.raw files

namespace eval vce {
    variable leaf npn13g2
    variable max_depth 50
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable units {time s voltage V current A frequency Hz}
}

proc vce::fail {message} {
    return -code error -errorcode VCE $message
}

# Netlist lines

# Logical lines of one file as {file line text}, with comments dropped and continuations joined.
# The first line of the top deck is its title and is never a statement.
proc vce::file_lines {path title} {
    set in [open $path]
    set text [read $in]
    close $in
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$title && $number == 1} continue
        set line [string trim $line]
        if {[string index $line 0] eq "*"} continue
        regsub {;.*$} $line "" line
        regsub {(^|\s)\$.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation line with no line before it"
            }
            lset lines end 2 "[lindex $lines end 2] [string range $line 1 end]"
            continue
        }
        lappend lines [list $path $number $line]
    }
    return $lines
}

# Lines of the deck with its relative includes read in place and control blocks left out.
# Absolute includes and .lib lines are the kit's model files and are not followed.
proc vce::deck_lines {path title depth} {
    variable max_depth
    if {$depth > $max_depth} {
        fail "$path: includes nest deeper than $max_depth levels"
    }
    set result {}
    set control 0
    foreach entry [file_lines $path $title] {
        lassign $entry file number line
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$control} {
            if {$key eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -glob -- $key {
            .control {
                set control 1
            }
            .end {
                break
            }
            .inc* {
                set target [string trim [lindex $words 1] {"'}]
                if {$target eq ""} {
                    fail "$file:$number: $key names no file"
                }
                if {[file pathtype $target] ne "relative"} continue
                set included [file join [file dirname $file] $target]
                if {![file isfile $included]} {
                    fail "$file:$number: included file $included does not exist"
                }
                lappend result {*}[deck_lines $included 0 [expr {$depth + 1}]]
            }
            default {
                lappend result $entry
            }
        }
    }
    if {$control} {
        fail "$path: .control without .endc"
    }
    return $result
}

# Words up to the first parameter
proc vce::nodes {words} {
    set nodes {}
    foreach word $words {
        if {[string first = $word] >= 0 || $word eq "params:"} break
        lappend nodes $word
    }
    return $nodes
}

# Subcircuit ports and bodies, top-level instances and global nets, all in lower case.
# An instance is {name nodes cell where}.
proc vce::netlist {lines} {
    set ports [dict create]
    set bodies [dict create]
    set top {}
    set globals {}
    set cell ""
    foreach entry $lines {
        lassign $entry file number line
        set where "$file:$number"
        regsub -all {\s*=\s*} [string tolower $line] = line
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$cell ne ""} {
                    fail "$where: .subckt inside $cell is not supported"
                }
                set cell [lindex $words 1]
                if {$cell eq ""} {
                    fail "$where: .subckt without a name"
                }
                # ngspice keeps the first definition of a subcircuit and only warns about a
                # later one, so we skip it too. The bench decks repeat the amplifier's blocks
                # after their control block.
                set repeated [dict exists $ports $cell]
                if {!$repeated} {
                    dict set ports $cell [nodes [lrange $words 2 end]]
                    dict set bodies $cell {}
                }
            }
            .ends {
                if {$cell eq ""} {
                    fail "$where: .ends without .subckt"
                }
                set cell ""
            }
            .global {
                lappend globals {*}[lrange $words 1 end]
            }
            x* {
                set parts [nodes $words]
                if {[llength $parts] < 2} {
                    fail "$where: instance [lindex $words 0] names no subcircuit"
                }
                set instance [list [lindex $parts 0] [lrange $parts 1 end-1] [lindex $parts end] $where]
                if {$cell eq ""} {
                    lappend top $instance
                } elseif {!$repeated} {
                    dict lappend bodies $cell $instance
                }
            }
        }
    }
    if {$cell ne ""} {
        fail "subcircuit $cell has no .ends"
    }
    return [dict create ports $ports bodies $bodies top $top globals $globals]
}

# Flattening

# The name ngspice gives a node of an instance at PATH, where MAP holds the parent's net of each port
proc vce::net {design node path map} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$path eq "" || $node in [dict get $design globals]} {
        return $node
    }
    return $path.$node
}

# Every npn13G2 below the given instances as {device collector emitter}, in netlist order.
# A cell the deck does not define is a kit device and is skipped.
proc vce::expand {design instances path map depth} {
    variable leaf
    variable max_depth
    set found {}
    foreach instance $instances {
        lassign $instance name nodes cell where
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        set nets [lmap node $nodes {net $design $node $path $map}]
        if {$cell eq $leaf} {
            if {[llength $nets] != 4} {
                fail "$where: $full has [llength $nets] nodes, npn13G2 takes 4 (c b e bn)"
            }
            lappend found [list $full [lindex $nets 0] [lindex $nets 2]]
            continue
        }
        if {![dict exists $design ports $cell]} continue
        set ports [dict get $design ports $cell]
        if {[llength $nets] != [llength $ports]} {
            fail "$where: $full calls $cell with [llength $nets] nodes, but $cell has [llength $ports] ports"
        }
        if {$depth >= $max_depth} {
            fail "$where: $full nests deeper than $max_depth levels"
        }
        set inner [dict create]
        foreach port $ports net $nets {
            dict set inner $port $net
        }
        lappend found {*}[expand $design [dict get $design bodies $cell] $full $inner [expr {$depth + 1}]]
    }
    return $found
}

# Rawfiles

# Next line of TEXT, trimmed, from the offset held in the caller's variable, which is moved past it
proc vce::next_line {text offset_variable} {
    upvar 1 $offset_variable at
    set end [string first \n $text $at]
    if {$end < 0} {
        set end [string length $text]
    }
    set line [string trim [string range $text $at [expr {$end - 1}]]]
    set at [expr {$end + 1}]
    return $line
}

# Every plot of an ASCII rawfile as a dict: name, scale, unit, count (vectors),
# points, vectors (net to column) and values (point index then one value per
# vector, point after point)
proc vce::read_raw {path} {
    variable number
    variable units
    set file [file tail $path]
    set in [open $path]
    set text [read $in]
    close $in
    set length [string length $text]
    set plots {}
    set at 0
    while {[regexp -start $at -indices {\S} $text found]} {
        set at [lindex $found 0]
        set where "$file, plot [expr {[llength $plots] + 1}]"

        # header
        set name ""
        set count 0
        set points 0
        set variables {}
        while {true} {
            if {$at >= $length} {
                fail "$where ends before its values"
            }
            set line [next_line $text at]
            if {$line eq ""} continue
            if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
                fail "$where: unexpected line '$line' in the header"
            }
            set key [string tolower $key]
            if {$key eq "values"} {
                if {$value ne ""} {
                    fail "$where: unexpected text after Values:"
                }
                break
            }
            switch -- $key {
                title - date - command - option {}
                plotname {
                    set name $value
                }
                flags {
                    if {[string tolower $value] ni {real {real padded}}} {
                        fail "$where: flags '$value' are not supported, only real"
                    }
                }
                "no. variables" - "no. points" {
                    if {![string is integer -strict $value] || $value < 1} {
                        fail "$where: '$line' is not a positive count"
                    }
                    if {$key eq "no. points"} {
                        set points $value
                    } else {
                        set count $value
                    }
                }
                variables {
                    if {$count < 1} {
                        fail "$where: Variables comes before No. Variables"
                    }
                    for {set k 0} {$k < $count} {incr k} {
                        set line [next_line $text at]
                        if {![regexp {^(\d+)\s+(\S+)\s+(\S+)} $line -> index vector type] || $index != $k} {
                            fail "$where: '$line' is not variable $k"
                        }
                        lappend variables $vector $type
                    }
                }
                binary {
                    fail "$where: binary rawfiles are not supported, the bench must set filetype=ascii"
                }
                default {
                    fail "$where: unexpected header line '$line'"
                }
            }
        }
        if {$name eq "" || $points < 1 || ![llength $variables]} {
            fail "$where: the header lacks its Plotname, No. Points or Variables"
        }

        # values, up to the next plot's header
        if {[regexp -start $at -indices {\n(?=[ \t]*[A-Za-z][A-Za-z. ]*:)} $text found]} {
            set end [lindex $found 0]
        } else {
            set end $length
        }
        set chunk [string range $text $at [expr {$end - 1}]]
        set at $end
        set values [lsearch -all -inline -not -exact [split [string map {\t " " \n " " \r " "} $chunk] " "] ""]
        set stride [expr {$count + 1}]
        if {[llength $values] != $points * $stride} {
            fail "$where ($name): [llength $values] numbers under Values, but $points points of $count vectors take [expr {$points * $stride}]"
        }

        # Plain decimals with short exponents need only the quick test. Anything else
        # (nan, inf, hex, e+300) gets the strict one, where abs() finds the overflows.
        set plain [expr {![regexp {[^-+.0-9eE \t\n\r]|[eE]\+?[0-9]{3}} $chunk]}]
        set position 0
        foreach value $values {
            if {$plain && [string is double -strict $value]} {
                incr position
                continue
            }
            if {![regexp $number $value] || abs($value) > 1e300} {
                set point [expr {$position / $stride}]
                set column [expr {$position % $stride}]
                set what [expr {$column ? [lindex $variables [expr {2 * ($column - 1)}]] : "the point index"}]
                if {[regexp -nocase {^[-+]?(nan|inf)} $value] || [regexp $number $value]} {
                    fail "$where ($name): $what at point $point is $value, not a finite number"
                }
                fail "$where ($name): $what at point $point is '$value', not a number"
            }
            incr position
        }
        for {set point 0} {$point < $points} {incr point} {
            if {[lindex $values [expr {$point * $stride}]] != $point} {
                fail "$where ($name): point $point is numbered [lindex $values [expr {$point * $stride}]]"
            }
        }

        set vectors [dict create]
        set column 0
        foreach {vector type} $variables {
            set key [string tolower $vector]
            regexp {^v\((.*)\)$} $key -> key
            if {![dict exists $vectors $key]} {
                dict set vectors $key $column
            }
            incr column
        }
        set type [string tolower [lindex $variables 1]]
        set unit [expr {[dict exists $units $type] ? [dict get $units $type] : ""}]
        lappend plots [dict create name $name scale [lindex $variables 0] unit $unit count $count \
            points $points vectors $vectors values $values]
    }
    if {![llength $plots]} {
        fail "$file holds no plot"
    }
    return $plots
}

# Values of one vector of a plot
proc vce::column {plot column} {
    set values [dict get $plot values]
    set stride [expr {[dict get $plot count] + 1}]
    set result {}
    set at [expr {$column + 1}]
    for {set point 0} {$point < [dict get $plot points]} {incr point} {
        lappend result [lindex $values $at]
        incr at $stride
    }
    return $result
}

# Worst case

# Worst Vce of one file over its pairs of nets (device collector emitter ...), as a
# dict of vce, device, collector, emitter, file, plot, scale, at and unit
proc vce::file_worst {path pairs} {
    set file [file tail $path]
    set worst {}
    foreach plot [read_raw $path] {
        set points [dict get $plot points]
        set columns [dict create]
        foreach {device collector emitter} $pairs {
            set voltages {}
            foreach role {collector emitter} net [list $collector $emitter] {
                if {$net eq "0"} {
                    lappend voltages [lrepeat $points 0.0]
                    continue
                }
                if {![dict exists $plot vectors $net]} {
                    fail "$device: its $role net $net has no vector in $file ([dict get $plot name])"
                }
                set column [dict get $plot vectors $net]
                if {![dict exists $columns $column]} {
                    dict set columns $column [vce::column $plot $column]
                }
                lappend voltages [dict get $columns $column]
            }

            set point 0
            set peak ""
            foreach high [lindex $voltages 0] low [lindex $voltages 1] {
                set vce [expr {$high - $low}]
                if {$peak eq "" || $vce > $peak} {
                    set peak $vce
                    set peak_point $point
                }
                incr point
            }
            if {![dict size $worst] || $peak > [dict get $worst vce]} {
                set at [lindex [dict get $plot values] [expr {$peak_point * ([dict get $plot count] + 1) + 1}]]
                set worst [dict create vce $peak device $device collector $collector emitter $emitter \
                    file $file plot [dict get $plot name] scale [dict get $plot scale] at $at unit [dict get $plot unit]]
            }
        }
    }
    return $worst
}

proc vce::describe {worst} {
    dict with worst {
        set place [format "%s %.4e" $scale $at]
        if {$unit ne ""} {
            append place " $unit"
        }
        return [format "%s (collector %s, emitter %s) in %s, %s, %s: %.6g V" \
            $device $collector $emitter $file $plot $place $vce]
    }
}

proc vce::main {arguments} {
    set folder ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -dir {
                if {![llength $arguments]} {
                    fail "-dir needs a folder"
                }
                set arguments [lassign $arguments folder]
            }
            default {
                fail "unknown argument '$option'"
            }
        }
    }
    if {$folder eq ""} {
        fail "SIGNOFF_DIR is not set and no -dir was given"
    }
    set deck [file join $folder run.sp]
    if {![file isfile $deck]} {
        fail "no deck $deck"
    }

    # devices, once per pair of nets
    set design [netlist [deck_lines $deck 1 0]]
    set devices [expand $design [dict get $design top] "" {} 0]
    if {![llength $devices]} {
        fail "$deck holds no npn13G2"
    }
    set seen [dict create]
    set pairs {}
    foreach device $devices {
        lassign $device name collector emitter
        if {[dict exists $seen "$collector $emitter"]} continue
        dict set seen "$collector $emitter" 1
        lappend pairs $name $collector $emitter
    }

    set files [lsort [glob -nocomplain -types f -directory $folder vce_*.raw]]
    if {![llength $files]} {
        fail "no vce_*.raw file in $folder"
    }
    set worst {}
    foreach path $files {
        set own [file_worst $path $pairs]
        if {[llength $files] > 1} {
            puts "vce: file worst [describe $own]"
        }
        if {![dict size $worst] || [dict get $own vce] > [dict get $worst vce]} {
            set worst $own
        }
    }
    puts "vce: worst [describe $worst]"
    puts "vce_max_v = [format %.6g [dict get $worst vce]]"
}

if {[catch {vce::main $argv} message options]} {
    puts stderr "vce: $message"
    if {[dict get $options -errorcode] ne "VCE"} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
