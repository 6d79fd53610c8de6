# Common-centroid array of cap_cmim unit capacitors with a ring of dummy units

namespace eval ondril::cmim {
    # limits of the kit's cap_cmim generator, compared with its defaults when drawing
    variable kit_limits {wmin 2.0 wmax 30.0}
    variable max_units 64
    variable roles {A B}
    variable units {}
}

#   size     side of a square unit, um
#   units    units per capacitor, one or two capacitors (for example {1 3})
#   dummies  1 puts a ring of dummy units around the array, 0 leaves it out
proc ondril::cmim::defaults {} {
    return {size 5.0 units {1 1} dummies 1}
}

proc ondril::cmim::check {params} {
    variable kit_limits
    variable max_units
    variable roles
    ondril::known_keys cmim [ondril::cmim::defaults] $params
    set params [dict merge [ondril::cmim::defaults] $params]
    dict with params {}

    if {![string is double -strict $size]} {
        error "ondril::cmim: unit size must be a number in um, not '$size'"
    }
    set wmin [dict get $kit_limits wmin]
    set wmax [dict get $kit_limits wmax]
    if {$size < $wmin} {
        error "ondril::cmim: unit size $size um is under the $wmin um minimum of the kit's cap_cmim"
    }
    if {$size > $wmax} {
        error "ondril::cmim: unit size $size um is over the $wmax um maximum of the kit's cap_cmim"
    }

    if {![string is list $units] || [llength $units] < 1 || [llength $units] > [llength $roles]} {
        error "ondril::cmim: units must list the unit count of one or two capacitors, not '$units'"
    }
    foreach count $units {
        if {![string is integer -strict $count] || $count < 1} {
            error "ondril::cmim: every capacitor needs a whole number of units of at least 1, not '$count' in '$units'"
        }
    }
    if {$dummies ni {0 1}} {
        error "ondril::cmim: dummies must be 0 or 1 (a ring of dummy units), not '$dummies'"
    }

    # Only one capacitor can take the centre unit, so when two counts are odd
    # every count is doubled. The ratio stays as asked.
    set odd 0
    foreach count $units { incr odd [expr {$count % 2}] }
    set scale [expr {$odd > 1 ? 2 : 1}]
    set counts [lmap count $units {expr {$count * $scale}}]
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $max_units} {
        set doubled [expr {$scale == 2 ? ", counts doubled to centre both capacitors" : ""}]
        error "ondril::cmim: $total active units ([join $counts { + }]$doubled) are more than the $max_units this generator draws"
    }

    # The kit centres each plate on its origin, so the side goes on a 10 nm grid
    set snapped [ondril::snap_um $size 10]
    if {$snapped != $size} {
        dict set params rounded "unit size $size um requested, drawn as $snapped um"
    }
    dict set params size $snapped
    dict set params scale $scale
    dict set params counts $counts
    dict set params roles [lrange $roles 0 [llength $counts]-1]
    return $params
}

# Active units on an R by C grid, R the largest divisor of the total that is no
# more than its square root. Returns a list of rows, bottom row first.
# The geometry check counts the units of two capacitors against their ratio
proc ondril::cmim::ratio_record {counts roles} {
    if {[llength $counts] != 2} {
        return {}
    }
    lassign $counts first second
    set divisor [ondril::cmim::gcd $first $second]
    return [list "ratio C[lindex $roles 1] C[lindex $roles 0] [expr {$second / $divisor}]/[expr {$first / $divisor}]"]
}

proc ondril::cmim::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

proc ondril::cmim::core {counts roles} {
    set total [tcl::mathop::+ {*}$counts]
    set rows 1
    for {set r 1} {$r * $r <= $total} {incr r} {
        if {$total % $r == 0} { set rows $r }
    }
    set columns [expr {$total / $rows}]
    set grid [lrepeat $total ""]

    # centre unit, present when the total is odd, to the capacitor of odd count
    set pairs {}
    foreach count $counts { lappend pairs [expr {$count / 2}] }
    if {$total % 2} {
        set centre [expr {$total / 2}]
        foreach count $counts role $roles {
            if {$count % 2} { lset grid $centre $role }
        }
    }

    # point-symmetric pairs of cells, inner pairs first
    set orbits {}
    set cr [expr {($rows - 1) / 2.0}]
    set cc [expr {($columns - 1) / 2.0}]
    for {set index 0} {$index < $total / 2} {incr index} {
        set r [expr {$index / $columns}]
        set c [expr {$index % $columns}]
        lappend orbits [list [expr {($r - $cr) ** 2 + ($c - $cc) ** 2}] $index]
    }
    set orbits [lsort -real -index 0 [lsort -integer -index 1 $orbits]]

    # deal the pairs out, each to the capacitor with most of its share left
    set left $pairs
    foreach orbit $orbits {
        set index [lindex $orbit 1]
        set best -1
        foreach have $left want $pairs k [lsearch -all $pairs *] {
            if {$have == 0} continue
            if {$best < 0 || $have * [lindex $pairs $best] > [lindex $left $best] * $want} {
                set best $k
            }
        }
        set role [lindex $roles $best]
        lset grid $index $role
        lset grid [expr {$total - 1 - $index}] $role
        lset left $best [expr {[lindex $left $best] - 1}]
    }

    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend out [lrange $grid [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $out
}

# Full grid of roles with the dummy ring (D), bottom row first
proc ondril::cmim::grid {counts roles dummies} {
    set core [ondril::cmim::core $counts $roles]
    if {!$dummies} {
        return $core
    }
    set width [expr {[llength [lindex $core 0]] + 2}]
    set out [list [lrepeat $width D]]
    foreach row $core {
        lappend out [list D {*}$row D]
    }
    lappend out [lrepeat $width D]
    return $out
}

# Pattern word for the .groups file, top row first
proc ondril::cmim::pattern {grid} {
    return [join [lmap row [lreverse $grid] {join $row ""}] /]
}

# One unit from the kit's generator, kept as a subcell definition
proc ondril::cmim::unit {size} {
    variable kit_limits
    variable units
    if {[dict exists $units $size]} {
        return [dict get $units $size]
    }
    set defaults [::sg13g2::cap_cmim_defaults]
    foreach {key kit} {wmin wmin wmax wmax} {
        if {[dict get $defaults $kit] != [dict get $kit_limits $key]} {
            error "ondril::cmim: the kit's cap_cmim now has $kit [dict get $defaults $kit], this generator expects [dict get $kit_limits $key]"
        }
    }
    # guard 1 would make it a cap_rfcmim, and the ports are ours
    set params [dict merge $defaults [dict create w $size l $size nx 1 ny 1 guard 0 doports 0 upcontact 0]]
    set check [::sg13g2::cap_cmim_check $params]
    foreach key {w l} {
        if {[dict get $check $key] != $size} {
            error "ondril::cmim: the kit changed $key of cap_cmim from $size to [dict get $check $key]"
        }
    }

    lassign [ondril::kit_cell cap_cmim $params] def rects

    set plate [ondril::bbox [concat [dict get $rects mimcap] [dict get $rects mimcapcontact]]]
    set side [ondril::iu $size]
    if {$plate ne [list [expr {-$side / 2}] [expr {-$side / 2}] [expr {$side / 2}] [expr {$side / 2}]]} {
        error "ondril::cmim: the kit drew a $size um cap_cmim with its plate at $plate, not centred on its origin"
    }
    set top [dict get $rects mimcapcontact]
    if {[dict exists $rects metal6]} {
        lappend top {*}[dict get $rects metal6]
    }
    set info [dict create def $def size $size plate $plate \
        top [ondril::bbox $top] bottom [ondril::bbox [dict get $rects metal5]]]
    dict set units $size $info
    return $info
}

proc ondril::cmim::draw {name params} {
    set params [ondril::cmim::check $params]
    dict with params {}
    set unit [ondril::cmim::unit $size]
    set grid [ondril::cmim::grid $counts $roles $dummies]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    ondril::begin_cell $name

    # TopMetal1 width and space (TM1.a, TM1.b)
    set wide [ondril::iu 1.64]
    # A dummy's TopVia1 sits 1.2 um from its plate contact, past the 1.17 um of the kit's Magic rules
    set gap [ondril::iu 1.2]
    set via [ondril::iu 0.62]
    set reach [expr {$gap + $via + [ondril::iu 0.32]}]
    set m5reach [expr {$gap + $via + [ondril::iu 0.1]}]
    set overlap [ondril::iu 0.2]

    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    set half $tx2
    lassign [dict get $unit bottom] mx1 my1 mx2 my2

    # Each channel between columns holds one track per capacitor, A units
    # reach left and B units right, so no track crosses another.
    set pitch_x [expr {2 * $half + (1 + 2 * [llength $roles]) * $wide}]
    set pitch_y [expr {2 * $half + $wide}]

    # units
    set count [dict create D 0]
    foreach role $roles { dict set count $role 0 }
    set tracks [dict create]
    set dummy_tabs {}
    foreach row $grid r [lsearch -all $grid *] {
        foreach role $row c [lsearch -all $row *] {
            set x [expr {$c * $pitch_x}]
            set y [expr {$r * $pitch_y}]
            dict incr count $role
            set label [expr {$role eq "D" ? "D" : "C$role"}]
            ondril::place $unit $label[dict get $count $role] $x $y
            set xl [expr {$x - $half}]
            set xr [expr {$x + $half}]
            switch -- $role {
                A {
                    ondril::paint metal6 [expr {$xl - 2 * $wide}] [expr {$y - $half}] [expr {$xl + $overlap}] [expr {$y + $half}]
                    dict lappend tracks A.$c [expr {$xl - 2 * $wide}] [expr {$y - $half}] [expr {$y + $half}]
                }
                B {
                    ondril::paint metal6 [expr {$xr - $overlap}] [expr {$y - $half}] [expr {$xr + 2 * $wide}] [expr {$y + $half}]
                    dict lappend tracks B.$c [expr {$xr + $wide}] [expr {$y - $half}] [expr {$y + $half}]
                }
                D {
                    if {$c == 0} {
                        set side west
                    } elseif {$c == $columns - 1} {
                        set side east
                    } elseif {$r == $rows - 1} {
                        set side north
                    } else {
                        set side south
                    }
                    lappend dummy_tabs $side $x $y
                }
            }
        }
    }

    # bottom plates, one Metal5 strip a column and a strap at each end
    set ytop [expr {($rows - 1) * $pitch_y + $half}]
    set ybottom [expr {-$half}]
    set m5top [expr {($rows - 1) * $pitch_y + $my2}]
    set m5bottom $my1
    if {$dummies} {
        set striptop [expr {$ytop + $m5reach}]
        set stripbottom [expr {$ybottom - $m5reach}]
        set bustop [expr {$ytop + $reach + $wide}]
        set busbottom [expr {$ybottom - $reach - $wide}]
    } else {
        set striptop [expr {$m5top + [ondril::iu 1.0]}]
        set stripbottom [expr {$m5bottom - [ondril::iu 1.0]}]
        set bustop [expr {$ytop + $wide}]
        set busbottom [expr {$ybottom - $wide}]
    }
    set xfirst [expr {$dummies ? -$half - $m5reach : $mx1}]
    set xlast [expr {($columns - 1) * $pitch_x + ($dummies ? $half + $m5reach : $mx2)}]
    for {set c 0} {$c < $columns} {incr c} {
        set x1 [expr {$c == 0 ? $xfirst : $c * $pitch_x + $mx1}]
        set x2 [expr {$c == $columns - 1 ? $xlast : $c * $pitch_x + $mx2}]
        ondril::paint metal5 $x1 $stripbottom $x2 $striptop
    }
    ondril::paint metal5 $xfirst $m5top $xlast $striptop
    ondril::paint metal5 $xfirst $stripbottom $xlast $m5bottom

    # dummy plates tied to the bottom plates through TopVia1
    set vias {}
    foreach {side x y} $dummy_tabs {
        set xl [expr {$x - $half}]
        set xr [expr {$x + $half}]
        set yl [expr {$y - $half}]
        set yh [expr {$y + $half}]
        set v [expr {$via / 2}]
        switch -- $side {
            west {
                ondril::paint metal6 [expr {$xl - $reach}] $yl [expr {$xl + $overlap}] $yh
                lappend vias [expr {$xl - $gap - $via}] [expr {$y - $v}] [expr {$xl - $gap}] [expr {$y + $v}]
            }
            east {
                ondril::paint metal6 [expr {$xr - $overlap}] $yl [expr {$xr + $reach}] $yh
                lappend vias [expr {$xr + $gap}] [expr {$y - $v}] [expr {$xr + $gap + $via}] [expr {$y + $v}]
            }
            north {
                ondril::paint metal6 $xl [expr {$yh - $overlap}] $xr [expr {$yh + $reach}]
                lappend vias [expr {$x - $v}] [expr {$yh + $gap}] [expr {$x + $v}] [expr {$yh + $gap + $via}]
            }
            south {
                ondril::paint metal6 $xl [expr {$yl - $reach}] $xr [expr {$yl + $overlap}]
                lappend vias [expr {$x - $v}] [expr {$yl - $gap - $via}] [expr {$x + $v}] [expr {$yl - $gap}]
            }
        }
    }
    foreach {x1 y1 x2 y2} $vias {
        ondril::paint via5 $x1 $y1 $x2 $y2
    }

    # top plate tracks, A up to its bus above the array and B down to its bus below
    set extent [dict create]
    dict for {key spans} $tracks {
        set role [lindex [split $key .] 0]
        set x1 [lindex $spans 0]
        set ys [lmap {x y1 y2} $spans {list $y1 $y2}]
        set ys [concat {*}$ys]
        if {$role eq "A"} {
            ondril::paint metal6 $x1 [tcl::mathfunc::min {*}$ys] [expr {$x1 + $wide}] [expr {$bustop + $wide}]
        } else {
            ondril::paint metal6 $x1 [expr {$busbottom - $wide}] [expr {$x1 + $wide}] [tcl::mathfunc::max {*}$ys]
        }
        dict lappend extent $role $x1 [expr {$x1 + $wide}]
    }
    set index 1
    foreach role $roles {
        set xs [dict get $extent $role]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$role eq "A"} {
            set y1 $bustop
        } else {
            set y1 [expr {$busbottom - $wide}]
        }
        ondril::paint metal6 $x1 $y1 $x2 [expr {$y1 + $wide}]
        ondril::port T$role metal6 $x1 $y1 $x2 [expr {$y1 + $wide}] $index
        incr index
    }
    ondril::port BOT metal5 $xfirst $m5top $xlast $striptop $index
    ondril::save_cell $name

    # netlist: top plate first, one line a unit
    set model [format "cap_cmim w=%su l=%su" $size $size]
    set lines {}
    foreach role $roles n $counts {
        for {set k 1} {$k <= $n} {incr k} {
            lappend lines "XC$role$k T$role BOT $model"
        }
    }
    for {set k 1} {$k <= [dict get $count D]} {incr k} {
        lappend lines "XD$k BOT BOT $model"
    }
    if {[info exists rounded]} {
        puts "ondril: $name $rounded"
        set lines [linsert $lines 0 "* $rounded"]
    }
    if {$scale != 1} {
        puts "ondril: $name units [join $units :] drawn as [join $counts :]"
    }
    set ports [lmap role $roles {string cat T $role}]
    ondril::write_spice $name "$ports BOT" $lines

    set records [list "device cap_cmim" "pattern [ondril::cmim::pattern $grid]"]
    foreach role $roles {
        lappend records "group C$role top T$role"
    }
    if {$dummies} {
        lappend records "dummy BOT"
    }
    lappend records {*}[ondril::cmim::ratio_record $counts $roles]
    ondril::write_groups $name $records
    return [lmap role $roles {string cat C $role}]
}
