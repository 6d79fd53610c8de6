# Sizing of the Ondril op-amp from the gm/ID tables, with its budget checks and predictions

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech gmid.tcl]
source [file join $here subblocks.tcl]

namespace eval sizing {
    variable vdd 3.3
    variable conditions {}
    foreach corner {tt ss ff} {
        foreach temp {-40 27 125} { lappend conditions [list $corner $temp] }
    }

    # branch currents at tt, 27 C in A, and how each follows the corner; the
    # replica stacks and the output stage are solved
    variable branches {
        ptat_core   4e-6   ptat
        bias        7.7e-6 ptat
        bias_flat   2.2e-6 flat
        tail        14e-6  ptat
        top         34e-6  ptat
        dac         1e-6   flat
        trim_inputs 1.2e-6 flat
    }

    # class-AB output: the floating pair keeps class_ab_min while slewing, the
    # replica stacks carry a half-PTAT, half-flat current, and the loop gives
    # the quiescent current
    variable class_ab_min 2e-6
    variable top_spare 1e-6
    variable quiescent_target 36e-6
    variable output_ratio 8
    variable class_ab_ratio 4
    variable replica_kind half
    variable output_gm_id {n 8 p 8}
    variable output_l {n 2 p 1}

    # npn13G2 folding mirror: array size (half the units a side), degeneration
    # drop at tt, 27 C, and the NMOS cascode's margin over its Vdsat
    variable npn_rows 8
    variable npn_columns 16
    variable vre 0.11
    variable cascode_margin 0.05
    variable top_gm_id 8
    variable re_width 4

    variable ptat_unit 2e-6
    variable cload 50e-12
    variable follower_gate 12e-12
    variable rload 20e3
    variable gbw_min 2.3e6
    # the loop bench crosses about a fifth below gm1 / 2 pi Cc, so Cc is
    # sized for 2.6 MHz to land above 2 MHz at ss, 125 C
    variable gbw_target 2.6e6
    variable supply_max 150e-6
    variable vce_max 1.5
    variable vce_min 0.25
    variable step_max 120e-6
    variable step_target 105e-6
    variable coverage_min 3.5
    variable cm_points {0.3 1.65 3.0}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # MIM density per corner (the kit's cornerCAP: 1.5 fF/um2, bcs 0.9, wcs 1.1)
    variable mim_density 1.5e-15
    variable mim_factor {tt 1.0 ss 1.1 ff 0.9}
    variable mim_unit_um 10

    # Drain capacitance of a wide sg13_hv_pmos, overlap and junction, until the
    # folding-node capacitance can be read from an extraction
    variable drain_f_per_um 0.7e-15

    # Mismatch of the kit's libraries: sg13g2_moshv_mismatch.lib (delvto in V um,
    # factuo in um, dw and dl in um), the npn13G2 emitter area of every instance
    # (qarea) and the rppd sheet, width and length terms of resistors_mod_mismatch.lib
    variable mismatch {
        sg13_hv_nmos {vt 7e-3 beta 5e-3 dw 3e-3 dl 3e-3}
        sg13_hv_pmos {vt 4.5e-3 beta 4e-3 dw 3e-3 dl 3e-3}
        npn13G2 {area 0.1}
        rppd {sheet 1.5e-2 dw 1e-2 dl 1e-2}
    }

    # stretch rows of the specification that the hand model can predict
    variable stretch {
        en_pp {max 5e-6 scale 1e6 unit uVpp label "0.1 to 10 Hz noise"}
        gm_step {max 0.15 scale 100 unit % label "input-stage gm spread"}
        slew {min 1e6 scale 1e-6 unit V/us label "slew rate"}
        area {max 80000 scale 1 unit um2 label "area"}
    }

    # layout area over summed device area, for the estimate
    variable area_overhead 3.0

    variable sizes [dict create]
    variable failures {}
    variable unmet {}
}

proc sizing::branch {name} {
    variable branches
    foreach {branch current kind} $branches {
        if {$branch eq $name} { return $current }
    }
    error "sizing: no branch $name"
}

proc sizing::ut {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

proc sizing::fail {message} {
    variable failures
    lappend failures $message
}

# Fingers of a pair: the generator wants w on 10 nm, or 20 nm for an odd count
proc sizing::pair_fingers {total_w fingers} {
    set step [expr {$fingers % 2 ? 20 : 10}]
    set nm [expr {int(round($total_w * 1000.0 / $fingers / $step)) * $step}]
    return [expr {$nm / 1000.0}]
}

proc sizing::grid_w {w} {
    return [expr {int(round($w * 100.0)) / 100.0}]
}

# Narrow devices drift from the 10 um table, so no width goes under the floor
proc sizing::floor_w {w} {
    set floor [expr {[info exists gmid::width_floor_um] ? $gmid::width_floor_um : 5.0}]
    return [expr {max($w, $floor)}]
}

# W of a device of length l for a current at a gm/ID, at tt, 27 C
proc sizing::width_for {device l vds vsb current gm_id} {
    set point [gmid::mos $device tt 27 $l $vds $vsb gm_id_per_v $gm_id]
    set w [expr {$current * $l / [dict get $point id_wl_a]}]
    return [sizing::grid_w [sizing::floor_w $w]]
}

# Operating point of a sized device at one condition
proc sizing::point {device corner temp l w vds vsb current} {
    set vsb [expr {max($vsb, 0.0)}]
    set point [gmid::mos $device $corner $temp $l $vds $vsb id_wl_a [expr {$current * $l / $w}]]
    dict set point gm [expr {[dict get $point gm_id_per_v] * $current}]
    dict set point gds [expr {[dict get $point gm] / [dict get $point gm_gds]}]
    # input noise scales with 1/sqrt(W) at a fixed length and density
    set scale [expr {sqrt(10.0 / $w)}]
    dict set point en_10k [expr {[dict get $point en_10khz_v] * $scale}]
    dict set point en_1 [expr {[dict get $point en_1hz_v] * $scale}]
    dict set point cgg [expr {[dict get $point cgg_f_per_um] * $w}]
    return $point
}

# Drain current of a sized device at a gate voltage
proc sizing::current_at {device corner temp l w vds vsb vgs} {
    set point [gmid::mos $device $corner $temp $l $vds [expr {max($vsb, 0.0)}] vgs_v $vgs]
    return [expr {[dict get $point id_wl_a] * $w / $l}]
}

# Sizes entries in each generator's own keys
proc sizing::pair_entry {type w l fingers {tie source} {dummies 1}} {
    return [dict create generator pair type $type tie $tie w $w l $l fingers $fingers dummies $dummies \
        ring [expr {$type eq "p" ? "nwell" : "psub"}] ring_width 0.34]
}

proc sizing::mirror_entry {type w l ratio {split none} {dummies 1}} {
    return [dict create generator mirror type $type split $split w $w l $l ratio $ratio dummies $dummies \
        ring [expr {$type eq "p" ? "nwell" : "psub"}] ring_width 0.34]
}

# Resistor of a number of squares, cut into segments no longer than 80 um
proc sizing::rppd_entry {w squares resistors} {
    set total [expr {$squares * $w}]
    set segments [expr {max(2, 2 * int(ceil($total / 160.0)))}]
    set l [expr {int(round($total / $segments * 100.0)) / 100.0}]
    return [dict create generator rppd w $w l $l segments $segments resistors $resistors dummies 1 ring_width 0.34]
}

proc sizing::squares {entry} {
    return [expr {[dict get $entry segments] * [dict get $entry l] / [dict get $entry w]}]
}

proc sizing::device_entry {type w l units} {
    return [dict create generator device type $type w $w l $l units $units dummies 1 \
        ring [expr {$type eq "p" ? "nwell" : "psub"}] ring_width 0.34]
}

proc sizing::npn_entry {rows columns assign devices {ratio {}}} {
    return [dict create generator npn rows $rows columns $columns assign $assign devices $devices \
        ratio $ratio substrate SUB ring_width 0.34]
}

proc sizing::cmim_entry {size units} {
    return [dict create generator cmim size $size units $units dummies 1]
}

# Drawn widths of a mirror's reference and output sides
proc sizing::mirror_widths {entry} {
    set ratio [dict get $entry ratio]
    set reference [expr {$ratio % 2 ? 2 : 1}]
    set w [dict get $entry w]
    return [list [expr {$reference * $w}] [expr {$reference * $ratio * $w}]]
}

proc sizing::pair_width {entry} {
    return [expr {[dict get $entry w] * [dict get $entry fingers]}]
}

# Common-centroid assignment of two devices on a grid, ABBA rows alternating with BAAB
proc sizing::quad_assign {rows columns} {
    if {$columns % 4 || $rows % 2} {
        error "sizing: a $rows by $columns npn13G2 array cannot hold two centred devices in ABBA rows"
    }
    set assign ""
    for {set r 0} {$r < $rows} {incr r} {
        append assign [string repeat [expr {$r % 2 ? "BAAB" : "ABBA"}] [expr {$columns / 4}]]
    }
    return $assign
}

# PTAT and flat references
proc sizing::references {} {
    variable conditions
    variable ptat_unit
    set references [dict create]

    # delta Vbe of one unit against eight at the same current
    set sheet [gmid::rppd_sheet tt 27]
    set dvbe [expr {[dict get [gmid::npn tt 27 0.7 $ptat_unit] vbe_v] - [dict get [gmid::npn tt 27 0.7 [expr {$ptat_unit / 8}]] vbe_v]}]
    set squares [expr {$dvbe / $ptat_unit / $sheet}]
    foreach condition $conditions {
        lassign $condition corner temp
        set sheet [gmid::rppd_sheet $corner $temp]
        set current $ptat_unit
        foreach pass {1 2 3} {
            set dvbe [expr {[dict get [gmid::npn $corner $temp 0.7 $current] vbe_v] - [dict get [gmid::npn $corner $temp 0.7 [expr {$current / 8}]] vbe_v]}]
            set current [expr {$dvbe / ($squares * $sheet)}]
        }
        dict set references $condition ptat $current
        dict set references $condition vbe [dict get [gmid::npn $corner $temp 0.7 $current] vbe_v]
        dict set references $condition sheet $sheet
    }

    # flat = a * ptat + vbe / (b squares): equal at -40 C and 125 C, 1 uA at 27 C
    set p1 [dict get $references {tt -40} ptat]
    set p2 [dict get $references {tt 125} ptat]
    set p0 [dict get $references {tt 27} ptat]
    set q1 [expr {[dict get $references {tt -40} vbe] / [dict get $references {tt -40} sheet]}]
    set q2 [expr {[dict get $references {tt 125} vbe] / [dict get $references {tt 125} sheet]}]
    set q0 [expr {[dict get $references {tt 27} vbe] / [dict get $references {tt 27} sheet]}]
    set ratio [expr {($q2 - $q1) / ($p1 - $p2)}]
    set inverse_b [expr {1e-6 / ($ratio * $p0 + $q0)}]
    set a [expr {$ratio * $inverse_b}]
    if {$a <= 0 || $inverse_b <= 0} {
        error "sizing: no positive mix of PTAT and Vbe/R current is flat"
    }
    foreach condition $conditions {
        set flat [expr {$a * [dict get $references $condition ptat] + $inverse_b * [dict get $references $condition vbe] / [dict get $references $condition sheet]}]
        dict set references $condition flat $flat
        dict set references $condition ptat_scale [expr {[dict get $references $condition ptat] / $p0}]
    }
    foreach condition $conditions {
        set flat_scale [expr {[dict get $references $condition flat] / [dict get $references {tt 27} flat]}]
        dict set references $condition flat_scale $flat_scale
        dict set references $condition half_scale [expr {([dict get $references $condition ptat_scale] + $flat_scale) / 2}]
    }
    dict set references design [dict create squares $squares flat_ptat_mix $a flat_squares [expr {1.0 / $inverse_b}]]
    return $references
}

proc sizing::scale {references condition kind} {
    return [dict get $references $condition ${kind}_scale]
}

# Branch currents of one condition
proc sizing::currents {references condition} {
    variable branches
    variable replica_kind
    variable sizes
    set currents [dict create]
    foreach {name current kind} $branches {
        dict set currents $name [expr {$current * [sizing::scale $references $condition $kind]}]
    }
    set replica [expr {[dict get $sizes replica_a] * [sizing::scale $references $condition $replica_kind]}]
    dict set currents replica $replica
    dict set currents top_branch [expr {[dict get $currents top] / 2}]
    dict set currents bottom [expr {[dict get $currents top_branch] + [dict get $currents tail] / 2}]
    return $currents
}

# Class-AB loop

# Gate voltage of the output device of one side, from its translinear loop, with
# the floating device of that side at a current
proc sizing::loop_gate {side corner temp replica floating vout} {
    variable sizes
    variable vdd
    lassign [dict get {n {sg13_hv_nmos output_n class_ab_n} p {sg13_hv_pmos output_p class_ab_p}} $side] device out ab
    set out [dict get $sizes $out]
    set ab [dict get $sizes $ab]
    lassign [sizing::mirror_widths $out] w_replica w_out
    lassign [sizing::mirror_widths $ab] w_abr w_ab
    set lo [dict get $out l]
    set lab [dict get $ab l]
    set replica_gate [dict get [sizing::point $device $corner $temp $lo $w_replica 1.0 0 $replica] vgs_v]
    set replica_gate [dict get [sizing::point $device $corner $temp $lo $w_replica $replica_gate 0 $replica] vgs_v]
    set stack [dict get [sizing::point $device $corner $temp $lab $w_abr 1.0 $replica_gate $replica] vgs_v]
    set stack [dict get [sizing::point $device $corner $temp $lab $w_abr $stack $replica_gate $replica] vgs_v]
    set bias [expr {$replica_gate + $stack}]
    set gate $replica_gate
    foreach pass {1 2 3} {
        set vds [expr {max($vdd - 2 * $gate, 0.3)}]
        set point [sizing::point $device $corner $temp $lab $w_ab $vds $gate $floating]
        set gate [expr {$bias - [dict get $point vgs_v]}]
    }
    set vds [expr {$side eq "n" ? $vout : $vdd - $vout}]
    set current [sizing::current_at $device $corner $temp $lo $w_out $vds 0 $gate]
    return [dict create gate $gate current $current bias $bias floating_gm [dict get $point gm]]
}

# Split of the floating current that sinks a load current at the output; a
# positive load current flows from the output into the load. Each solve is kept,
# because the rest point is asked for by the fold, the top stack and the supply.
proc sizing::classab {corner temp currents vout load} {
    variable solved
    variable sizes
    set total [dict get $currents top_branch]
    set replica [dict get $currents replica]
    set key [list $corner $temp $total $replica $vout $load \
        [lmap entry {output_n output_p class_ab_n class_ab_p} {dict get $sizes $entry}]]
    if {[info exists solved] && [dict exists $solved $key]} {
        return [dict get $solved $key]
    }
    set low [expr {1e-3 * $total}]
    set high [expr {$total - $low}]
    foreach pass [lrepeat 40 x] {
        set x [expr {($low + $high) / 2}]
        set n [sizing::loop_gate n $corner $temp $replica $x $vout]
        set p [sizing::loop_gate p $corner $temp $replica [expr {$total - $x}] $vout]
        set balance [expr {[dict get $p current] - [dict get $n current] - $load}]
        # more current in the NMOS floating device lowers the NMOS output's gate
        # and raises the PMOS output's drive
        if {$balance > 0} { set high $x } else { set low $x }
    }
    dict set solved $key [dict create n $n p $p floating_n $x floating_p [expr {$total - $x}]]
    return [dict get $solved $key]
}

# The replica current at tt, 27 C that gives the target quiescent current
proc sizing::solve_replica {references} {
    variable sizes
    variable quiescent_target
    set low 0.2e-6
    set high 20e-6
    foreach pass [lrepeat 30 x] {
        set replica [expr {sqrt($low * $high)}]
        dict set sizes replica_a $replica
        set currents [sizing::currents $references {tt 27}]
        set solved [sizing::classab tt 27 $currents 1.65 0]
        if {[dict get $solved n current] > $quiescent_target} { set high $replica } else { set low $replica }
    }
    dict set sizes replica_a [format %.4g [expr {sqrt($low * $high)}]]
}

# Input stage

# gm of one input device at a common mode; the PMOS well is on VDD, the NMOS
# pair's bulk on VSS, and its drains on the top folding nodes
proc sizing::input_point {type corner temp references cm current} {
    variable sizes
    variable vdd
    set condition [list $corner $temp]
    if {$type eq "p"} {
        set entry [dict get $sizes input_p]
        set device sg13_hv_pmos
        set fold [sizing::fold $references $condition]
    } else {
        set entry [dict get $sizes input_n]
        set device sg13_hv_nmos
        set fold 0.3
    }
    set w [sizing::pair_width $entry]
    set l [dict get $entry l]
    set vsb 1.0
    set vds 0.8
    foreach pass {1 2 3} {
        set point [sizing::point $device $corner $temp $l $w $vds $vsb $current]
        if {$type eq "p"} {
            set source [expr {$cm + [dict get $point vgs_v]}]
            set vsb [expr {$vdd - $source}]
            set vds [expr {$source - $fold}]
        } else {
            set source [expr {$cm - [dict get $point vgs_v]}]
            set vsb $source
            set vds [expr {$vdd - $fold - $source}]
        }
    }
    dict set point source_v $source
    return $point
}

# gm of the input stage: the PMOS pair up to the handover, the NMOS pair above
proc sizing::gm_input {corner temp references cm} {
    set tail [expr {[sizing::branch tail] * [sizing::scale $references [list $corner $temp] ptat]}]
    set type [expr {$cm > 2.0 ? "n" : "p"}]
    return [dict get [sizing::input_point $type $corner $temp $references $cm [expr {$tail / 2}]] gm]
}

proc sizing::gm1 {corner temp references} {
    return [sizing::gm_input $corner $temp $references 0.3]
}

# Folding nodes: the NMOS cascode gate is biased from a replica of the NMOS
# output device, so the folding nodes sit the cascode's Vdsat and a margin under
# that output device's gate at rest
proc sizing::fold {references condition} {
    variable sizes
    variable cascode_margin
    lassign $condition corner temp
    set currents [sizing::currents $references $condition]
    set rest [sizing::rest $references $condition]
    set casc [dict get $sizes nmos_cascode]
    set gate [dict get $rest n gate]
    set point [sizing::point sg13_hv_nmos $corner $temp [dict get $casc l] [sizing::pair_width $casc] 0.3 0.4 [dict get $currents top_branch]]
    return [expr {$gate - [dict get $point vdsat_v] - $cascode_margin}]
}

# Top stack: the PMOS cascode gets its Vdsat and the margin, the top source the
# rest of the PMOS output device's Vsg at rest
proc sizing::top_stack {references condition} {
    variable sizes
    variable cascode_margin
    lassign $condition corner temp
    set currents [sizing::currents $references $condition]
    set rest [sizing::rest $references $condition]
    set tc [dict get $sizes top_cascode]
    set point [sizing::point sg13_hv_pmos $corner $temp [dict get $tc l] [sizing::pair_width $tc] 0.3 0.3 [dict get $currents top_branch]]
    set cascode [expr {[dict get $point vdsat_v] + $cascode_margin}]
    return [list [expr {[dict get $rest p gate] - $cascode}] $cascode]
}

# Class-AB loop at rest
proc sizing::rest {references condition} {
    variable vdd
    return [sizing::classab {*}$condition [sizing::currents $references $condition] [expr {$vdd / 2}] 0]
}

# Raw offset

# Relative current error of one MOS side at a gm/ID, one sigma
proc sizing::mos_sigma {device w l gm_id} {
    variable mismatch
    set m [dict get $mismatch $device]
    set area [expr {$w * $l}]
    set vt [expr {[dict get $m vt] / sqrt($area)}]
    set beta [expr {[dict get $m beta] / sqrt($area)}]
    set dw [expr {[dict get $m dw] / $w}]
    set dl [expr {[dict get $m dl] / $l}]
    return [expr {sqrt(pow($gm_id * $vt, 2) + $beta * $beta + $dw * $dw + $dl * $dl)}]
}

proc sizing::rppd_sigma {entry} {
    variable mismatch
    set m [dict get $mismatch rppd]
    set w [dict get $entry w]
    set l [expr {[dict get $entry l] * [dict get $entry segments]}]
    return [expr {sqrt(pow([dict get $m sheet], 2) / ($w * $l) + pow([dict get $m dw] / ($w * sqrt($l)), 2) + pow([dict get $m dl] / ($l * sqrt($w)), 2))}]
}

# Input-referred offset of each matched group, one sigma
proc sizing::offsets {corner temp references gm1 currents} {
    variable sizes
    variable mismatch
    set condition [list $corner $temp]
    set tail [dict get $currents tail]
    set bottom [dict get $currents bottom]
    set top [dict get $currents top_branch]

    # input pair, threshold and current factor of either side
    set point [sizing::input_point p $corner $temp $references 0.3 [expr {$tail / 2}]]
    set entry [dict get $sizes input_p]
    set side [sizing::mos_sigma sg13_hv_pmos [sizing::pair_width $entry] [dict get $entry l] [dict get $point gm_id_per_v]]
    set pair [expr {sqrt(2) * $side / [dict get $point gm_id_per_v]}]

    # npn13G2 mirror: every unit its own emitter area, averaged over a side and
    # reduced by the degeneration, plus the degeneration resistor itself
    set units [expr {[dict get $sizes npn_mirror rows] * [dict get $sizes npn_mirror columns] / 2}]
    set re [expr {[sizing::squares [dict get $sizes npn_degeneration]] * [dict get $references $condition sheet]}]
    set npn [gmid::npn $corner $temp 0.5 [expr {$bottom / $units}]]
    set loop [expr {[dict get $npn gm_ic_per_v] * $bottom * $re}]
    set area [expr {[dict get $mismatch npn13G2 area] / sqrt($units) / (1 + $loop)}]
    set resistor [expr {[sizing::rppd_sigma [dict get $sizes npn_degeneration]] * $loop / (1 + $loop)}]
    set mirror [expr {sqrt(2) * $bottom * $area / $gm1}]
    set degeneration [expr {sqrt(2) * $bottom * $resistor / $gm1}]

    # top sources
    set entry [dict get $sizes top_source]
    set vsd [lindex [sizing::top_stack $references $condition] 0]
    set ts [sizing::point sg13_hv_pmos $corner $temp [dict get $entry l] [sizing::pair_width $entry] $vsd 0 $top]
    set side [sizing::mos_sigma sg13_hv_pmos [sizing::pair_width $entry] [dict get $entry l] [dict get $ts gm_id_per_v]]
    set sources [expr {sqrt(2) * $top * $side / $gm1}]

    # The NMOS pair's own offset appears only above the handover, where the trim
    # searched at mid-supply does not reach it
    set point [sizing::input_point n $corner $temp $references 3.0 [expr {$tail / 2}]]
    set entry [dict get $sizes input_n]
    set side [sizing::mos_sigma sg13_hv_nmos [sizing::pair_width $entry] [dict get $entry l] [dict get $point gm_id_per_v]]
    set pair_n [expr {sqrt(2) * $side / [dict get $point gm_id_per_v]}]

    set total [expr {sqrt($pair ** 2 + $mirror ** 2 + $degeneration ** 2 + $sources ** 2)}]
    return [dict create pair_n $pair_n pair $pair npn_mirror $mirror npn_degeneration $degeneration top_sources $sources total $total \
        mirror_rel [expr {sqrt(2) * sqrt($area ** 2 + $resistor ** 2)}]]
}

# Bias network, in units of the PTAT mirror's 1 uA unit at tt, 27 C. The
# cascode gates come from replicas of the output devices at about a tenth of
# their density, so the cascodes keep their margin as the output gates move
# with corner and temperature. Widths marked as trimmed were set from the
# operating point of the amplifier at tt, 27 C.
proc sizing::bias_entries {} {
    variable sizes
    set unit [dict get $sizes ptat_mirror]
    set pw [dict get $unit w]
    set pl [dict get $unit l]
    set output_n [dict get $sizes output_n]
    set output_p [dict get $sizes output_p]
    set top [dict get $sizes top_source]
    set cascode [dict get $sizes top_cascode]
    set top_finger [expr {[sizing::branch top] / 2 / [dict get $top fingers]}]

    # start-up: the trickle holds the injector on until the core conducts
    dict set sizes startup_trickle [sizing::device_entry p 0.5 100 1]
    dict set sizes startup_detector [sizing::device_entry n 9.0 4 1]
    dict set sizes startup_injector [sizing::device_entry n 9.0 2 2]

    # NMOS PTAT reference and the sinks it feeds
    dict set sizes bias_n_feed [sizing::device_entry p $pw $pl 1]
    dict set sizes bias_n [sizing::device_entry n 9.0 4 1]
    # l 5 takes out the 20 % that the tail mirror gains at its high Vds (trimmed)
    dict set sizes tail_reference [sizing::device_entry n 9.0 5 2]
    dict set sizes top_reference [sizing::device_entry n 9.0 4 1]
    dict set sizes top_bias [sizing::device_entry p [sizing::grid_w [expr {1.06 * [dict get $top w] * 1e-6 / $top_finger}]] [dict get $top l] 1]

    # base-current helper, limited so that a saturated mirror cannot draw more
    dict set sizes helper_limit [sizing::device_entry p $pw $pl 2]
    dict set sizes helper_sink [sizing::device_entry n 9.0 4 1]

    # cascode gates
    dict set sizes ncas_feed [sizing::device_entry p $pw $pl 1]
    dict set sizes ncas_shift [sizing::device_entry n 9.0 1 1]
    dict set sizes ncas_replica [sizing::device_entry n [dict get $output_n w] [dict get $output_n l] 2]
    dict set sizes pcas_replica [sizing::device_entry p [dict get $output_p w] [dict get $output_p l] 9]
    dict set sizes pcas_shift [sizing::device_entry p [sizing::grid_w [expr {2 * [dict get $cascode fingers] * [dict get $cascode w] * 1e-6 / ([sizing::branch top] / 2) / 2}]] [dict get $cascode l] 1]
    dict set sizes pcas_sink [sizing::device_entry n 9.0 4 1]

    # flat reference, the Vbe part through the follower and the PTAT part from the NMOS reference
    dict set sizes flat_follower [sizing::device_entry n 9.0 2 1]
    dict set sizes flat_ptat [sizing::device_entry n 9.0 9 1]
    dict set sizes flat_p [sizing::device_entry p $pw $pl 1]
    dict set sizes flat_n_feed [sizing::device_entry p $pw $pl 1]
    dict set sizes flat_n [sizing::device_entry n 9.0 4 1]

    # class-AB replica stacks, 2 uA PTAT and a flat part each (flat part trimmed)
    dict set sizes replica_sink_ptat [sizing::device_entry n 9.0 4 2]
    dict set sizes replica_sink_flat [sizing::device_entry n 11.5 4 1]
    dict set sizes replica_source_ptat [sizing::device_entry p $pw $pl 2]
    dict set sizes replica_source_flat [sizing::device_entry p 14.6 4 1]
}

# The device list, sized at tt, 27 C
proc sizing::size {references} {
    variable sizes
    variable vre
    variable cload
    variable follower_gate
    variable gbw_target
    variable mim_density
    variable mim_factor
    variable mim_unit_um
    variable step_target
    variable output_ratio
    variable class_ab_ratio
    variable class_ab_min
    variable top_spare
    variable output_gm_id
    variable output_l
    variable quiescent_target
    variable npn_rows
    variable npn_columns
    variable re_width
    set sheet [gmid::rppd_sheet tt 27]
    set tail [sizing::branch tail]
    set top [expr {[sizing::branch top] / 2}]
    if {$top < $tail + $class_ab_min + $top_spare} {
        sizing::fail "top source [expr {$top * 1e6}] uA under the tail plus the class-AB minimum and spare"
    }

    # input pairs: the NMOS pair matches the PMOS pair's gm/ID at the same current
    dict set sizes input_p [sizing::pair_entry p [sizing::pair_fingers 500 8] 4 8 source 2]
    set point [gmid::mos sg13_hv_pmos tt 27 4 0.8 1.0 id_wl_a [expr {$tail / 2 * 4 / 500.0}]]
    set target [dict get $point gm_id_per_v]
    set wn [expr {$tail / 2 * 4 / [dict get [gmid::mos sg13_hv_nmos tt 27 4 0.8 1.0 gm_id_per_v [expr {min($target, 0.97 * [sizing::gm_id_peak sg13_hv_nmos 4])}]] id_wl_a]}]
    dict set sizes input_n [sizing::pair_entry n [sizing::pair_fingers $wn 4] 4 4 source 2]

    # folded cascode
    set bottom [expr {$top + $tail / 2}]
    # a low gm/ID keeps the top sources' noise and offset down, within the
    # headroom that the PMOS output device's Vsg leaves
    variable top_gm_id
    dict set sizes top_source [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 8 0.3 0 $top $top_gm_id] 4] 8 4]
    dict set sizes top_cascode [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 1 0.8 0 $top 16] 2] 1 2 gate]
    # weak inversion keeps the NMOS cascode's Vdsat, and so the stack under the
    # NMOS output gate, small
    dict set sizes nmos_cascode [sizing::pair_entry n [sizing::pair_fingers [sizing::width_for sg13_hv_nmos 1 0.8 0.5 $top 20] 2] 1 2 gate]
    dict set sizes npn_mirror [sizing::npn_entry $npn_rows $npn_columns [sizing::quad_assign $npn_rows $npn_columns] {
        A {name QA collector CA base B emitter EA}
        B {name QB collector CB base B emitter EB}}]
    dict set sizes npn_degeneration [sizing::rppd_entry $re_width [expr {$vre / $bottom / $sheet}] 2]
    dict set sizes helper [sizing::device_entry n [sizing::width_for sg13_hv_nmos 1 0.8 0.5 1e-6 12] 1 1]
    # Capacitor across the helper, from its gate (ML) to its source (QB). The
    # helper loop, from ML through the helper, the mirror's bases and QA's
    # collector back up the NMOS cascode to ML, crosses near 30 MHz, where the
    # pole of the 128 bases on the 1 uA follower left it 2 degrees or less once
    # the primitives' wiring was extracted. Above that pole the capacitor carries
    # ML to QB itself. On the extracted primitives an ideal 0.3 pF left the loop
    # 40 degrees and 0.5 pF 50 degrees at ss, -40 C, 2.9 V, so four units
    # (about 0.6 pF) are drawn. It is matched to nothing, so it has no dummy
    # ring, and each cap_cmim's internal node hangs on 55 mOhm: with the ring's
    # twelve more of them the loop bench's operating point at tt, 125 C, 2.1 V
    # no longer converged.
    dict set sizes helper_cap [dict create generator cmim size $mim_unit_um units {4} dummies 0]
    # Folding-node clamps, one a side, each in its own well on the folding node
    # with its gate on the emitter. Each sinks the tail once the npn13G2 Vce
    # passes about 1.3 V (ss, -40 C), as after a fast VDD ramp, when the pair's
    # tail comes up microseconds before the top sources and the npn13G2 mirror
    # has no base drive. At rest its Vsg is the npn13G2 Vce at rest (0.28 to
    # 0.46 V), which keeps it below its threshold.
    dict set sizes fold_clamp [sizing::device_entry p 4.0 1 1]

    # output stage: output devices N times their replicas, floating class-AB
    # devices M times theirs
    foreach side {p n} device {sg13_hv_pmos sg13_hv_nmos} {
        set l [dict get $output_l $side]
        set unit [expr {[sizing::width_for $device $l 1.65 0 $quiescent_target [dict get $output_gm_id $side]] / $output_ratio}]
        dict set sizes output_$side [sizing::mirror_entry $side [sizing::grid_w [sizing::floor_w $unit]] $l $output_ratio gate]
        set unit [expr {[sizing::width_for $device 1 1.0 0.8 [expr {$top / 2}] 15] / $class_ab_ratio}]
        dict set sizes class_ab_$side [sizing::mirror_entry $side [sizing::grid_w [sizing::floor_w $unit]] 1 $class_ab_ratio source]
    }

    # tails and the handover switch
    dict set sizes tail [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 4 0.3 0 2e-6 8] 4 7]
    dict set sizes tail_n [sizing::mirror_entry n [sizing::width_for sg13_hv_nmos 4 0.3 0 $tail 8] 4 1]
    # the switch gate is the PMOS cascode gate; L = 2 um puts the handover
    # near 2.0 V common mode at tt, 27 C
    dict set sizes cm_switch [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 1 0.8 0 $tail 10] 2] 2 2]

    # PTAT core and flat reference
    set design [dict get $references design]
    dict set sizes ptat_npn [sizing::npn_entry 3 3 AAAABAAAA {
        A {name Q8 collector C8 base B emitter E8}
        B {name Q1 collector C1 base B emitter E1}} {{Q8 Q1 8}}]
    dict set sizes ptat_resistor [sizing::rppd_entry 1 [dict get $design squares] 1]
    dict set sizes flat_resistor [sizing::rppd_entry 0.5 [dict get $design flat_squares] 1]
    dict set sizes ptat_mirror [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 4 0.8 0 2e-6 8] 4 1]
    dict set sizes ptat_cascode [sizing::pair_entry n 9.0 2 1 gate]
    sizing::bias_entries

    # class-AB replica current for the target quiescent current
    sizing::solve_replica $references

    # compensation from the slow, hot corner, at the common mode of least gm
    variable cm_points
    set gm1 [tcl::mathfunc::min {*}[lmap cm $cm_points {sizing::gm_input ss 125 $references $cm}]]
    set cc_wcs [expr {$gm1 / (2 * 3.141592653589793 * $gbw_target)}]
    set unit [expr {$mim_density * $mim_unit_um * $mim_unit_um}]
    # one half of Cc to each output gate, each half an even count of units
    set half [expr {2 * int(floor($cc_wcs / [dict get $mim_factor ss] / $unit / 4))}]
    dict set sizes miller_cap [sizing::cmim_entry $mim_unit_um [list $half $half]]
    set cc [expr {2 * $half * $unit}]
    set currents [sizing::currents $references {tt 27}]
    set out [sizing::output tt 27 $references $currents 1.65]
    set rz [expr {(1 + ($cload + $follower_gate) / $cc) / [dict get $out gm2]}]
    # each half of Cc has its own resistor of twice the single-capacitor value
    dict set sizes nulling_res [sizing::rppd_entry 1 [expr {2 * $rz / $sheet}] 2]

    # trim DAC, binary-weighted units of a flat current; its generator comes with the trim
    set lsb [expr {$step_target * [sizing::gm1 tt 27 $references]}]
    dict set sizes trim_dac [dict create generator dac type n w [sizing::width_for sg13_hv_nmos 8 0.8 0 $lsb 10] l 8 bits 6 \
        lsb_a [format %.4g $lsb]]
    return $sizes
}

# Highest gm/ID of a device's table curve at one length, tt, 27 C
proc sizing::gm_id_peak {device l} {
    set best 0
    foreach point [gmid::curve $device tt 27 $l 0.8 1] {
        set best [expr {max($best, [dict get $point gm_id_per_v])}]
    }
    return $best
}

# Output stage at an output voltage with its load current
proc sizing::output {corner temp references currents vout} {
    variable sizes
    variable rload
    variable vdd
    set load [expr {($vout - $vdd / 2) / $rload}]
    set solved [sizing::classab $corner $temp $currents $vout $load]
    set points [dict create]
    foreach side {p n} device {sg13_hv_pmos sg13_hv_nmos} {
        set entry [dict get $sizes output_$side]
        lassign [sizing::mirror_widths $entry] w_replica w_out
        set vds [expr {$side eq "n" ? $vout : $vdd - $vout}]
        dict set points $side [sizing::point $device $corner $temp [dict get $entry l] $w_out $vds 0 [dict get $solved $side current]]
    }
    # The signal current leaves B, and A follows through the floating pair by
    # the ratio of the floating devices' gm, so a starved PMOS floating device
    # hands the drive to the PMOS output device and a starved NMOS one keeps it
    set follow [expr {[dict get $solved n floating_gm] / [dict get $solved p floating_gm]}]
    set gm2 [expr {[dict get $points p gm] * $follow + [dict get $points n gm]}]
    set gout [expr {[dict get $points p gds] + [dict get $points n gds] + 1.0 / $rload}]
    return [dict create solved $solved p [dict get $points p] n [dict get $points n] gm2 $gm2 a2 [expr {$gm2 / $gout}] follow $follow \
        quiescent [expr {min([dict get $solved p current], [dict get $solved n current])}]]
}

# Figures of one condition
proc sizing::predict {corner temp references} {
    variable sizes
    variable vdd
    variable class_ab_min
    variable cload
    variable follower_gate
    variable rload
    variable mim_density
    variable mim_factor
    variable mim_unit_um
    variable drain_f_per_um
    variable boltzmann
    variable charge
    variable cm_points
    variable vce_min
    set pi 3.141592653589793
    set condition [list $corner $temp]
    set sheet [dict get $references $condition sheet]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set currents [sizing::currents $references $condition]
    set f [dict create]

    # supply, with the solved quiescent current and both replica stacks
    set rest [sizing::output $corner $temp $references $currents [expr {$vdd / 2}]]
    set quiescent [dict get $rest quiescent]
    set idd [expr {$quiescent + 2 * [dict get $currents replica]}]
    foreach name {ptat_core bias bias_flat tail top dac trim_inputs} {
        set idd [expr {$idd + [dict get $currents $name]}]
        dict set f current.$name [dict get $currents $name]
    }
    dict set f current.replica [dict get $currents replica]
    dict set f current.output $quiescent
    dict set f idd $idd
    set tail [dict get $currents tail]
    set top_branch [dict get $currents top_branch]
    set bottom [dict get $currents bottom]
    set ab [expr {$class_ab_min * [sizing::scale $references $condition ptat]}]
    dict set f top_margin [expr {$top_branch - $tail - $ab}]
    dict set f floating_n [dict get $rest solved floating_n]

    # input stage over the common mode, and the handover with half the tail in each pair
    set gms {}
    foreach cm $cm_points {
        set gm [sizing::gm_input $corner $temp $references $cm]
        dict set f gm_in.$cm $gm
        lappend gms $gm
    }
    set half [expr {[dict get [sizing::input_point p $corner $temp $references 2.0 [expr {$tail / 4}]] gm] +
                    [dict get [sizing::input_point n $corner $temp $references 2.0 [expr {$tail / 4}]] gm]}]
    set all [concat $gms [list $half]]
    dict set f gm_step [expr {([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) / [tcl::mathfunc::min {*}$all]}]
    set gm1 [tcl::mathfunc::min {*}$gms]
    dict set f gm1 $gm1

    # loop
    set cc [expr {[tcl::mathop::+ {*}[dict get $sizes miller_cap units]] * $mim_density * $mim_unit_um * $mim_unit_um * [dict get $mim_factor $corner]}]
    dict set f cc $cc
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]
    dict set f gbw $gbw
    set gm2 [dict get $rest gm2]
    dict set f gm2 $gm2
    set p2 [expr {$gm2 / (2 * $pi * ($cload + $follower_gate))}]
    set rz [expr {[sizing::squares [dict get $sizes nulling_res]] * $sheet / 2}]
    set zero [expr {1.0 / (2 * $pi * $cc * ($rz - 1.0 / $gm2))}]
    set c1 [expr {[dict get $rest p cgg] + [dict get $rest n cgg]}]
    set p3 [expr {1.0 / (2 * $pi * $rz * $c1)}]
    set pair_w [sizing::pair_width [dict get $sizes input_p]]
    set casc [dict get $sizes nmos_cascode]
    set fold [sizing::fold $references $condition]
    set casc_vds [expr {[dict get $rest solved n gate] - $fold}]
    set casc_point [sizing::point sg13_hv_nmos $corner $temp [dict get $casc l] [sizing::pair_width $casc] $casc_vds $fold $top_branch]
    set c_fold [expr {$drain_f_per_um * $pair_w + [dict get $casc_point cgg]}]
    set pf [expr {[dict get $casc_point gm] / (2 * $pi * $c_fold)}]
    dict set f p2 $p2
    dict set f zero $zero
    dict set f p3 $p3
    dict set f pf $pf
    set deg [expr {180 / $pi}]
    dict set f pm [expr {90 - $deg * atan($gbw / $p2) + $deg * atan($gbw / $zero) - $deg * atan($gbw / $p3) - $deg * atan($gbw / $pf)}]
    dict set f slew [expr {$tail / $cc}]

    # first-stage output resistance
    set units [expr {[dict get $sizes npn_mirror rows] * [dict get $sizes npn_mirror columns] / 2}]
    set re [expr {[sizing::squares [dict get $sizes npn_degeneration]] * $sheet}]
    set vce [expr {$fold - $bottom * $re}]
    set npn [gmid::npn $corner $temp [expr {max($vce, 0.5)}] [expr {$bottom / $units}]]
    set gm_npn [expr {[dict get $npn gm_ic_per_v] * $bottom}]
    set ro_npn [expr {[dict get $npn ro_ohm] / $units * (1 + $gm_npn * $re)}]
    set pair_point [sizing::input_point p $corner $temp $references 1.65 [expr {$tail / 2}]]
    set source_r [expr {1.0 / (1.0 / $ro_npn + [dict get $pair_point gds])}]
    set r_bottom [expr {[dict get $casc_point gm_gds] * $source_r}]
    set ts [dict get $sizes top_source]
    set tc [dict get $sizes top_cascode]
    lassign [sizing::top_stack $references $condition] vsd_ts vsd_tc
    set ts_point [sizing::point sg13_hv_pmos $corner $temp [dict get $ts l] [sizing::pair_width $ts] $vsd_ts 0 $top_branch]
    set tc_point [sizing::point sg13_hv_pmos $corner $temp [dict get $tc l] [sizing::pair_width $tc] $vsd_tc $vsd_ts $top_branch]
    set r_top [expr {[dict get $tc_point gm_gds] / [dict get $ts_point gds]}]
    set rout1 [expr {1.0 / (1.0 / $r_bottom + 1.0 / $r_top)}]
    dict set f rout1 $rout1
    dict set f r_bottom $r_bottom
    dict set f r_top $r_top
    dict set f ro_npn $ro_npn
    dict set f ro_pair [expr {1.0 / [dict get $pair_point gds]}]
    dict set f casc_gain [dict get $casc_point gm_gds]

    # open-loop gain at each common mode, the follower's output there with its
    # load. The signal current divides between the bottom and top branches as
    # B and A move, A by the follow ratio.
    set gains {}
    foreach cm $cm_points {
        # above the handover the NMOS pair draws half the tail from each top node
        set branch $currents
        if {$cm > 2.0} {
            dict set branch top_branch [expr {$top_branch - $tail / 2}]
        }
        set out [sizing::output $corner $temp $references $branch $cm]
        set follow [dict get $out follow]
        set load [expr {$follow / $r_top + 1.0 / $r_bottom}]
        set gain [expr {20 * log10([dict get $f gm_in.$cm] * [dict get $out a2] / $load)}]
        dict set f gain.$cm $gain
        dict set f a2.$cm [dict get $out a2]
        dict set f head_bottom.$cm [expr {[dict get $out solved n gate] - $fold - [dict get $casc_point vdsat_v]}]
        lappend gains $gain
    }
    dict set f gain_db [tcl::mathfunc::min {*}$gains]

    # noise
    set npn_white [expr {(2 * $charge * $bottom + 4 * $kt / $re * pow($gm_npn * $re, 2)) / pow(1 + $gm_npn * $re, 2)}]
    set ts_white [expr {pow([dict get $ts_point en_10k] * [dict get $ts_point gm], 2)}]
    set ts_one [expr {pow([dict get $ts_point en_1] * [dict get $ts_point gm], 2)}]
    set pair_white [expr {pow([dict get $pair_point en_10k], 2)}]
    set pair_one [expr {pow([dict get $pair_point en_1], 2)}]
    set white [expr {2 * $pair_white + 2 * ($npn_white + $ts_white) / ($gm1 * $gm1)}]
    set flicker [expr {2 * ($pair_one - $pair_white) + 2 * ($ts_one - $ts_white) / ($gm1 * $gm1)}]
    dict set f en_10k [expr {sqrt($white)}]
    dict set f en_pp [expr {6.6 * sqrt($white * 9.9 + $flicker * log(100.0))}]
    dict set f en_pair [expr {sqrt(2 * $pair_white)}]
    dict set f en_npn [expr {sqrt(2 * $npn_white) / $gm1}]
    dict set f en_top [expr {sqrt(2 * $ts_white) / $gm1}]

    # npn13G2 collector-emitter voltages
    set casc_min [sizing::point sg13_hv_nmos $corner $temp [dict get $casc l] [sizing::pair_width $casc] $casc_vds $fold [expr {max($top_branch - $tail, 1e-7)}]]
    set fold_slew [expr {$fold + [dict get $casc_point vgs_v] - [dict get $casc_min vgs_v]}]
    dict set f fold $fold
    dict set f vre [expr {$bottom * $re}]
    dict set f vce_rest $vce
    dict set f vce_slew [expr {$fold_slew - $bottom * $re}]
    dict set f vbc_rest [expr {[dict get $npn vbe_v] + $bottom * $re - $fold}]
    dict set f vce_ptat [dict get $references $condition vbe]

    # raw offset and trim
    set offsets [sizing::offsets $corner $temp $references $gm1 $currents]
    dict for {group sigma} $offsets { dict set f sigma.$group $sigma }
    set lsb [expr {[dict get $sizes trim_dac lsb_a] * [sizing::scale $references $condition flat]}]
    dict set f trim_step [expr {$lsb / $gm1}]
    dict set f trim_range [expr {32 * $lsb / $gm1}]
    dict set f coverage [expr {32 * $lsb / $gm1 / [dict get $offsets total]}]

    # swing, output devices driven to the rail with the other off
    set load [expr {($vdd - 0.2 - $vdd / 2) / $rload}]
    foreach side {p n} device {sg13_hv_pmos sg13_hv_nmos} name {swing_high swing_low} {
        set entry [dict get $sizes output_$side]
        lassign [sizing::mirror_widths $entry] w_replica w_out
        set point [gmid::mos $device $corner $temp [dict get $entry l] 0.3 0 vgs_v 3.0]
        set drive [expr {[dict get $point id_wl_a] * $w_out / [dict get $entry l]}]
        dict set f $name [expr {0.3 * $load / $drive}]
    }

    # headroom
    set high [sizing::input_point p $corner $temp $references 2.0 [expr {$tail / 2}]]
    set tail_size [dict get $sizes tail]
    lassign [sizing::mirror_widths $tail_size] w_reference w_tail
    set tail_point [sizing::point sg13_hv_pmos $corner $temp [dict get $tail_size l] $w_tail 0.3 0 $tail]
    dict set f head_tail [expr {$vdd - [dict get $high source_v] - [dict get $tail_point vdsat_v]}]
    set low [sizing::input_point p $corner $temp $references 0.1 [expr {$tail / 2}]]
    dict set f head_pair [expr {[dict get $low source_v] - $fold - [dict get $low vdsat_v]}]
    dict set f head_top [expr {$vsd_ts - [dict get $ts_point vdsat_v]}]
    dict set f head_bottom [expr {$casc_vds - [dict get $casc_point vdsat_v]}]
    dict set f head_npn [expr {$vce - $vce_min}]
    return $f
}

# Summed gate, body and plate areas, times the layout overhead
proc sizing::area {} {
    variable sizes
    variable area_overhead
    set devices 0.0
    dict for {name size} $sizes {
        if {$name eq "replica_a"} continue
        switch -- [dict get $size generator] {
            pair {
                set sides [expr {2 + 2 * [dict get $size dummies] / double([dict get $size fingers])}]
                set devices [expr {$devices + $sides * [sizing::pair_width $size] * [dict get $size l]}]
            }
            mirror {
                lassign [sizing::mirror_widths $size] reference out
                set devices [expr {$devices + ($reference + $out + 2 * [dict get $size dummies] * [dict get $size w]) * [dict get $size l]}]
            }
            rppd {
                set devices [expr {$devices + ([dict get $size resistors] + 0.5) * [sizing::squares $size] * pow([dict get $size w], 2) * 2}]
            }
            cmim {
                set devices [expr {$devices + 1.3 * [tcl::mathop::+ {*}[dict get $size units]] * pow([dict get $size size], 2) / $area_overhead}]
            }
            device {
                set devices [expr {$devices + ([dict get $size units] + 2 * [dict get $size dummies]) * [dict get $size w] * [dict get $size l]}]
            }
            npn {
                set devices [expr {$devices + [dict get $size rows] * [dict get $size columns] * 25.0}]
            }
            dac {
                set devices [expr {$devices + 2 * 64 * [dict get $size w] * [dict get $size l]}]
            }
            default {
                error "sizing: no area estimate for generator [dict get $size generator]"
            }
        }
    }
    return [expr {$devices * $area_overhead}]
}

# Budget checks over every condition. Each check has a key, so that a figure
# shown out of reach can be printed as unmet while its row stays pending.
proc sizing::check {predictions} {
    variable supply_max
    variable gbw_min
    variable vce_max
    variable step_max
    variable coverage_min
    foreach {condition f} $predictions {
        set at "[lindex $condition 0], [lindex $condition 1] C"
        if {[dict get $f idd] > $supply_max} {
            sizing::miss idd "supply current [format %.1f [expr {[dict get $f idd] * 1e6}]] uA over 150 uA at $at"
        }
        if {[dict get $f top_margin] < 0} {
            sizing::miss top_margin "top current source below the tail plus the class-AB bias at $at"
        }
        if {$condition eq {ss 125} && [dict get $f gbw] < $gbw_min} {
            sizing::miss gbw "loop crossing [format %.2f [expr {[dict get $f gbw] / 1e6}]] MHz under 2.3 MHz at $at"
        }
        foreach key {vce_rest vce_slew vce_ptat} {
            if {[dict get $f $key] >= $vce_max} {
                sizing::miss vce "npn13G2 Vce [format %.3f [dict get $f $key]] V ($key) at or over 1.5 V at $at"
            }
        }
        if {[dict get $f trim_step] > $step_max} {
            sizing::miss trim_step "trim step [format %.1f [expr {[dict get $f trim_step] * 1e6}]] uV over 120 uV at $at"
        }
        if {[dict get $f coverage] < $coverage_min} {
            sizing::miss coverage "trim range [format %.2f [expr {[dict get $f trim_range] * 1e3}]] mV covers [format %.2f [dict get $f coverage]] sigma of raw offset, under 3.5, at $at"
        }
        if {[dict get $f gain_db] < 85} {
            sizing::miss gain "open-loop gain [format %.1f [dict get $f gain_db]] dB under 85 dB at $at"
        }
        if {[dict get $f pm] < 55} {
            sizing::miss pm "phase margin [format %.1f [dict get $f pm]] deg under 55 deg at $at"
        }
        foreach key {head_npn head_bottom head_bottom.0.3 head_bottom.3.0 head_top head_tail head_pair} {
            if {[dict get $f $key] < 0} {
                sizing::miss headroom "$key [format %.3f [dict get $f $key]] V under 0 at $at"
            }
        }
    }
}

# A failed check stops the script, unless its figure is listed as out of reach
# with a pending row that is still on signoff/pending
variable sizing::out_of_reach {}
variable sizing::pending_file [file join [file dirname $::here] signoff pending]

proc sizing::miss {key message} {
    variable out_of_reach
    variable unmet
    variable pending_file
    if {[dict exists $out_of_reach $key]} {
        set row [dict get $out_of_reach $key]
        set rows {}
        if {[file exists $pending_file]} {
            set in [open $pending_file]
            foreach line [split [read $in] \n] { lappend rows [lindex $line 0] }
            close $in
        }
        if {$row in $rows} {
            lappend unmet "$message (pending as $row)"
            return
        }
        sizing::fail "$message, and its row $row is not on signoff/pending"
        return
    }
    sizing::fail $message
}

# sha1 of the script and of the tables, so the figures name their sources
proc sizing::sources {} {
    package require sha1
    set root [file dirname $::here]
    set script [sha1::sha1 -hex -file [file join $root sizing opamp.tcl]]
    set token [sha1::SHA1Init]
    foreach path [lsort [glob -directory [file join $root tech gmid] *.tsv]] {
        set in [open $path rb]
        sha1::SHA1Update $token [read $in]
        close $in
    }
    binary scan [sha1::SHA1Final $token] H* tables
    return [list [string range $script 0 11] [string range $tables 0 11]]
}

proc sizing::write_sizes {path} {
    variable sizes
    set out [open $path w]
    puts $out "# generated by sizing/opamp.tcl from the gm/ID tables in tech/gmid, do not edit"
    puts $out "set ondril_sizes {"
    dict for {name size} $sizes {
        if {$name eq "replica_a"} continue
        puts $out [format "    %-18s {%s}" $name $size]
    }
    puts $out "}"
    close $out
}

# Rows of the prediction tables: key, label, unit scale, format and the worse sense
variable sizing::rows {
    {supply "Supply current" {
        idd "amplifier's own supply current (uA)" 1e6 %.1f max
        current.tail "input tail (uA)" 1e6 %.2f max
        current.output "output stage quiescent, solved (uA)" 1e6 %.2f max
        current.replica "each class-AB replica stack (uA)" 1e6 %.2f max
        current.dac "trim DAC (uA)" 1e6 %.3f max
        current.trim_inputs "TRIM input stage (uA)" 1e6 %.3f max
        top_margin "top source less tail and class-AB minimum (uA)" 1e6 %.2f min}}
    {loop "Loop" {
        gm1 "gm1, worst common mode (uS)" 1e6 %.1f min
        cc "Cc (pF)" 1e12 %.2f max
        gbw "loop crossing, gm1 / 2 pi Cc (MHz)" 1e-6 %.2f min
        gm2 "gm2 of the output devices at rest (mS)" 1e3 %.3f min
        p2 "output pole with 62 pF (MHz)" 1e-6 %.2f min
        zero "nulling zero (MHz)" 1e-6 %.2f max
        pf "folding-node pole (MHz)" 1e-6 %.1f min
        pm "phase margin (deg)" 1 %.1f min}}
    {gain "Open-loop gain" {
        gain.0.3 "at 0.3 V, 67.5 uA into the output (dB)" 1 %.1f min
        gain.1.65 "at 1.65 V, no load current (dB)" 1 %.1f min
        gain.3.0 "at 3.0 V, 67.5 uA out of the output (dB)" 1 %.1f min
        a2.0.3 "output stage gain at 0.3 V" 1 %.2f min
        a2.1.65 "output stage gain at 1.65 V" 1 %.2f min}}
    {offset "Raw offset and trim" {
        sigma.pair "input pair (uV, one sigma)" 1e6 %.0f max
        sigma.npn_mirror "npn13G2 mirror, emitter areas (uV)" 1e6 %.0f max
        sigma.npn_degeneration "npn13G2 degeneration resistors (uV)" 1e6 %.0f max
        sigma.top_sources "top sources (uV)" 1e6 %.0f max
        sigma.total "raw offset, one sigma (uV)" 1e6 %.0f max
        sigma.pair_n "NMOS input pair above the handover, not trimmed (uV)" 1e6 %.0f max
        trim_step "trim step (uV)" 1e6 %.1f max
        trim_range "trim range, either sign (mV)" 1e3 %.2f min
        coverage "trim range over raw sigma" 1 %.2f min}}
    {noise "Noise" {
        en_10k "input noise at 10 kHz (nV/rtHz)" 1e9 %.1f max
        en_pair "of it, the input pair (nV/rtHz)" 1e9 %.1f max
        en_npn "of it, the npn13G2 mirror (nV/rtHz)" 1e9 %.1f max
        en_top "of it, the top sources (nV/rtHz)" 1e9 %.1f max}}
    {vce "npn13G2 and headroom" {
        fold "folding nodes at rest (V)" 1 %.3f max
        vre "degeneration drop (V)" 1 %.3f max
        vce_rest "folding-node npn13G2 Vce at rest (V)" 1 %.3f max
        vce_slew "folding-node npn13G2 Vce while slewing (V)" 1 %.3f max
        vbc_rest "folding-node npn13G2 Vbc at rest (V)" 1 %.3f max
        vce_ptat "PTAT core npn13G2 Vce (V)" 1 %.3f max
        head_tail "tail headroom at 2.0 V common mode (V)" 1 %.3f min
        head_pair "input pair Vsd margin at 0.1 V common mode (V)" 1 %.3f min
        head_top "top stack margin (V)" 1 %.3f min
        head_bottom "NMOS cascode margin at rest, by design (V)" 1 %.3f min
        head_bottom.0.3 "NMOS cascode margin, follower at 0.3 V (V)" 1 %.3f min
        head_bottom.3.0 "NMOS cascode margin, follower at 3.0 V (V)" 1 %.3f min
        head_npn "npn13G2 Vce above the sizing floor vce_min (V)" 1 %.3f min}}
    {swing "Swing" {
        swing_high "drop from VDD at 72.5 uA (mV)" 1e3 %.1f max
        swing_low "rise from VSS at 72.5 uA (mV)" 1e3 %.1f max}}
}

# Condition and value where a figure is worst; the first condition wins a tie
proc sizing::worst {predictions key sense} {
    set best {}
    foreach {condition figures} $predictions {
        set value [dict get $figures $key]
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 1] : $value < [lindex $best 1])} {
            set best [list $condition $value]
        }
    }
    if {$best eq ""} {
        error "sizing: no predictions to pick the worst $key from"
    }
    return $best
}

proc sizing::write_doc {path predictions area checks} {
    variable rows
    variable sizes
    variable conditions
    variable failures
    variable unmet
    variable stretch
    lassign [sizing::sources] script tables
    set out [open $path w]
    puts $out "# Sizing predictions"
    puts $out ""
    puts $out "Generated by `tclsh sizing/opamp.tcl` from sizing/opamp.tcl (sha1 $script) and the tables in tech/gmid (sha1 $tables). Do not edit."
    puts $out ""
    puts $out "These are hand-model predictions from the gm/ID tables, made before any schematic exists. The benches on the extracted amplifier are the figures that count. The corners pair ss with wcs resistors, capacitors and HBT, and ff with bcs, and the worst column names the condition where each figure is worst."
    puts $out ""
    puts $out "The model behind them is simple, so its limits are worth knowing:"
    puts $out ""
    puts $out "- Currents follow a PTAT core of one npn13G2 against eight over rppd, and a flat current mixed from that PTAT current and a Vbe over rppd current so that it is equal at -40 C and 125 C at tt. The class-AB replica stacks take the mean of the two."
    puts $out "- The output quiescent current is solved from the two translinear loops of the class-AB stage. The floating current splits between the PMOS and NMOS class-AB devices so that the output devices' currents differ by the load current, at rest by nothing."
    puts $out "- The open-loop gain is gm of the active input pair times the first stage's output resistance times the output stage's gain, with the follower's output at the common mode and 20 kOhm to 1.65 V on it."
    puts $out "- The phase margin takes the loop crossing as gm1 / 2 pi Cc and adds the output pole (50 pF and the follower's 12 pF), the nulling zero, the pole of the nulling resistor with the output gates, and the folding-node pole. The zero sits near the output pole by design, so the margin leans on that cancellation until the loop bench confirms it."
    puts $out "- The folding-node capacitance takes 0.7 fF per um of input-pair width for overlap and junction, an estimate until the extraction gives the real value."
    puts $out "- The NMOS cascode gate is biased from a replica of the NMOS output device, so the folding nodes sit the cascode's Vdsat and 50 mV under that device's gate at rest. The margin is printed again with the follower loaded at 0.3 V and 3.0 V, where the gate moves."
    puts $out "- Above the handover the NMOS pair draws half the tail from each top node, so the floating class-AB current there is the top source less that."
    puts $out "- Raw offset adds, in power, the input pair's threshold and current-factor mismatch, the emitter area of every npn13G2 unit (10 % each) reduced by the degeneration, the degeneration resistors, and the top sources, all from the kit's mismatch libraries. The cascodes and the output stage are left out."
    puts $out "- Noise adds the pair, the degenerated npn13G2 mirror (shot noise and the emitter resistor) and the top sources. Table noise is PSP's channel and 1/f densities at the bias, and the 0.1 to 10 Hz figure integrates them with a 1/f slope and multiplies by 6.6."
    puts $out "- The npn13G2 table starts at a Vce of 0.5 V, so the mirror's gm and output resistance are read there although its Vce at rest is lower."
    puts $out "- The swing takes the output device in triode with its gate driven to 0.3 V from the far rail."
    puts $out ""
    if {[llength $failures]} {
        puts $out "The budget does not close:"
        puts $out ""
        foreach failure $failures { puts $out "- $failure" }
        puts $out ""
    }
    if {[llength $unmet]} {
        puts $out "These figures are predicted unmet and stay on signoff/pending:"
        puts $out ""
        foreach miss $unmet { puts $out "- $miss" }
        puts $out ""
    }
    set header "| figure | worst |"
    set rule "|---|---|"
    foreach condition $conditions {
        append header " [lindex $condition 0] [lindex $condition 1] C |"
        append rule "---|"
    }
    foreach group $rows {
        lassign $group key title entries
        puts $out "## $title"
        puts $out ""
        puts $out $header
        puts $out $rule
        foreach {name label scale format sense} $entries {
            lassign [sizing::worst $predictions $name $sense] worst
            set line "| $label | [lindex $worst 0] [lindex $worst 1] C |"
            foreach condition $conditions {
                append line " [format $format [expr {[dict get $predictions $condition $name] * $scale}]] |"
            }
            puts $out $line
        }
        puts $out ""
    }

    puts $out "## Checks by simulation"
    puts $out ""
    puts $out "Each prediction below is compared at tt, 27 C with an ngspice run of the sub-block alone, written by sizing/subblocks.tcl with the kit's models and ideal sources in place of the rest of the amplifier. The tests hold currents and gains to 10 % and a sigma to 20 %."
    puts $out ""
    puts $out "| figure | predicted | simulated | ratio |"
    puts $out "|---|---|---|---|"
    foreach {label predicted simulated format} $checks {
        puts $out "| $label | [format $format $predicted] | [format $format $simulated] | [format %.3f [expr {$simulated / $predicted}]] |"
    }
    puts $out ""

    puts $out "## Stretch rows"
    puts $out ""
    puts $out "| row | limit | predicted, worst | where |"
    puts $out "|---|---|---|---|"
    dict for {key row} $stretch {
        set scale [dict get $row scale]
        if {$key eq "area"} {
            puts $out "| [dict get $row label] | max [dict get $row max] [dict get $row unit] | [format %.0f $area] [dict get $row unit] | estimate |"
            continue
        }
        set sense [expr {[dict exists $row max] ? "max" : "min"}]
        lassign [sizing::worst $predictions $key $sense] worst value
        puts $out "| [dict get $row label] | $sense [format %g [expr {[dict get $row $sense] * $scale}]] [dict get $row unit] | [format %.3g [expr {$value * $scale}]] [dict get $row unit] | [lindex $worst 0] [lindex $worst 1] C |"
    }
    puts $out ""
    puts $out "CMRR, PSRR and the offset drift after a room-temperature trim are not predicted by this model."
    puts $out ""
    puts $out "## Area"
    puts $out ""
    puts $out "Summed device area times [set sizing::area_overhead] for dummies, rings and routing: [format %.0f $area] um2."
    puts $out ""
    puts $out "## Sizes"
    puts $out ""
    puts $out "The class-AB replica stacks carry [format %.3g [expr {[dict get $sizes replica_a] * 1e6}]] uA each at tt, 27 C, solved for [format %.0f [expr {$sizing::quiescent_target * 1e6}]] uA of quiescent current."
    puts $out ""
    puts $out "| instance | generator | parameters |"
    puts $out "|---|---|---|"
    dict for {name size} $sizes {
        if {$name eq "replica_a"} continue
        puts $out "| $name | [dict get $size generator] | [string map {\n { }} [dict remove $size generator]] |"
    }
    close $out
}

proc sizing::run {} {
    variable conditions
    set references [sizing::references]
    sizing::size $references
    set predictions [dict create]
    foreach condition $conditions {
        dict set predictions $condition [sizing::predict {*}$condition $references]
    }
    sizing::check $predictions
    return [list $references $predictions]
}

proc sizing::main {argv} {
    variable failures
    set options [dict create -sizes sizing/opamp_sizes.tcl -doc doc/sizing.md -work build/sizing/subblocks]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: tclsh sizing/opamp.tcl ?-sizes FILE? ?-doc FILE? ?-work DIR?"
        }
        dict set options $key $value
    }
    lassign [sizing::run] references predictions
    set checks {}
    if {![llength $failures]} {
        set checks [subblocks::all [dict get $options -work] $references $predictions]
    }
    sizing::write_sizes [dict get $options -sizes]
    sizing::write_doc [dict get $options -doc] $predictions [sizing::area] $checks
    if {[llength $failures]} {
        error "sizing: the budget does not close:\n[join $failures \n]"
    }
    puts "sizing: sizes in [dict get $options -sizes], predictions in [dict get $options -doc]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
