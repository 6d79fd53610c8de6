# Latch-up tie distance and wide-metal spacing margins of primitive cells, from Magic's flat layout

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval rules {
    # Every layer with wide-metal rules, its alias in the tech file, then name,
    # width, parallel run and spacing (um) of each rule. The run of the first rule
    # of a layer is also the run over which its nearest facing pair is looked for.
    variable wide_rules {
        Metal1    allm1 {M1.e 0.3 1.0 0.22   M1.f 10.0 10.0 0.6}
        Metal2    allm2 {M2.e 0.39 1.0 0.24  M2.f 10.0 10.0 0.6}
        Metal3    allm3 {M3.e 0.39 1.0 0.24  M3.f 10.0 10.0 0.6}
        Metal4    allm4 {M4.e 0.39 1.0 0.24  M4.f 10.0 10.0 0.6}
        Metal5    allm5 {M5.e 0.39 1.0 0.24  M5.f 10.0 10.0 0.6}
        TopMetal2 allm7 {TM2.bR 5.0 50.0 5.0}
    }
    # Ordinary spacing of the same layers, name and spacing (um), from M1.b to
    # M5.b and TM2.b in the kit's ihp-sg13g2-drc.tech. TopMetal1 has no wide rule
    # (its spacing is TM1.b, 1.64 um), so it is not measured at all.
    variable spacing_rules {
        Metal1    {M1.b 0.18}
        Metal2    {M2.b 0.21}
        Metal3    {M3.b 0.21}
        Metal4    {M4.b 0.21}
        Metal5    {M5.b 0.21}
        TopMetal2 {TM2.b 2.0}
    }
    variable tolerance_um 1e-4
    # Caps the grid of one layer and the boxes of one tie-distance search. Both
    # stay far below it on the sample cells; it stops a broken input from running away.
    variable max_cells 4000000
    variable sets {}
}

proc rules::fail {message} {
    geometry::fail $message
}

# Type sets of the tech file

# Expands an alias of the tech file to canonical type names. A leading * adds
# every contact that has the type as a residue, as Magic does.
proc rules::expand {name types residues aliases where {depth 0}} {
    if {$depth > 20} {
        fail "$where: alias $name does not resolve"
    }
    if {[string index $name 0] eq "*"} {
        set base [string range $name 1 end]
        if {![dict exists $types $base]} {
            fail "$where: '$name' names no type"
        }
        set base [dict get $types $base]
        set result [list $base]
        dict for {contact parts} $residues {
            if {$base in $parts} {
                lappend result $contact
            }
        }
        return $result
    }
    if {[dict exists $aliases $name]} {
        set result {}
        foreach part [dict get $aliases $name] {
            lappend result {*}[expand $part $types $residues $aliases $where [expr {$depth + 1}]]
        }
        return [lsort -unique $result]
    }
    if {[dict exists $types $name]} {
        return [list [dict get $types $name]]
    }
    fail "$where: '$name' is neither a type nor an alias"
}

# N+ active, substrate ties, wells that are no p-well, and each metal layer,
# from the tech file's contact residues and its own aliases
proc rules::tech_sets {} {
    variable sets
    variable wide_rules
    if {[dict size $sets]} {
        return $sets
    }
    set types [geometry::tech_types]
    set path [dict get [geometry::tech_file] path]

    set residues [dict create]
    foreach entry [geometry::tech_section contact] {
        lassign $entry number line
        set words [geometry::words $line]
        if {[lindex $words 0] eq "contact"} {
            set words [lrange $words 1 end]
        }
        if {[lindex $words 0] eq "stackable"} continue
        if {[llength $words] < 3} {
            fail "$path:$number: cannot read this line of the contact section"
        }
        set names {}
        foreach word $words {
            if {![dict exists $types $word]} {
                fail "$path:$number: contact names '$word', not a type"
            }
            lappend names [dict get $types $word]
        }
        dict set residues [lindex $names 0] [lrange $names 1 end]
    }
    set aliases [dict create]
    foreach entry [geometry::tech_section aliases] {
        lassign $entry number line
        set words [geometry::words $line]
        if {[llength $words] != 2} {
            fail "$path:$number: cannot read this line of the aliases section"
        }
        dict set aliases [lindex $words 0] [split [lindex $words 1] ,]
    }
    if {![dict size $residues] || ![dict size $aliases]} {
        fail "$path: no contact or aliases section"
    }

    set found [dict create]
    foreach {key names} {nplus {allnactive allnactivetap} ties allpactivetap wells allnwell} {
        set layers {}
        foreach name $names {
            if {![dict exists $aliases $name]} {
                fail "$path: no alias $name"
            }
            lappend layers {*}[expand $name $types $residues $aliases $path]
        }
        dict set found $key [lsort -unique $layers]
    }
    # The kit's deck takes PWell:block out of the p-well, like an n-well.
    dict lappend found wells [dict get $types pblock]
    foreach {layer name rules} $wide_rules {
        if {![dict exists $aliases $name]} {
            fail "$path: no alias $name"
        }
        dict set found metal $layer [expand $name $types $residues $aliases $path]
    }
    set sets $found
    return $sets
}

proc rules::gather {rects layers} {
    set boxes {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend boxes {*}[dict get $rects $layer]
        }
    }
    return $boxes
}

# Compressed grids

# Sorted x and y coordinates of the boxes
proc rules::axes {boxes} {
    variable max_cells
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set cells [expr {max([llength $xs] - 1, 0) * max([llength $ys] - 1, 0)}]
    if {$cells > $max_cells} {
        fail "grid of $cells cells is over the limit of $max_cells"
    }
    return [list $xs $ys]
}

proc rules::blank {axes} {
    lassign $axes xs ys
    return [lrepeat [expr {max([llength $xs] - 1, 0) * max([llength $ys] - 1, 0)}] 0]
}

# Sets the grid cells under the boxes to value. Cells are indexed i * ny + j.
proc rules::paint {axes name boxes value} {
    upvar 1 $name cells
    lassign $axes xs ys
    set ny [expr {[llength $ys] - 1}]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set i1 [lsearch -sorted -real $xs $x1]
        set i2 [lsearch -sorted -real $xs $x2]
        set j1 [lsearch -sorted -real $ys $y1]
        set j2 [lsearch -sorted -real $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                lset cells [expr {$i * $ny + $j}] $value
            }
        }
    }
}

# Disjoint boxes over the set cells: the runs along x of each row, joined with
# the same run of the rows above. Each box spans a whole run of its rows.
proc rules::strips {axes cells} {
    lassign $axes xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set open [dict create]
    set result {}
    for {set j 0} {$j < $ny} {incr j} {
        set runs {}
        set start -1
        for {set i 0} {$i <= $nx} {incr i} {
            set filled [expr {$i < $nx && [lindex $cells [expr {$i * $ny + $j}]] != 0}]
            if {$filled && $start < 0} {
                set start $i
            } elseif {!$filled && $start >= 0} {
                lappend runs [list [lindex $xs $start] [lindex $xs $i]]
                set start -1
            }
        }
        set next [dict create]
        foreach run $runs {
            dict set next $run [expr {[dict exists $open $run] ? [dict get $open $run] : [lindex $ys $j]}]
        }
        dict for {run y1} $open {
            if {![dict exists $next $run]} {
                lappend result [list [lindex $run 0] $y1 [lindex $run 1] [lindex $ys $j]]
            }
        }
        set open $next
    }
    dict for {run y1} $open {
        lappend result [list [lindex $run 0] $y1 [lindex $run 1] [lindex $ys end]]
    }
    return $result
}

# Disjoint boxes covering the union of keep less the union of cut
proc rules::subtract {keep {cut {}}} {
    if {![llength $keep]} {
        return {}
    }
    set axes [axes [concat $keep $cut]]
    set cells [blank $axes]
    paint $axes cells $keep 1
    paint $axes cells $cut 0
    return [strips $axes $cells]
}

proc rules::transpose {boxes} {
    return [lmap box $boxes {
        lassign $box x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }]
}

# LU.b

# Distance from a point to the nearest site
proc rules::nearest {x y sites} {
    set best Inf
    foreach site $sites {
        lassign $site x1 y1 x2 y2
        set distance [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

# Positions along an edge from a to b where two sites are equally far, with
# the ends and the knees of both distance functions. A site is {from to
# offset}, its extent along the edge and its distance across it.
proc rules::crossings {a b one two} {
    lassign $one from1 to1 offset1
    lassign $two from2 to2 offset2
    set points [list $a $b]
    foreach point [list $from1 $to1 $from2 $to2] {
        if {$point > $a && $point < $b} {
            lappend points $point
        }
    }
    set points [lsort -real -unique $points]
    set result $points
    # Between knees each squared distance is (x - c)^2 + offset^2 or offset^2 alone.
    set k [expr {$offset2 ** 2 - $offset1 ** 2}]
    foreach lo [lrange $points 0 end-1] hi [lrange $points 1 end] {
        set mid [expr {($lo + $hi) / 2.0}]
        set c1 [expr {$mid < $from1 ? $from1 : ($mid > $to1 ? $to1 : "")}]
        set c2 [expr {$mid < $from2 ? $from2 : ($mid > $to2 ? $to2 : "")}]
        set roots {}
        if {$c1 ne "" && $c2 ne ""} {
            if {$c1 != $c2} {
                lappend roots [expr {($c1 ** 2 - $c2 ** 2 - $k) / (2.0 * ($c1 - $c2))}]
            }
        } elseif {$c1 ne "" && $k >= 0} {
            lappend roots [expr {$c1 - sqrt($k)}] [expr {$c1 + sqrt($k)}]
        } elseif {$c2 ne "" && $k <= 0} {
            lappend roots [expr {$c2 - sqrt(-$k)}] [expr {$c2 + sqrt(-$k)}]
        }
        foreach root $roots {
            if {$root >= $lo && $root <= $hi} {
                lappend result $root
            }
        }
    }
    return $result
}

# Points of a box's outline where the nearest of two sites can be farthest:
# corners and the crossings on each side
proc rules::outline_points {box sites} {
    lassign $box x1 y1 x2 y2
    set points [list [list $x1 $y1] [list $x2 $y1] [list $x1 $y2] [list $x2 $y2]]
    if {[llength $sites] < 2} {
        return $points
    }
    lassign $sites one two
    foreach y [list $y1 $y2] {
        set along [lmap site [list $one $two] {
            lassign $site sx1 sy1 sx2 sy2
            list $sx1 $sx2 [expr {max($sy1 - $y, 0, $y - $sy2)}]
        }]
        foreach x [crossings $x1 $x2 {*}$along] {
            lappend points [list $x $y]
        }
    }
    foreach x [list $x1 $x2] {
        set along [lmap site [list $one $two] {
            lassign $site sx1 sy1 sx2 sy2
            list $sy1 $sy2 [expr {max($sx1 - $x, 0, $x - $sx2)}]
        }]
        foreach y [crossings $y1 $y2 {*}$along] {
            lappend points [list $x $y]
        }
    }
    return $points
}

# Largest distance from a point of the region to its nearest site, as {distance x y}.
#
# We search boxes of the region by branch and bound. Over a box, the distance
# to one site lies between the site's gap to the box and its distance from the
# farthest corner, because the distance to a rectangle is convex. The least of
# those upper bounds bounds the box, and a site whose gap is over it is never
# the nearest inside. A box left with one or two sites is solved exactly on its
# outline, at a corner or where the two are equally far: inside, a point can
# only be a maximum halfway between two opposite faces, and then the line along
# them keeps that distance out to the outline. Other boxes are halved until
# their bound is within the tolerance of the best point, so only boxes near a
# point equally far from three or more sites go deep.
proc rules::farthest {region sites tolerance} {
    variable max_cells
    set best -1.0
    set at {}
    foreach box $region {
        lassign $box x1 y1 x2 y2
        foreach point [list [list $x1 $y1] [list $x2 $y2]] {
            set distance [nearest {*}$point $sites]
            if {$distance > $best} {
                set best $distance
                set at $point
            }
        }
    }

    set stack [lmap box $region {list $box $sites}]
    set visited 0
    while {[llength $stack]} {
        lassign [lindex $stack end] box candidates
        set stack [lreplace $stack[set stack {}] end end]
        if {[incr visited] > $max_cells} {
            fail "tie distance search passed $max_cells boxes without settling"
        }
        lassign $box x1 y1 x2 y2

        set upper Inf
        set gaps {}
        foreach site $candidates {
            lassign $site sx1 sy1 sx2 sy2
            set gap [expr {hypot(max($sx1 - $x2, 0, $x1 - $sx2), max($sy1 - $y2, 0, $y1 - $sy2))}]
            set far [expr {hypot(max($sx1 - $x1, $x2 - $sx2, $sx1 - $x2, $x1 - $sx2, 0),
                                 max($sy1 - $y1, $y2 - $sy2, $sy1 - $y2, $y1 - $sy2, 0))}]
            lappend gaps $gap
            if {$far < $upper} {
                set upper $far
            }
        }
        if {$upper <= $best + $tolerance} continue
        set active {}
        foreach site $candidates gap $gaps {
            if {$gap <= $upper} {
                lappend active $site
            }
        }

        if {[llength $active] <= 2} {
            foreach point [outline_points $box $active] {
                set distance [nearest {*}$point $active]
                if {$distance > $best} {
                    set best $distance
                    set at $point
                }
            }
            continue
        }

        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set distance [nearest $cx $cy $active]
        if {$distance > $best} {
            set best $distance
            set at [list $cx $cy]
        }
        if {max($x2 - $x1, $y2 - $y1) <= $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list [list $x1 $y1 $cx $y2] $active] [list [list $cx $y1 $x2 $y2] $active]
        } else {
            lappend stack [list [list $x1 $y1 $x2 $cy] $active] [list [list $x1 $cy $x2 $y2] $active]
        }
    }
    return [list $best {*}$at]
}

# Wide-metal spacing

# Part of a region wider than width, in layout units: the union of the squares
# of a larger side that fit inside it, found as the region shrunk by half the
# width and grown back. Shrinking by a square is shrinking along x, then y,
# and a run of exactly the width vanishes.
proc rules::wide_part {region width} {
    set half [expr {$width / 2.0}]
    set shrunk $region
    foreach pass {x y} {
        set shrunk [transpose [lmap box [subtract $shrunk] {
            lassign $box x1 y1 x2 y2
            if {$x2 - $x1 <= $width} continue
            list [expr {$x1 + $half}] $y1 [expr {$x2 - $half}] $y2
        }]]
    }
    return [lmap box $shrunk {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }]
}

# Outline edges of the pieces as {side position from to piece}, side being the
# one that faces away from the piece (up, down, left, right), merged along
# their line. Given a flag grid, only the stretches with a set cell inside.
proc rules::outline {axes pieces {flags {}}} {
    lassign $axes xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set found [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set k [expr {$i * $ny + $j}]
            set piece [lindex $pieces $k]
            if {!$piece || ($flags ne "" && ![lindex $flags $k])} continue
            if {$j == $ny - 1 || ![lindex $pieces [expr {$k + 1}]]} {
                dict lappend found [list up [lindex $ys $j+1] $piece] [list [lindex $xs $i] [lindex $xs $i+1]]
            }
            if {$j == 0 || ![lindex $pieces [expr {$k - 1}]]} {
                dict lappend found [list down [lindex $ys $j] $piece] [list [lindex $xs $i] [lindex $xs $i+1]]
            }
            if {$i == $nx - 1 || ![lindex $pieces [expr {$k + $ny}]]} {
                dict lappend found [list right [lindex $xs $i+1] $piece] [list [lindex $ys $j] [lindex $ys $j+1]]
            }
            if {$i == 0 || ![lindex $pieces [expr {$k - $ny}]]} {
                dict lappend found [list left [lindex $xs $i] $piece] [list [lindex $ys $j] [lindex $ys $j+1]]
            }
        }
    }
    set edges {}
    dict for {key spans} $found {
        lassign $key side position piece
        set spans [lsort -real -index 0 $spans]
        lassign [lindex $spans 0] from to
        foreach span [lrange $spans 1 end] {
            lassign $span a b
            if {$a == $to} {
                set to $b
            } else {
                lappend edges [list $side $position $from $to $piece]
                lassign $span from to
            }
        }
        lappend edges [list $side $position $from $to $piece]
    }
    return $edges
}

# Smallest gap between a source edge and an edge of another piece that faces
# it over a run longer than run. Returns {gap x y}, x y the middle of the
# facing stretch, or nothing.
proc rules::closest_facing {sources edges run} {
    set opposite {up down down up left right right left}
    set targets [dict create up {} down {} left {} right {}]
    foreach edge $edges {
        dict lappend targets [lindex $edge 0] $edge
    }
    dict for {side list} $targets {
        dict set targets $side [lsort -real -index 1 $list]
    }

    set best Inf
    set result {}
    foreach source $sources {
        lassign $source side position from to piece
        set facing [dict get $targets [dict get $opposite $side]]
        set ahead [expr {$side in {up right}}]
        if {!$ahead} {
            set facing [lreverse $facing]
        }
        foreach edge $facing {
            lassign $edge - other a b owner
            set gap [expr {$ahead ? $other - $position : $position - $other}]
            if {$gap <= 0} continue
            if {$gap >= $best} break
            if {$owner == $piece} continue
            set lo [expr {max($from, $a)}]
            set hi [expr {min($to, $b)}]
            if {$hi - $lo <= $run} continue
            set best $gap
            set along [expr {($lo + $hi) / 2.0}]
            set across [expr {($position + $other) / 2.0}]
            set result [expr {$side in {up down} ? [list $gap $along $across] : [list $gap $across $along]}]
        }
    }
    return $result
}

# A line is wider than W where a square of a side over W fits inside its piece,
# the opening by W/2 that the kit's deck takes. A pair is a stretch of outline
# with the wide part of its piece inside, and an outline edge of another piece
# that faces it. The parallel run is the length over which the two overlap when
# one is projected onto the other, and the spacing is the distance between
# them. Nothing between them is looked at, as in the deck.

# Worst wide-metal margin of one layer, and its nearest facing pair over the
# run of the layer's first wide rule, held to the ordinary spacing rule. Each
# as {margin rule x y} in um, or nothing.
proc rules::metal_margins {boxes rules ordinary scale} {
    lassign $scale N D
    set um [expr {double($N) / ($D * 100)}]
    set region [subtract $boxes]
    set parts [geometry::components $region]

    set wide [dict create]
    set coordinates $region
    foreach {name width run spacing} $rules {
        dict set wide $name [wide_part $region [geometry::to_layout $width $scale]]
        lappend coordinates {*}[dict get $wide $name]
    }
    set axes [axes $coordinates]
    set pieces [blank $axes]
    foreach box $region part $parts {
        paint $axes pieces [list $box] [expr {$part + 1}]
    }
    set edges [outline $axes $pieces]

    set worst {}
    foreach {name width run spacing} $rules {
        if {![llength [dict get $wide $name]]} continue
        set flags [blank $axes]
        paint $axes flags [dict get $wide $name] 1
        set pair [closest_facing [outline $axes $pieces $flags] $edges [geometry::to_layout $run $scale]]
        if {![llength $pair]} continue
        lassign $pair gap x y
        set margin [expr {($gap - [geometry::to_layout $spacing $scale]) * $um}]
        if {![llength $worst] || $margin < [lindex $worst 0]} {
            set worst [list $margin $name [expr {$x * $um}] [expr {$y * $um}]]
        }
    }

    lassign $rules - - run
    lassign $ordinary name spacing
    set facing {}
    set pair [closest_facing $edges $edges [geometry::to_layout $run $scale]]
    if {[llength $pair]} {
        lassign $pair gap x y
        set margin [expr {($gap - [geometry::to_layout $spacing $scale]) * $um}]
        set facing [list $margin $name [expr {$x * $um}] [expr {$y * $um}]]
    }
    return [list $worst $facing]
}

# One cell

proc rules::layout_figures {layout where} {
    variable wide_rules
    variable spacing_rules
    variable tolerance_um
    set sets [tech_sets]
    set scale [dict get $layout scale]
    lassign $scale N D
    set um [expr {double($N) / ($D * 100)}]
    set rects [dict get $layout rects]
    set result [dict create lu_b_max_um 0.0 lu_b_at {} wide {} facing {}]

    set wells [gather $rects [dict get $sets wells]]
    set nplus [subtract [gather $rects [dict get $sets nplus]] $wells]
    if {[llength $nplus]} {
        set ties [subtract [gather $rects [dict get $sets ties]] $wells]
        if {![llength $ties]} {
            lassign [lindex $nplus 0] x y
            fail [format "%s: N+ outside an n-well at (%.3f, %.3f) um but no substrate tie outside an n-well" \
                $where [expr {$x * $um}] [expr {$y * $um}]]
        }
        lassign [farthest $nplus $ties [expr {$tolerance_um / $um}]] distance x y
        dict set result lu_b_max_um [expr {$distance * $um}]
        dict set result lu_b_at [list [expr {$x * $um}] [expr {$y * $um}]]
    }

    foreach {layer name rules} $wide_rules {
        set boxes [gather $rects [dict get $sets metal $layer]]
        if {![llength $boxes]} continue
        set margins [metal_margins $boxes $rules [dict get $spacing_rules $layer] $scale]
        foreach key {wide facing} value $margins {
            if {[llength $value] && (![llength [dict get $result $key]]
                    || [lindex $value 0] < [lindex [dict get $result $key] 0])} {
                dict set result $key $value
            }
        }
    }
    return $result
}

proc rules::measure_cell {dir cell netlist} {
    set magpath [file join $dir ${cell}_flat.mag]
    set extpath [file join $dir ${cell}_flat.ext]
    set layout [geometry::read_mag $magpath]
    set extraction [geometry::read_ext $extpath]
    geometry::compare_netlist $cell [dict get $extraction devices] [dict get $extraction lscale] $extpath $netlist [dict get $extraction ports]
    return [dict merge [dict create cell $cell] [layout_figures $layout $magpath]]
}

# All cells

proc rules::measure_cells {dir netlist cells} {
    set geometry::netlists {}
    set results {}
    foreach cell $cells {
        lappend results [measure_cell $dir $cell $netlist]
    }
    return $results
}

# Largest tie distance and smallest wide-metal margin over the cells. When no
# wide rule applies in any cell, the margin is that of the nearest facing pair
# against its layer's ordinary spacing, and with no facing pair either there
# is no margin and source is none.
proc rules::worst {results} {
    set lu_b 0.0
    set wide {}
    set facing {}
    foreach result $results {
        set lu_b [expr {max($lu_b, [dict get $result lu_b_max_um])}]
        foreach key {wide facing} {
            set value [dict get $result $key]
            if {[llength $value] && ([set $key] eq "" || [lindex $value 0] < [set $key])} {
                set $key [lindex $value 0]
            }
        }
    }
    if {$wide ne ""} {
        return [dict create lu_b_max_um $lu_b wide_space_margin_um $wide source wide]
    }
    if {$facing ne ""} {
        return [dict create lu_b_max_um $lu_b wide_space_margin_um $facing source facing]
    }
    return [dict create lu_b_max_um $lu_b source none]
}

proc rules::write_report {path results} {
    set columns {cell lu_b_max_um lu_b_at_um wide_space_margin_um wide_rule wide_at_um facing_margin_um facing_rule facing_at_um}
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $columns \t]
    foreach result $results {
        set row [list [dict get $result cell] [format %.4f [dict get $result lu_b_max_um]]]
        set at [dict get $result lu_b_at]
        lappend row [expr {[llength $at] ? [format %.4f,%.4f {*}$at] : "-"}]
        foreach key {wide facing} {
            set value [dict get $result $key]
            if {[llength $value]} {
                lassign $value margin rule x y
                lappend row [format %.4f $margin] $rule [format %.4f,%.4f $x $y]
            } else {
                lappend row - - -
            }
        }
        puts $out [join $row \t]
    }
    close $out
}

# Command line

proc rules::main {argv} {
    lassign [geometry::command_line $argv check/rules.tcl] options argv

    set results [measure_cells [dict get $options -dir] [dict get $options -netlist] $argv]
    set figures [worst $results]
    write_report [dict get $options -report] $results
    puts [format "lu_b_max_um = %.4f" [dict get $figures lu_b_max_um]]
    # A run with no facing pair prints no margin line, so the figure is never a made-up one.
    if {[dict exists $figures wide_space_margin_um]} {
        puts [format "wide_space_margin_um = %.4f" [dict get $figures wide_space_margin_um]]
    }
    switch -- [dict get $figures source] {
        facing {
            puts "note: no wide-metal rule applies in any cell, so the margin is the nearest facing pair's against its layer's ordinary spacing rule"
        }
        none {
            puts "note: no two separate metal shapes face each other over a wide rule's run in any cell, so there is no wide-space margin"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message options]} {
        puts stderr "rules: $message"
        if {[lindex [dict get $options -errorcode] 0] ne "GEOMETRY"} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}
