# Guard rings: a closed loop of tap diffusion, contacts and a Metal1 strap

namespace eval ondril::ring {
    # Units taller than this (um) get a tie strip in every gap of their row,
    # because the ring alone leaves their middle too far from a tie for LU.a and
    # LU.b (20 um).
    variable tie_height 20.0
}

#   kind   psub (p+ tap on the substrate) or nwell (n+ tap in an n-well)
#   box    the enclosed box, internal units {x1 y1 x2 y2}
#   width  tap diffusion width, um
#   net    the ring's net, labelled on its Metal1 when label is 1
#   fill   nwell only: 1 puts the whole enclosed box in the n-well, 0 only the band
proc ondril::ring::defaults {} {
    return {kind psub box {0 0 2000 2000} width 0.34 net VSS label 1 fill 1 index 1}
}

proc ondril::ring::check {params} {
    ondril::known_keys ring [ondril::ring::defaults] $params
    set params [dict merge [ondril::ring::defaults] $params]
    if {[dict get $params kind] ni {psub nwell}} {
        error "ondril::ring: kind must be psub or nwell, not [dict get $params kind]"
    }
    # a narrower band leaves its thick-oxide marker under 0.86 um (TGO.f)
    if {[dict get $params width] < 0.32} {
        error "ondril::ring: width [dict get $params width] um is under the 0.32 um minimum"
    }
    lassign [dict get $params box] x1 y1 x2 y2
    if {$x2 - $x1 < [ondril::iu 1.0] || $y2 - $y1 < [ondril::iu 1.0]} {
        error "ondril::ring: enclosed box [dict get $params box] is under 1 um"
    }
    dict set params width [ondril::snap_um [dict get $params width] 10]
    return $params
}

# Returns the ring's outer and inner boxes and its Metal1 centre line offset
proc ondril::ring::draw {params} {
    set params [ondril::ring::check $params]
    set inner [dict get $params box]
    set width [ondril::iu [dict get $params width]]
    set outer [ondril::grow $inner $width]
    if {[dict get $params kind] eq "psub"} {
        set diff hvpsubdiff
        set cont hvpsubdiffcont
    } else {
        set diff hvnsubdiff
        set cont hvnsubdiffcont
    }

    ondril::loop $diff $outer $inner
    ondril::loop metal1 $outer $inner

    # contact strips on each side, clear of the corners
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    set cw [ondril::iu 0.16]
    set inset [expr {($width - $cw) / 2}]
    set clear [ondril::iu 0.1]
    ondril::paint $cont [expr {$ix1 + $clear}] [expr {$oy1 + $inset}] [expr {$ix2 - $clear}] [expr {$oy1 + $inset + $cw}]
    ondril::paint $cont [expr {$ix1 + $clear}] [expr {$oy2 - $inset - $cw}] [expr {$ix2 - $clear}] [expr {$oy2 - $inset}]
    ondril::paint $cont [expr {$ox1 + $inset}] [expr {$iy1 + $clear}] [expr {$ox1 + $inset + $cw}] [expr {$iy2 - $clear}]
    ondril::paint $cont [expr {$ox2 - $inset - $cw}] [expr {$iy1 + $clear}] [expr {$ox2 - $inset}] [expr {$iy2 - $clear}]

    if {[dict get $params kind] eq "nwell"} {
        set well [ondril::grow $outer [ondril::iu 0.62]]
        if {[dict get $params fill]} {
            ondril::paint nwell {*}$well
        } else {
            ondril::loop nwell $well [ondril::grow $inner [expr {-[ondril::iu 0.62]}]]
        }
    }

    if {[dict get $params label]} {
        ondril::port [dict get $params net] metal1 $ox1 $iy1 [expr {$ox1 + $width}] $iy2 [dict get $params index]
    }
    return [dict create outer $outer inner $inner width $width]
}

# Space between unit bodies in a row, internal units, and whether it holds a tie strip
proc ondril::ring::row_space {unit_height width} {
    variable tie_height
    if {$unit_height <= $tie_height} {
        return [list [ondril::iu 0.4] 0]
    }
    set width [ondril::snap_um $width 10]
    return [list [expr {2 * [ondril::iu 0.6] + [ondril::iu $width]}] 1]
}

# Vertical tie strip of the ring's kind centred on x, its taps over the span
# {y1 y2} and its Metal1 up to a via on each rail track of {ylow yhigh}
proc ondril::ring::strip {kind x width span rails} {
    if {$kind eq "psub"} {
        set diff hvpsubdiff
        set cont hvpsubdiffcont
    } else {
        set diff hvnsubdiff
        set cont hvnsubdiffcont
    }
    lassign $span y1 y2
    lassign $rails ylow yhigh
    set half [expr {[ondril::iu [ondril::snap_um $width 10]] / 2}]
    set cut [ondril::iu 0.08]
    set inset [expr {$half - $cut}]
    set end [ondril::iu 0.15]
    ondril::paint $diff [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    ondril::paint $cont [expr {$x - $cut}] [expr {$y1 + $inset}] [expr {$x + $cut}] [expr {$y2 - $inset}]
    ondril::paint metal1 [expr {$x - $half}] [expr {$ylow - $end}] [expr {$x + $half}] [expr {$yhigh + $end}]
    ondril::via1 $x $ylow
    ondril::via1 $x $yhigh
}

# Text line for check/geometry.tcl, boxes in um
proc ondril::ring::record {params drawn} {
    set outer [lmap v [dict get $drawn outer] {ondril::um $v}]
    set inner [lmap v [dict get $drawn inner] {ondril::um $v}]
    return "ring [dict get $params kind] net [dict get $params net] outer {$outer} inner {$inner}"
}

# Sample ring cell: a ring around one unit device whose bulk is the ring's net
# The device keys are the cell's own, every other key goes to the ring.
proc ondril::ring::cell {name params} {
    set device_keys {device sg13_hv_nmos w 2.0 l 1.0}
    ondril::known_keys ring [dict merge [ondril::ring::defaults] $device_keys] $params
    set params [dict merge $device_keys $params]
    set unit [ondril::unit_device [dict get $params device] [dict get $params w] [dict get $params l]]
    ondril::begin_cell $name
    ondril::place $unit M1 0 0
    lassign [dict get $unit body] bx1 by1 bx2 by2
    set half [ondril::iu 0.15]
    set side [ondril::iu 0.11]
    # port pads wide enough for the Metal2 minimum area (M2.d)
    set pad [ondril::iu 0.3]
    set strip [ondril::iu 0.05]
    set gap [ondril::iu 0.4]
    set track [ondril::iu 0.6]

    # source and drain down to their own Metal2 pads, gate up
    set index 1
    foreach contact {left right} net {S D} t {0 1} {
        lassign [dict get $unit $contact] cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2}]
        set yv [expr {$by1 - $gap - $half - $t * $track}]
        ondril::paint metal1 [expr {$cx1 - $strip}] [expr {$yv - $half}] [expr {$cx2 + $strip}] [expr {$cy1 + $strip}]
        ondril::via1 $cx $yv
        ondril::paint metal2 [expr {$cx - $pad}] [expr {$yv - $half}] [expr {$cx + $pad}] [expr {$yv + $half}]
        ondril::port $net metal2 [expr {$cx - $pad}] [expr {$yv - $half}] [expr {$cx + $pad}] [expr {$yv + $half}] $index
        incr index
        set ylow [expr {$yv - $half}]
    }
    lassign [dict get $unit gatecontact] gx1 gy1 gx2 gy2
    set cx [expr {($gx1 + $gx2) / 2}]
    set yv [expr {$by2 + $gap + $half}]
    ondril::paint metal1 [expr {$cx - $side}] $gy1 [expr {$cx + $side}] [expr {$yv + $half}]
    ondril::via1 $cx $yv
    ondril::paint metal2 [expr {$cx - $pad}] [expr {$yv - $half}] [expr {$cx + $pad}] [expr {$yv + $half}]
    ondril::port G metal2 [expr {$cx - $pad}] [expr {$yv - $half}] [expr {$cx + $pad}] [expr {$yv + $half}] $index
    set yhigh [expr {$yv + $half}]

    set clear [ondril::iu 0.5]
    set box [list [expr {$bx1 - $clear}] [expr {$ylow - $clear}] [expr {$bx2 + $clear}] [expr {$yhigh + $clear}]]
    set ringparams [dict merge [dict remove $params {*}[dict keys $device_keys]] [dict create box $box index 4]]
    set ringparams [ondril::ring::check $ringparams]
    set drawn [ondril::ring::draw $ringparams]
    ondril::save_cell $name

    set net [dict get $ringparams net]
    ondril::write_spice $name "S D G $net" [list \
        [format "XM1 D G S %s %s w=%su l=%su ng=1 m=1" $net [dict get $params device] [dict get $params w] [dict get $params l]]]
    ondril::write_groups $name [list "device [dict get $params device]" "group M drain D" \
        [ondril::ring::record $ringparams $drawn]]
    return M
}
