# Centroid, dummy, ratio and guard-ring figures of primitive cells, from Magic's flat layout and extraction

namespace eval geometry {
    variable kit ihp-sg13g2
    # active-area layers of every device model: the gate of a MOS device, the
    # plate of a cap_cmim (its inner square is drawn as mimcapcontact)
    variable gate_layer {
        sg13_hv_pmos hvpmos
        sg13_hv_nmos hvnmos
        sg13_lv_pmos pmos
        sg13_lv_nmos nmos
        cap_cmim {mimcap mimcapcontact}
        rppd ppolyres
        npn13g2 gemitterc
    }
    # The extraction marks an npn13G2 at a corner of its base, so its emitter is
    # found inside the base piece that holds the marker.
    variable marker_layer {
        npn13g2 pbase
    }
    variable group_terminal {
        sg13_hv_pmos drain
        sg13_hv_nmos drain
        sg13_lv_pmos drain
        sg13_lv_nmos drain
        cap_cmim top
        rppd resistor
        npn13g2 collector
    }
    variable tap_layers {
        nwell {nsubdiff ntapdiff hvnsubdiff hvntapdiff
               nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont}
        psub  {psubdiff ptapdiff hvpsubdiff hvptapdiff
               psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    }
    variable mag_sections {checkpaint labels properties end}
    # The ring of a sample pair needs about 120 grid cells. The cap stops a broken
    # input from growing a grid that fills memory.
    variable max_grid_cells 4000000
    variable types {}
    variable netlists {}
    variable subckt_ports {}
}

# errors of the inputs, told apart from faults of this script in main
proc geometry::fail {message} {
    return -code error -errorcode {GEOMETRY} $message
}

proc geometry::read_text {path what} {
    if {![file exists $path]} {
        fail "$what $path is missing"
    }
    if {[catch {open $path r} in]} {
        fail "cannot open $what $path: $in"
    }
    set text [read $in]
    close $in
    if {[string trim $text] eq ""} {
        fail "$what $path is empty"
    }
    return $text
}

proc geometry::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# ext tokens, with quoted net names kept in their quotes
proc geometry::ext_tokens {line where} {
    set tokens [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line]
    if {"\"" in $tokens} {
        fail "$where: unbalanced quote, the line may be cut short"
    }
    return $tokens
}

proc geometry::unquote {token where what} {
    if {![regexp {^"([^"]+)"$} $token -> name]} {
        fail "$where: expected a quoted $what, found '$token'"
    }
    return $name
}

proc geometry::is_int {text} {
    return [regexp {^-?[0-9]+$} $text]
}

proc geometry::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc geometry::need_ints {tokens where what} {
    foreach token $tokens {
        if {![is_int $token]} {
            fail "$where: $what must be integers, found '$token'"
        }
    }
}

proc geometry::need_numbers {tokens where what} {
    foreach token $tokens {
        if {![is_number $token]} {
            fail "$where: $what must be numbers, found '$token'"
        }
    }
}

# Layer names of the kit's tech file

# The kit's Magic tech file as its path and, per section, the {number line} pairs
# of its lines, comments and blank lines left out
proc geometry::tech_file {} {
    variable kit
    variable tech_files
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the $kit Magic tech file cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.tech]
    if {[info exists tech_files] && [dict exists $tech_files $path]} {
        return [dict get $tech_files $path]
    }
    set text [read_text $path "Magic tech file"]

    set sections [dict create]
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq ""} {
            if {[regexp {^\S+$} $line]} {
                set section $line
            }
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        dict lappend sections $section [list $number $line]
    }
    set file [dict create path $path sections $sections]
    dict set tech_files $path $file
    return $file
}

# Lines of one section of the tech file, none when it has no such section
proc geometry::tech_section {name} {
    set sections [dict get [tech_file] sections]
    return [expr {[dict exists $sections $name] ? [dict get $sections $name] : {}}]
}

proc geometry::tech_types {} {
    variable types
    variable kit
    if {[dict size $types]} {
        return $types
    }
    set path [dict get [tech_file] path]

    set name ""
    foreach entry [tech_section tech] {
        lassign $entry number line
        if {![string match "format *" $line]} {
            set name $line
        }
    }
    set found {}
    foreach entry [tech_section types] {
        lassign $entry number line
        if {![regexp {^-?\S+\s+([^\s,]+(?:,[^\s,]+)*)$} $line -> names]} {
            fail "$path:$number: cannot read this line of the types section"
        }
        set names [split $names ,]
        foreach alias $names {
            dict set found $alias [lindex $names 0]
        }
    }
    if {$name ne $kit} {
        fail "$path: tech file is for '$name', not $kit"
    }
    if {![dict size $found]} {
        fail "$path: no types section"
    }
    set types $found
    return $types
}

# Flat layout

# Returns scale {N D} and rects, a dict of canonical layer to {x1 y1 x2 y2} boxes
proc geometry::read_mag {path} {
    variable kit
    variable mag_sections
    set types [tech_types]
    set text [read_text $path "flat layout"]

    set scale {1 1}
    set tech ""
    set rects [dict create]
    set tris [dict create]
    set section ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            fail "$where: text after << end >>"
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                fail "$where: not a Magic layout, the first line is not 'magic'"
            }
            continue
        }

        if {[string match "<<*" $line]} {
            if {![regexp {^<< (\S+) >>$} $line -> name]} {
                fail "$where: malformed section line '$line'"
            }
            if {$name eq "end"} {
                set ended 1
            } elseif {$name in $mag_sections} {
                set section $name
            } elseif {[dict exists $types $name]} {
                set section [dict get $types $name]
            } else {
                fail "$where: unknown layer '$name', not a type in the $kit tech file"
            }
            continue
        }

        set words [words $line]
        set keyword [lindex $words 0]
        if {$keyword in {use array transform box}} {
            fail "$where: '$keyword' line of a subcell, the layout is not flat"
        }
        if {$section eq ""} {
            switch -- $keyword {
                tech {
                    if {[llength $words] != 2} {
                        fail "$where: malformed tech line"
                    }
                    set tech [lindex $words 1]
                    if {$tech ne $kit} {
                        fail "$where: layout is for tech '$tech', this check reads $kit only"
                    }
                }
                magscale {
                    if {[llength $words] != 3 || ![regexp {^[1-9][0-9]*$} [lindex $words 1]]
                            || ![regexp {^[1-9][0-9]*$} [lindex $words 2]]} {
                        fail "$where: malformed magscale line"
                    }
                    set scale [lrange $words 1 2]
                }
                timestamp {
                    if {[llength $words] != 2 || ![is_int [lindex $words 1]]} {
                        fail "$where: malformed timestamp line"
                    }
                }
                default {
                    fail "$where: cannot read header line '$line'"
                }
            }
            continue
        }

        switch -- $section {
            labels {
                if {$keyword ni {rlabel flabel label port}} {
                    fail "$where: cannot read '$keyword' line in the labels section"
                }
            }
            properties {
                if {$keyword ne "string"} {
                    fail "$where: cannot read '$keyword' line in the properties section"
                }
            }
            default {
                # Diagonal corners (the kit's npn13G2 base and emitter) are kept apart
                # and fail only where a check measures that layer.
                if {$keyword eq "tri"} {
                    set box [lrange $words 1 4]
                    if {[llength $words] != 6 || [lindex $words 5] ni {ne nw se sw}} {
                        fail "$where: cannot read '$line' in the $section section"
                    }
                    need_ints $box $where "tri coordinates"
                    dict lappend tris $section "$where"
                    continue
                }
                if {$keyword ne "rect" || [llength $words] != 5} {
                    fail "$where: cannot read '$line' in the $section section"
                }
                set box [lrange $words 1 4]
                need_ints $box $where "rect coordinates"
                lassign $box x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    fail "$where: empty or inverted rect"
                }
                if {$section ne "checkpaint"} {
                    dict lappend rects $section $box
                }
            }
        }
    }

    if {!$ended} {
        fail "$path: no << end >> line, the layout is truncated"
    }
    if {$tech eq ""} {
        fail "$path: no tech line"
    }
    return [dict create scale $scale rects $rects tris $tris]
}

# Fails where a measured layer holds a diagonal shape
proc geometry::manhattan {layout layers what} {
    foreach layer $layers {
        if {[dict exists $layout tris $layer]} {
            fail "[lindex [dict get $layout tris $layer] 0]: non-Manhattan $layer shape in the $what, not supported"
        }
    }
}

# Flat extraction

proc geometry::net_root {parents name} {
    while {[dict exists $parents $name] && [dict get $parents $name] ne $name} {
        set name [dict get $parents $name]
    }
    return $name
}

proc geometry::read_device {tokens where} {
    variable gate_layer
    if {[llength $tokens] < 3} {
        fail "$where: device line cut short"
    }
    set type [lindex $tokens 1]
    set model [lindex $tokens 2]
    set expected [expr {[dict exists {cap_cmim csubckt rppd rsubckt} $model] ? [dict get {cap_cmim csubckt rppd rsubckt} $model] : "msubckt"}]
    if {$type ne $expected} {
        fail "$where: device type '$type' ($model) is not supported in this version, only msubckt MOS devices, csubckt cap_cmim and rsubckt rppd"
    }
    if {![dict exists $gate_layer $model]} {
        fail "$where: device model '$model' is not supported in this version, only [join [dict keys $gate_layer] {, }]"
    }
    set marker [lrange $tokens 3 6]
    if {[llength $marker] < 4} {
        fail "$where: device line cut short"
    }
    need_ints $marker $where "device coordinates"

    set rest [lrange $tokens 7 end]
    set params [dict create]
    while {[llength $rest] && [string index [lindex $rest 0] 0] ne "\""} {
        set rest [lassign $rest param]
        if {![regexp {^([^=]+)=(.*)$} $param -> key value]} {
            fail "$where: cannot read device parameter '$param'"
        }
        dict set params $key $value
    }
    # Magic names the npn13G2 emitter sides l1 and w1, and swaps them
    if {$model eq "npn13g2"} {
        foreach key {l w} {
            if {[dict exists $params ${key}1]} {
                dict set params $key [dict get $params ${key}1]
            }
        }
    }
    foreach key {l w} {
        if {![dict exists $params $key]} {
            fail "$where: device has no $key= parameter"
        }
        if {![is_number [dict get $params $key]] || [dict get $params $key] <= 0} {
            fail "$where: device $key=[dict get $params $key] is not a positive number"
        }
    }

    # substrate, then gate, source and drain, each with a length and attributes; a
    # cap_cmim has no substrate ("None"), its top plate where the gate is and one
    # bottom-plate terminal, which stands for both diffusions here
    set terminals [expr {$model eq "cap_cmim" ? 7 : 10}]
    if {[llength $rest] < $terminals} {
        fail "$where: device line cut short, it needs a substrate, a gate and [expr {$terminals == 7 ? "a bottom plate" : "two diffusion terminals"}]"
    }
    if {[llength $rest] > $terminals} {
        fail "$where: device with more terminals than $model has, not supported in this version"
    }
    set nets [list [unquote [lindex $rest 0] $where "substrate net"]]
    foreach {net length attrs} [lrange $rest 1 end] {
        lappend nets [unquote $net $where "terminal net"]
        if {![is_int $length] || ![regexp {^[^"\s]+$} $attrs]} {
            fail "$where: malformed terminal '$net $length $attrs'"
        }
    }
    lassign $nets sub gate d1 d2
    if {$terminals == 7} {
        set d2 $d1
    }
    lassign $marker x y
    return [dict create where $where model $model x $x y $y \
        l [dict get $params l] w [dict get $params w] sub $sub gate $gate d1 $d1 d2 $d2]
}

# Returns lscale (centimicrons per unit), devices with nets named by their node,
# and parents, the map from every other name of a node towards that name
proc geometry::read_ext {path} {
    variable kit
    set text [read_text $path "flat extraction"]
    if {$text eq "" || [string index $text end] ne "\n"} {
        fail "$path: does not end with a newline, the extraction is truncated"
    }

    set lscale ""
    set tech ""
    set classes ""
    set parents [dict create]
    set devices {}
    set ports {}
    set number 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr number
        set where "$path:$number"
        if {[string trim $line] eq ""} continue
        set tokens [ext_tokens $line $where]
        set keyword [lindex $tokens 0]
        set fields [lrange $tokens 1 end]
        set count [llength $fields]
        switch -- $keyword {
            timestamp {
                if {$count != 1 || ![is_int $fields]} {
                    fail "$where: malformed timestamp line"
                }
            }
            version - style {
                if {$count != 1} {
                    fail "$where: malformed $keyword line"
                }
            }
            tech {
                if {$count != 1} {
                    fail "$where: malformed tech line"
                }
                set tech [lindex $fields 0]
                if {$tech ne $kit} {
                    fail "$where: extraction is for tech '$tech', this check reads $kit only"
                }
            }
            scale {
                if {$count != 3} {
                    fail "$where: malformed scale line"
                }
                need_numbers $fields $where "scale factors"
                set lscale [lindex $fields 2]
                if {$lscale <= 0} {
                    fail "$where: length scale $lscale is not positive"
                }
            }
            resistclasses {
                need_numbers $fields $where "resistance classes"
                set classes $count
            }
            parameters {
                if {$count < 2} {
                    fail "$where: malformed parameters line"
                }
                foreach param [lrange $fields 1 end] {
                    if {![regexp {^[^=]+=[^=]*$} $param]} {
                        fail "$where: cannot read parameter '$param'"
                    }
                }
            }
            port {
                if {$count != 7} {
                    fail "$where: malformed port line"
                }
                lappend ports [unquote [lindex $fields 0] $where "port name"]
                need_ints [lrange $fields 1 5] $where "port fields"
            }
            node - substrate {
                if {$count < 6 || ($classes ne "" && $count != 6 + 2 * $classes)} {
                    fail "$where: malformed $keyword line, wrong number of fields"
                }
                set name [unquote [lindex $fields 0] $where "node name"]
                need_numbers [lrange $fields 1 2] $where "node resistance and capacitance"
                need_ints [lrange $fields 3 4] $where "node coordinates"
                need_numbers [lrange $fields 6 end] $where "node areas and perimeters"
                if {![dict exists $parents $name]} {
                    dict set parents $name $name
                }
            }
            equiv - merge {
                if {($keyword eq "equiv" && $count != 2) || ($keyword eq "merge" && $count < 3)} {
                    fail "$where: malformed $keyword line"
                }
                set first [net_root $parents [unquote [lindex $fields 0] $where "node name"]]
                set second [net_root $parents [unquote [lindex $fields 1] $where "node name"]]
                need_numbers [lrange $fields 2 end] $where "merge values"
                dict set parents $first $first
                if {$second ne $first} {
                    dict set parents $second $first
                }
            }
            killnode {
                if {$count != 1} {
                    fail "$where: malformed killnode line"
                }
                unquote [lindex $fields 0] $where "node name"
            }
            attr {
                if {$count < 7} {
                    fail "$where: malformed attr line"
                }
                unquote [lindex $fields 0] $where "node name"
                need_ints [lrange $fields 1 4] $where "attr coordinates"
            }
            cap {
                if {$count != 3} {
                    fail "$where: malformed cap line"
                }
                unquote [lindex $fields 0] $where "node name"
                unquote [lindex $fields 1] $where "node name"
                need_numbers [lrange $fields 2 2] $where "capacitance"
            }
            device {
                if {$lscale eq ""} {
                    fail "$where: device before the scale line"
                }
                lappend devices [read_device $tokens $where]
            }
            fet {
                fail "$where: old-style fet device, not supported in this version"
            }
            use {
                fail "$where: subcell use, the extraction is not flat"
            }
            default {
                fail "$where: cannot read '$keyword' line"
            }
        }
    }
    if {$tech eq ""} {
        fail "$path: no tech line"
    }
    if {$lscale eq ""} {
        fail "$path: no scale line"
    }

    set named {}
    foreach device $devices {
        foreach key {sub gate d1 d2} {
            dict set device $key [net_root $parents [dict get $device $key]]
        }
        lappend named $device
    }
    return [dict create lscale $lscale devices $named parents $parents ports $ports]
}

# Declarations of the generator

proc geometry::read_box {text where} {
    set box [words $text]
    if {[llength $box] != 4} {
        fail "$where: a box needs four numbers"
    }
    need_numbers $box $where "box coordinates"
    lassign $box x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        fail "$where: empty or inverted box {$text}"
    }
    return $box
}

proc geometry::read_groups {path cell} {
    variable gate_layer
    set text [read_text $path "group declaration"]
    set decl [dict create cell "" model "" groups {} dummies {} rings {} ratios {}]
    set nets {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [words $line]
        set keyword [lindex $words 0]
        set count [expr {[llength $words] - 1}]
        switch -- $keyword {
            cell {
                if {$count != 1} {
                    fail "$where: malformed cell line"
                }
                if {[dict get $decl cell] ne ""} {
                    fail "$where: second cell line"
                }
                if {[lindex $words 1] ne $cell} {
                    fail "$where: declarations are for cell [lindex $words 1], not $cell"
                }
                dict set decl cell $cell
            }
            device {
                if {$count != 1} {
                    fail "$where: malformed device line"
                }
                set model [string tolower [lindex $words 1]]
                if {![dict exists $gate_layer $model]} {
                    fail "$where: device $model is not a model this check knows ([join [dict keys $gate_layer] {, }])"
                }
                dict set decl model $model
            }
            pattern {
                if {$count != 1} {
                    fail "$where: malformed pattern line"
                }
            }
            group {
                set terminal [lindex $words 2]
                if {!($count == 3 && $terminal in {drain top collector}) && !($count == 4 && $terminal eq "resistor")} {
                    fail "$where: malformed group line, expected 'group NAME drain|top|collector NET' or 'group NAME resistor END END'"
                }
                set name [lindex $words 1]
                set net [lindex $words 3]
                set far [expr {$count == 4 ? [lindex $words 4] : ""}]
                if {[dict exists $decl groups $name]} {
                    fail "$where: group $name is declared twice"
                }
                if {$net in $nets} {
                    fail "$where: net $net is declared twice"
                }
                lappend nets $net
                dict set decl groups $name [dict create net $net far $far terminal $terminal where $where]
            }
            dummy {
                if {$count != 1} {
                    fail "$where: malformed dummy line"
                }
                set net [lindex $words 1]
                if {$net in $nets} {
                    fail "$where: net $net is declared twice"
                }
                lappend nets $net
                dict lappend decl dummies $net
            }
            ratio {
                if {$count != 3} {
                    fail "$where: malformed ratio line, expected 'ratio GROUP GROUP N' or 'ratio GROUP GROUP P/Q'"
                }
                lassign [lrange $words 1 end] over under ratio
                if {![regexp {^([1-9][0-9]*)(?:/([1-9][0-9]*))?$} $ratio -> numerator denominator]} {
                    fail "$where: ratio $ratio is not a positive whole number or fraction"
                }
                set ratio [expr {double($numerator) / ($denominator eq "" ? 1 : $denominator)}]
                if {$over eq $under} {
                    fail "$where: ratio of group $over to itself"
                }
                foreach other [dict get $decl ratios] {
                    if {[dict get $other over] eq $over && [dict get $other under] eq $under} {
                        fail "$where: ratio of $over to $under is declared twice"
                    }
                }
                dict lappend decl ratios [dict create over $over under $under ratio $ratio where $where]
            }
            ring {
                set pattern {^ring\s+(\S+)\s+net\s+(\S+)\s+outer\s+\{([^{}]*)\}\s+inner\s+\{([^{}]*)\}$}
                if {![regexp $pattern $line -> kind net outer inner]} {
                    fail "$where: malformed ring line, expected 'ring KIND net NET outer {x1 y1 x2 y2} inner {x1 y1 x2 y2}'"
                }
                if {$kind ni {nwell psub}} {
                    fail "$where: ring kind must be nwell or psub, not $kind"
                }
                set outer [read_box $outer $where]
                set inner [read_box $inner $where]
                lassign $outer ox1 oy1 ox2 oy2
                lassign $inner ix1 iy1 ix2 iy2
                if {!($ox1 < $ix1 && $oy1 < $iy1 && $ix2 < $ox2 && $iy2 < $oy2)} {
                    fail "$where: inner box is not inside the outer box"
                }
                dict lappend decl rings [dict create kind $kind net $net outer $outer inner $inner where $where]
            }
            default {
                fail "$where: unknown record '$keyword'"
            }
        }
    }
    if {[dict get $decl cell] eq ""} {
        fail "$path: no cell line"
    }
    if {![dict size [dict get $decl groups]]} {
        fail "$path: no matched group declared"
    }

    # a ratio may come before the groups it names
    foreach ratio [dict get $decl ratios] {
        foreach key {over under} {
            set name [dict get $ratio $key]
            if {![dict exists $decl groups $name]} {
                fail "[dict get $ratio where]: ratio names group $name, which is not declared"
            }
        }
    }
    return $decl
}

# Netlist of the sign-off

# Returns a dict of subckt name to its {line text} statements
proc geometry::read_netlist {path} {
    variable subckt_ports
    variable netlists
    if {[dict exists $netlists $path]} {
        return [dict get $netlists $path]
    }
    set text [read_text $path "netlist"]

    # join continuation lines onto their statement
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $statements]} {
                fail "$path:$number: continuation line with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $trimmed 1 end]"
            continue
        }
        lappend statements [list $number $trimmed]
    }

    set subckts [dict create]
    set open ""
    foreach statement $statements {
        lassign $statement number line
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$open ne ""} {
                fail "$path:$number: subckt [lindex $words 1] starts inside subckt $open, which has no .ends"
            }
            set open [lindex $words 1]
            if {$open eq ""} {
                fail "$path:$number: .subckt without a name"
            }
            if {[dict exists $subckts $open]} {
                fail "$path:$number: subckt $open is defined twice"
            }
            dict set subckts $open {}
            dict set subckt_ports $path $open [lrange $words 2 end]
        } elseif {$keyword eq ".ends"} {
            if {$open eq ""} {
                fail "$path:$number: .ends outside a subckt"
            }
            if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                fail "$path:$number: .ends [lindex $words 1] closes subckt $open"
            }
            set open ""
        } elseif {$open ne ""} {
            dict lappend subckts $open $statement
        }
    }
    if {$open ne ""} {
        fail "$path: subckt $open has no .ends, the netlist is truncated"
    }
    dict set netlists $path $subckts
    return $subckts
}

proc geometry::spice_number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        return ""
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $factors $suffix]}]
}

proc geometry::device_key {model gate bulk d1 d2 w_nm l_nm} {
    return [list $model $gate $bulk {*}[lsort [list $d1 $d2]] $w_nm $l_nm]
}

proc geometry::describe_key {key} {
    lassign $key model gate bulk d1 d2 w_nm l_nm
    return [format "%s gate %s bulk %s diffusion %s %s w=%.3f l=%.3f um" \
        $model $gate $bulk $d1 $d2 [expr {$w_nm / 1000.0}] [expr {$l_nm / 1000.0}]]
}

# Multiset of the kit MOS devices of a subckt, as a dict of key to count
proc geometry::port_or_inner {net ports} {
    return [expr {$net in $ports ? $net : "(inner)"}]
}

proc geometry::netlist_devices {path cell} {
    variable gate_layer
    variable subckt_ports
    set subckts [read_netlist $path]
    if {![dict exists $subckts $cell]} {
        fail "netlist $path has no subckt $cell"
    }
    set counts [dict create]
    foreach statement [dict get $subckts $cell] {
        lassign $statement number line
        set where "$path:$number"
        set first [string tolower [string index $line 0]]
        if {$first in {c r}} continue
        if {$first ni {x m}} {
            fail "$where: unsupported line in subckt $cell"
        }

        set words [words $line]
        set split [lsearch -glob $words *=*]
        if {$split < 0} {
            set split [llength $words]
        }
        # the generators write npn13G2, the extraction npn13g2
        set model [string tolower [lindex $words $split-1]]
        set nodes [lrange $words 1 $split-2]
        if {![dict exists $gate_layer $model]} {
            fail "$where: device model $model is not supported in this version ([join [dict keys $gate_layer] {, }])"
        }
        set needed [expr {$model eq "cap_cmim" ? 2 : $model eq "rppd" ? 3 : 4}]
        if {[llength $nodes] != $needed} {
            set names [expr {$needed == 2 ? "top and bottom plate" : $needed == 3 ? "two ends and the substrate" : "d g s b"}]
            fail "$where: $model device needs $needed nodes ($names)"
        }
        if {$model eq "cap_cmim"} {
            # the extraction's form: top plate as the gate, no substrate, bottom as both ends
            lassign $nodes top bottom
            set nodes [list $bottom $top $bottom None]
        } elseif {$model eq "npn13g2"} {
            # Magic leaves the emitter unconnected and signoff mends it, so it is not compared
            lassign $nodes collector base emitter bulk
            set nodes [list (emitter) $base $collector $bulk]
        } elseif {$model eq "rppd"} {
            # the nodes between series segments have no common name, only the ports count
            set ports [dict get $subckt_ports $path $cell]
            lassign $nodes end1 end2 bulk
            set nodes [list [port_or_inner $end1 $ports] "" [port_or_inner $end2 $ports] $bulk]
        }
        set params [dict create m 1]
        foreach param [lrange $words $split end] {
            if {![regexp {^([^=]+)=(.+)$} $param -> key value]} {
                fail "$where: cannot read parameter '$param'"
            }
            dict set params [string tolower $key] $value
        }
        set size {}
        foreach key {w l} {
            if {$model eq "npn13g2"} {
                # the kit's npn13G2 is sized by Nx, and Magic's extraction gives only its emitter
                lappend size 0
                continue
            }
            if {![dict exists $params $key]} {
                fail "$where: device has no $key="
            }
            set value [spice_number [dict get $params $key]]
            if {$value eq "" || $value <= 0} {
                fail "$where: cannot read $key=[dict get $params $key]"
            }
            lappend size [expr {round($value * 1e9)}]
        }
        set multiplier [dict get $params m]
        if {![regexp {^[1-9][0-9]*$} $multiplier]} {
            fail "$where: multiplier m=$multiplier is not a positive whole number"
        }
        lassign $nodes d g s b
        dict incr counts [device_key $model $g $b $d $s {*}$size] $multiplier
    }
    return $counts
}

proc geometry::compare_netlist {cell devices lscale extpath netlist ports} {
    set found [netlist_devices $netlist $cell]
    set measured [dict create]
    foreach device $devices {
        set size {}
        foreach key {w l} {
            lappend size [expr {round([dict get $device $key] * $lscale * 10.0)}]
        }
        lassign [lmap key {model gate sub d1 d2} {dict get $device $key}] model gate sub d1 d2
        if {$model eq "rppd"} {
            set gate ""
            set d1 [port_or_inner $d1 $ports]
            set d2 [port_or_inner $d2 $ports]
        } elseif {$model eq "npn13g2"} {
            set d1 (emitter)
            set size {0 0}
        }
        dict incr measured [device_key $model $gate $sub $d1 $d2 {*}$size]
    }
    foreach key [lsort -unique [concat [dict keys $measured] [dict keys $found]]] {
        set here [expr {[dict exists $measured $key] ? [dict get $measured $key] : 0}]
        set there [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        if {$here != $there} {
            fail "cell $cell: $extpath has $here and netlist $netlist has $there of [describe_key $key]"
        }
    }
}

# Gate regions

proc geometry::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Component number of every rect, rects joined when they overlap or share an edge
proc geometry::components {rects} {
    set count [llength $rects]
    set parent [lsearch -all $rects *]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touching [lindex $rects $i] [lindex $rects $j]]} continue
            set a $i
            while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
            set b $j
            while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
            if {$a != $b} {
                lset parent $b $a
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
        lappend result $a
    }
    return $result
}

# Area and first moments {area sx sy} of the union of rects
proc geometry::union_moments {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set cx [expr {($xa + $xb) / 2.0}]
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set cy [expr {($ya + $yb) / 2.0}]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x1 < $cx && $cx < $x2 && $y1 < $cy && $cy < $y2} {
                    set piece [expr {($xb - $xa) * ($yb - $ya)}]
                    set area [expr {$area + $piece}]
                    set sx [expr {$sx + $piece * $cx}]
                    set sy [expr {$sy + $piece * $cy}]
                    break
                }
            }
        }
    }
    return [list $area $sx $sy]
}

# Length in um to layout units, snapped when it lies on the layout grid
proc geometry::to_layout {value scale} {
    lassign $scale N D
    set units [expr {$value * 100.0 * $D / $N}]
    if {abs($units - round($units)) < 1e-6} {
        set units [expr {round($units)}]
    }
    return $units
}

# Adds area_um2, cx and cy (um) to every device
proc geometry::gate_regions {devices layout lscale} {
    variable gate_layer
    variable marker_layer
    lassign [dict get $layout scale] N D
    set um [expr {double($N) / ($D * 100)}]
    set rects [dict get $layout rects]
    set regions [dict create]
    set result {}
    foreach device $devices {
        set where [dict get $device where]
        set model [dict get $device model]
        set layer [dict get $gate_layer $model]
        set marker [expr {[dict exists $marker_layer $model] ? [dict get $marker_layer $model] : $layer}]
        foreach name [list $layer $marker] {
            if {[dict exists $regions $name]} continue
            if {$name eq $layer} {
                manhattan $layout $name "active area of $model"
            }
            set boxes {}
            foreach part $name {
                if {[dict exists $rects $part]} {
                    lappend boxes {*}[dict get $rects $part]
                }
            }
            dict set regions $name [dict create boxes $boxes parts [components $boxes] moments {}]
        }

        # The marker is the lower-left corner of a tile, so the test is half-open.
        set mx [to_layout [expr {[dict get $device x] * $lscale / 100.0}] [dict get $layout scale]]
        set my [to_layout [expr {[dict get $device y] * $lscale / 100.0}] [dict get $layout scale]]
        set region [dict get $regions $marker]
        set part ""
        foreach box [dict get $region boxes] id [dict get $region parts] {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $mx && $mx < $x2 && $y1 <= $my && $my < $y2} {
                set part $id
                break
            }
        }
        if {$part eq ""} {
            fail "$where: device marker at [dict get $device x] [dict get $device y] lies in no $marker rectangle of the layout"
        }
        set members {}
        foreach box [dict get $region boxes] id [dict get $region parts] {
            if {$id == $part} {
                lappend members $box
            }
        }
        if {$marker ne $layer} {
            # the active area is what lies inside the marker piece's bounds
            lassign [bbox $members] bx1 by1 bx2 by2
            set inside {}
            foreach box [dict get $regions $layer boxes] {
                lassign $box x1 y1 x2 y2
                if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
                    lappend inside $box
                }
            }
            if {![llength $inside]} {
                fail "$where: no $layer inside the $marker piece that holds the device marker"
            }
            set members $inside
        }
        lassign [union_moments $members] area sx sy

        set area_um2 [expr {$area * $um * $um}]
        set lw [expr {[dict get $device l] * [dict get $device w] * ($lscale / 100.0) ** 2}]
        if {abs($area_um2 - $lw) > 0.01 * $lw} {
            fail [format "%s: active area %.6f um2 does not match l*w %.6f um2" $where $area_um2 $lw]
        }
        dict set device area_um2 $area_um2
        dict set device cx [expr {$sx / $area * $um}]
        dict set device cy [expr {$sy / $area * $um}]
        lappend result $device
    }
    return $result
}

proc geometry::bbox {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Guard rings

# Counts the gaps of one ring on a compressed grid. Returns {gaps cells}, cells
# being the grid size that bounds the fill.
proc geometry::ring_gaps {shapes outer inner {margin ""}} {
    variable max_grid_cells
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    # Any positive margin works. It only keeps the border cells outside the ring.
    if {$margin eq ""} {
        set margin [expr {0.01 * max($ox2 - $ox1, $oy2 - $oy1)}]
    }
    set gx1 [expr {$ox1 - $margin}]
    set gy1 [expr {$oy1 - $margin}]
    set gx2 [expr {$ox2 + $margin}]
    set gy2 [expr {$oy2 + $margin}]

    # shapes reaching into the band, clipped to the grid
    set kept {}
    set xs [list $gx1 $gx2 $ox1 $ox2 $ix1 $ix2]
    set ys [list $gy1 $gy2 $oy1 $oy2 $iy1 $iy2]
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        set cx1 [expr {max($x1, $ox1)}]
        set cy1 [expr {max($y1, $oy1)}]
        set cx2 [expr {min($x2, $ox2)}]
        set cy2 [expr {min($y2, $oy2)}]
        if {$cx1 >= $cx2 || $cy1 >= $cy2} continue
        if {$cx1 >= $ix1 && $cy1 >= $iy1 && $cx2 <= $ix2 && $cy2 <= $iy2} continue
        set clipped [list [expr {max($x1, $gx1)}] [expr {max($y1, $gy1)}] \
                          [expr {min($x2, $gx2)}] [expr {min($y2, $gy2)}]]
        lappend kept $clipped
        lappend xs [lindex $clipped 0] [lindex $clipped 2]
        lappend ys [lindex $clipped 1] [lindex $clipped 3]
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set cells [expr {$nx * $ny}]
    if {$cells > $max_grid_cells} {
        fail "ring grid of $cells cells is over the limit of $max_grid_cells"
    }

    set solid [lrepeat $cells 0]
    foreach shape $kept {
        lassign $shape x1 y1 x2 y2
        set i1 [lsearch -sorted -real $xs $x1]
        set i2 [lsearch -sorted -real $xs $x2]
        set j1 [lsearch -sorted -real $ys $y1]
        set j2 [lsearch -sorted -real $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lset solid [expr {$i * $ny + $j}] 1
            }
        }
    }
    set inside_x {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend inside_x [expr {[lindex $xs $i] >= $ix1 && [lindex $xs $i+1] <= $ix2}]
    }
    set inside_y {}
    for {set j 0} {$j < $ny} {incr j} {
        lappend inside_y [expr {[lindex $ys $j] >= $iy1 && [lindex $ys $j+1] <= $iy2}]
    }

    # flood from the border through open cells
    set seen [lrepeat $cells 0]
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {$i > 0 && $i < $nx - 1 && $j > 0 && $j < $ny - 1} continue
            set k [expr {$i * $ny + $j}]
            if {![lindex $solid $k] && ![lindex $seen $k]} {
                lset seen $k 1
                lappend queue $k
            }
        }
    }
    set leak 0
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set k [lindex $queue $head]
        set i [expr {$k / $ny}]
        set j [expr {$k % $ny}]
        if {[lindex $inside_x $i] && [lindex $inside_y $j]} {
            set leak 1
            break
        }
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $a >= $nx || $b < 0 || $b >= $ny} continue
            set n [expr {$a * $ny + $b}]
            if {[lindex $solid $n] || [lindex $seen $n]} continue
            lset seen $n 1
            lappend queue $n
        }
    }
    if {!$leak} {
        return [list 0 $cells]
    }

    # pieces of the broken ring
    set pieces 0
    set seen [lrepeat $cells 0]
    for {set start 0} {$start < $cells} {incr start} {
        if {![lindex $solid $start] || [lindex $seen $start]} continue
        incr pieces
        lset seen $start 1
        set queue [list $start]
        for {set head 0} {$head < [llength $queue]} {incr head} {
            set k [lindex $queue $head]
            set i [expr {$k / $ny}]
            set j [expr {$k % $ny}]
            foreach {di dj} {-1 0 1 0 0 -1 0 1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $a >= $nx || $b < 0 || $b >= $ny} continue
                set n [expr {$a * $ny + $b}]
                if {![lindex $solid $n] || [lindex $seen $n]} continue
                lset seen $n 1
                lappend queue $n
            }
        }
    }
    return [list [expr {max(1, $pieces)}] $cells]
}


# One cell

proc geometry::measure_cell {dir cell netlist} {
    variable tap_layers
    set groupspath [file join $dir $cell.groups]
    set magpath [file join $dir ${cell}_flat.mag]
    set extpath [file join $dir ${cell}_flat.ext]
    set decl [read_groups $groupspath $cell]
    set layout [read_mag $magpath]
    set extraction [read_ext $extpath]
    set lscale [dict get $extraction lscale]
    set parents [dict get $extraction parents]
    set devices [dict get $extraction devices]

    compare_netlist $cell $devices $lscale $extpath $netlist [dict get $extraction ports]
    set devices [gate_regions $devices $layout $lscale]

    # sort devices into groups and dummies
    variable group_terminal
    set nets [dict create]
    dict for {name group} [dict get $decl groups] {
        dict set nets [dict get $group terminal]:[net_root $parents [dict get $group net]] $name
    }
    set dummy_nets [lmap net [dict get $decl dummies] {net_root $parents $net}]
    set members [dict create]

    # A resistor is the one chain of segments between its declared ends. Inner nodes
    # may not be another resistor's end or a dummy net, so resistors that share an
    # end (a bridge, a pair on one rail) are still told apart.
    set chained [dict create]
    set ends {}
    dict for {name group} [dict get $decl groups] {
        if {[dict get $group terminal] eq "resistor"} {
            lappend ends [net_root $parents [dict get $group net]] [net_root $parents [dict get $group far]]
        }
    }
    set segments {}
    foreach device $devices index [lsearch -all $devices *] {
        if {[dict get $device model] eq "rppd"} {
            lappend segments [list $index [dict get $device d1] [dict get $device d2]]
        }
    }
    dict for {name group} [dict get $decl groups] {
        if {[dict get $group terminal] ne "resistor"} continue
        set start [net_root $parents [dict get $group net]]
        set far [net_root $parents [dict get $group far]]
        set blocked [concat $ends $dummy_nets]
        set paths [chains $segments [dict keys $chained] $start $far $blocked {} {}]
        set span "[dict get $group net] to [dict get $group far]"
        if {![llength $paths]} {
            fail "[dict get $group where]: resistor $name does not run from $span in $extpath"
        }
        if {[llength $paths] > 1} {
            fail "[dict get $group where]: resistor $name has more than one chain from $span in $extpath"
        }
        foreach index [lindex $paths 0] {
            dict set chained $index $name
            dict lappend members $name [lindex $devices $index]
        }
    }
    set dummies 0
    set untied 0
    set declared [dict get $decl model]
    foreach device $devices index [lsearch -all $devices *] {
        lassign [lmap key {where model gate sub d1 d2} {dict get $device $key}] where model gate sub d1 d2
        if {$declared ne "" && [string tolower $model] ne $declared} {
            fail "$where: device $model in a cell declared as $declared"
        }
        if {[dict exists $chained $index]} continue
        set terminal [dict get $group_terminal $model]
        set candidates [dict get [dict create top [list $gate] collector [list $d2] drain [list $d1 $d2] resistor {}] $terminal]
        set matched [lsort -unique [lmap net $candidates {
            expr {[dict exists $nets $terminal:$net] ? [dict get $nets $terminal:$net] : [continue]}
        }]]
        if {[llength $matched] > 1} {
            fail "$where: device is on the $terminal nets of groups [join $matched { and }]"
        }
        if {[llength $matched] == 1} {
            dict lappend members $matched $device
        } elseif {$d1 eq $d2 && $d1 in $dummy_nets} {
            # a cap_cmim has no substrate terminal to tie, and an rppd's gate is its body
            incr dummies
            if {($model ne "rppd" && $gate ne $d1) || ($sub ne "None" && $sub ne $d1)} {
                incr untied
            }
        } else {
            fail "$where: device (gate $gate, diffusion $d1 $d2) belongs to no group and is not a dummy"
        }
    }

    # centroids
    set total_area 0.0
    set total_x 0.0
    set total_y 0.0
    set centres [dict create]
    dict for {name group} [dict get $decl groups] {
        set gwhere [dict get $group where]
        if {![dict exists $members $name]} {
            fail "$gwhere: group $name (drain [dict get $group net]) has no devices in $extpath"
        }
        set area 0.0
        set sx 0.0
        set sy 0.0
        foreach device [dict get $members $name] {
            set a [dict get $device area_um2]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * [dict get $device cx]}]
            set sy [expr {$sy + $a * [dict get $device cy]}]
        }
        if {$area <= 0} {
            fail "$gwhere: group $name has no gate area"
        }
        dict set centres $name [list [expr {$sx / $area}] [expr {$sy / $area}]]
        set total_area [expr {$total_area + $area}]
        set total_x [expr {$total_x + $sx}]
        set total_y [expr {$total_y + $sy}]
    }
    set ax [expr {$total_x / $total_area}]
    set ay [expr {$total_y / $total_area}]
    set worst_group ""
    set worst -1.0
    dict for {name centre} $centres {
        lassign $centre gx gy
        set distance [expr {hypot($gx - $ax, $gy - $ay)}]
        if {$distance > $worst} {
            set worst $distance
            set worst_group $name
        }
    }

    # Unit ratios, the worst when a cell declares several. The figure is the size of
    # the error, so a mirror short of output units cannot meet a max of 0 by being negative.
    set ratio_err ""
    foreach ratio [dict get $decl ratios] {
        set over [llength [dict get $members [dict get $ratio over]]]
        set under [llength [dict get $members [dict get $ratio under]]]
        set error [expr {abs(double($over) / $under - [dict get $ratio ratio])}]
        set ratio_err [larger $ratio_err $error]
    }

    # rings
    set scale [dict get $layout scale]
    set rects [dict get $layout rects]
    set gaps 0
    set cells 0
    foreach ring [dict get $decl rings] {
        set shapes {}
        foreach layer [dict get $tap_layers [dict get $ring kind]] {
            if {[dict exists $rects $layer]} {
                lappend shapes {*}[dict get $rects $layer]
            }
        }
        lassign [ring_gaps $shapes [lmap v [dict get $ring outer] {to_layout $v $scale}] \
                     [lmap v [dict get $ring inner] {to_layout $v $scale}]] ring_gaps ring_cells
        incr gaps $ring_gaps
        incr cells $ring_cells
    }

    return [dict create cell $cell groups [dict size [dict get $decl groups]] \
        worst_group $worst_group centroid_err_um $worst dummies $dummies \
        untied_dummies $untied ratio_err $ratio_err rings [llength [dict get $decl rings]] \
        ring_gaps $gaps ring_grid_cells $cells]
}

# Chains of unclaimed segments from net to far, as lists of device indices; the
# search stops at two, which is already one too many
proc geometry::chains {segments claimed net far blocked used found} {
    foreach segment $segments {
        lassign $segment index a b
        if {$index in $claimed || $index in $used} continue
        if {$a eq $net} {
            set next $b
        } elseif {$b eq $net} {
            set next $a
        } else {
            continue
        }
        set path [concat $used [list $index]]
        if {$next eq $far} {
            lappend found $path
        } elseif {$next ni $blocked} {
            set found [chains $segments $claimed $next $far [concat $blocked [list $net]] $path $found]
        }
        if {[llength $found] > 1} break
    }
    return $found
}

# All cells

proc geometry::measure_cells {dir netlist cells} {
    variable netlists
    set netlists {}
    set results {}
    foreach cell $cells {
        lappend results [measure_cell $dir $cell $netlist]
    }
    return $results
}

# Signed error of larger magnitude, "" standing for none. On equal magnitudes the
# positive one is kept, so that the order of the cells never changes the figure.
proc geometry::larger {kept error} {
    if {$error eq ""} {
        return $kept
    }
    if {$kept eq "" || abs($error) > abs($kept) || (abs($error) == abs($kept) && $error > $kept)} {
        return $error
    }
    return $kept
}

# ratio_err is "" when no cell declares a ratio
proc geometry::worst {results} {
    set figures [dict create centroid_err_um 0.0 untied_dummies 0 ring_gaps 0]
    set ratio_err ""
    foreach result $results {
        dict for {name value} $figures {
            dict set figures $name [expr {max($value, [dict get $result $name])}]
        }
        set ratio_err [larger $ratio_err [dict get $result ratio_err]]
    }
    dict set figures ratio_err $ratio_err
    return $figures
}

proc geometry::format_ratio {error} {
    if {$error eq ""} {
        return -
    }
    return [format %.4f $error]
}

proc geometry::write_report {path results} {
    set columns {cell groups worst_group centroid_err_um dummies untied_dummies ratio_err rings ring_gaps ring_grid_cells}
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $columns \t]
    foreach result $results {
        dict set result centroid_err_um [format %.4f [dict get $result centroid_err_um]]
        dict set result ratio_err [format_ratio [dict get $result ratio_err]]
        puts $out [join [lmap column $columns {dict get $result $column}] \t]
    }
    close $out
}

# Command line

# Options and cells of a command bench: -netlist, -dir and -report, then the cells
proc geometry::command_line {argv script} {
    set usage "usage: tclsh $script -netlist NETLIST -dir FLATDIR -report REPORTFILE CELL \[CELL ...\]"
    set options [dict create]
    while {[llength $argv] && [string index [lindex $argv 0] 0] eq "-"} {
        set argv [lassign $argv option]
        if {$option ni {-netlist -dir -report}} {
            fail "unknown option $option\n$usage"
        }
        if {![llength $argv]} {
            fail "option $option needs a value\n$usage"
        }
        set argv [lassign $argv value]
        dict set options $option $value
    }
    foreach option {-netlist -dir -report} {
        if {![dict exists $options $option]} {
            fail "option $option is missing\n$usage"
        }
    }
    if {![llength $argv]} {
        fail "no cell given\n$usage"
    }
    if {[llength [lsort -unique $argv]] != [llength $argv]} {
        fail "a cell is given twice"
    }
    return [list $options $argv]
}

proc geometry::main {argv} {
    lassign [command_line $argv check/geometry.tcl] options argv

    set results [measure_cells [dict get $options -dir] [dict get $options -netlist] $argv]
    write_report [dict get $options -report] $results
    set figures [worst $results]
    puts [format "centroid_err_um = %.4f" [dict get $figures centroid_err_um]]
    puts "untied_dummies = [dict get $figures untied_dummies]"
    # A run with no mirror prints no ratio line, so the figure is never a made-up zero.
    if {[dict get $figures ratio_err] ne ""} {
        puts "ratio_err = [format_ratio [dict get $figures ratio_err]]"
    }
    puts "ring_gaps = [dict get $figures ring_gaps]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {geometry::main $argv} message options]} {
        puts stderr "geometry: $message"
        if {[lindex [dict get $options -errorcode] 0] ne "GEOMETRY"} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}
