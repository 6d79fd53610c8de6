# Sizing of the Ondril op-amp from the gm/ID tables, with its budget checks and predictions

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tech gmid.tcl]

namespace eval sizing {
    variable vdd 3.3
    variable conditions {}
    foreach corner {tt ss ff} {
        foreach temp {-40 27 125} { lappend conditions [list $corner $temp] }
    }

    # branch currents at tt, 27 C in A, and how each follows the corner
    variable branches {
        ptat_core  4e-6  ptat
        bias       8e-6  ptat
        tail       14e-6 ptat
        top        34e-6 ptat
        tracker    3e-6  ptat
        dac        1e-6  flat
        output     36e-6 flat
    }
    variable class_ab 2e-6
    variable ptat_unit 2e-6
    variable fold_v 0.5
    variable vre 0.12
    variable cload 50e-12
    variable rload 20e3
    variable gbw_min 2.3e6
    variable supply_max 150e-6
    variable vce_max 1.5
    variable step_max 120e-6
    variable step_target 105e-6
    variable range_min 3e-3
    variable cm_points {0.3 1.65}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # MIM density per corner (the kit's cornerCAP: 1.5 fF/um2, bcs 0.9, wcs 1.1)
    variable mim_density 1.5e-15
    variable mim_factor {tt 1.0 ss 1.1 ff 0.9}
    variable mim_unit_um 10

    # Drain capacitance of a wide sg13_hv_pmos, overlap and junction, until the
    # folding-node capacitance can be read from an extraction
    variable drain_f_per_um 0.7e-15

    # layout area over summed device area, for the estimate
    variable area_overhead 3.0

    variable sizes [dict create]
    variable failures {}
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

# W of a device of length l for a current at a gm/ID, at tt, 27 C
proc sizing::width_for {device l vds vsb current gm_id} {
    set point [gmid::mos $device tt 27 $l $vds $vsb gm_id_per_v $gm_id]
    set w [expr {$current * $l / [dict get $point id_wl_a]}]
    return [sizing::grid_w [expr {max($w, 0.3)}]]
}

# Operating point of a sized device at one condition
proc sizing::point {device corner temp l w vds vsb current} {
    set vds [expr {min(max($vds, 0.3), 1.65)}]
    set vsb [expr {min(max($vsb, 0.0), 2.0)}]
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
    # a (p1 - p2) = inverse_b (q2 - q1), then scale to 1 at 27 C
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
    dict set references design [dict create squares $squares flat_ptat_mix $a flat_squares [expr {1.0 / $inverse_b}]]
    return $references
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

proc sizing::npn_entry {rows columns assign devices {ratio {}}} {
    return [dict create generator npn rows $rows columns $columns assign $assign devices $devices \
        ratio $ratio substrate SUB ring_width 0.34]
}

proc sizing::cmim_entry {size units} {
    return [dict create generator cmim size $size units [list $units] dummies 1]
}

# The device list, sized at tt, 27 C
proc sizing::size {references} {
    variable sizes
    variable vdd
    variable fold_v
    variable vre
    variable class_ab
    variable cload
    variable gbw_min
    variable mim_density
    variable mim_factor
    variable mim_unit_um
    variable step_target
    variable branches
    set sheet [gmid::rppd_sheet tt 27]

    # input pair, 8,000 um2 a device for flicker noise
    dict set sizes input_p [sizing::pair_entry p [sizing::pair_fingers 1000 8] 8 8 source 2]
    dict set sizes input_n [sizing::pair_entry n [sizing::pair_fingers 500 4] 4 4 source 2]

    # folded cascode
    set top [expr {[sizing::branch top] / 2}]
    set bottom [expr {$top + [sizing::branch tail] / 2}]
    # strong inversion and a large gate keep the top sources' noise under the pair's
    dict set sizes top_source [sizing::pair_entry p [sizing::width_for sg13_hv_pmos 8 0.3 0 $top 5] 8 1]
    dict set sizes top_cascode [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 1 0.8 0 $top 16] 2] 1 2 gate]
    dict set sizes nmos_cascode [sizing::pair_entry n [sizing::pair_fingers [sizing::width_for sg13_hv_nmos 1 0.8 0.5 $top 16] 2] 1 2 gate]
    dict set sizes npn_mirror [sizing::npn_entry 2 2 ABBA {
        A {name QA collector CA base B emitter EA}
        B {name QB collector CB base B emitter EB}}]
    dict set sizes npn_degeneration [sizing::rppd_entry 1 [expr {int(round($vre / $bottom / $sheet))}] 2]
    dict set sizes base_helper [sizing::mirror_entry n [sizing::width_for sg13_hv_nmos 1 0.8 0.5 1e-6 12] 1 1]

    # output stage, flat quiescent current; a lower gm/ID gives each output gate
    # room for the cascode stack that drives it
    set quiescent [sizing::branch output]
    dict set sizes output_p [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 0.5 1.65 0 $quiescent 9] 0.5 1 gate]
    dict set sizes output_n [sizing::mirror_entry n [sizing::width_for sg13_hv_nmos 0.5 1.65 0 $quiescent 9] 0.5 1 gate]
    dict set sizes class_ab_p [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 1 0.8 0 $class_ab 12] 1 1 source]
    dict set sizes class_ab_n [sizing::mirror_entry n [sizing::width_for sg13_hv_nmos 1 0.8 0 $class_ab 12] 1 1 source]

    # tail, common-mode tracker and switch
    dict set sizes tail [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 4 0.3 0 2e-6 8] 4 7]
    dict set sizes cm_switch [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 1 0.8 0 [sizing::branch tail] 10] 2] 1 2]
    dict set sizes cm_tracker [sizing::pair_entry p [sizing::pair_fingers [sizing::width_for sg13_hv_pmos 2 0.8 0 [expr {[sizing::branch tracker] / 2}] 15] 2] 2 2]

    # PTAT core and flat reference
    set design [dict get $references design]
    dict set sizes ptat_npn [sizing::npn_entry 3 3 AAAABAAAA {
        A {name Q8 collector C8 base B emitter E8}
        B {name Q1 collector C1 base B emitter E1}} {{Q8 Q1 8}}]
    dict set sizes ptat_resistor [sizing::rppd_entry 1 [dict get $design squares] 1]
    dict set sizes flat_resistor [sizing::rppd_entry 0.5 [dict get $design flat_squares] 1]
    dict set sizes ptat_mirror [sizing::mirror_entry p [sizing::width_for sg13_hv_pmos 4 0.8 0 2e-6 8] 4 1]
    dict set sizes startup [sizing::mirror_entry n 0.3 8 1]

    # compensation from the slow, hot corner
    set gm1 [sizing::gm1 ss 125 $references]
    set cc_wcs [expr {$gm1 / (2 * 3.141592653589793 * $gbw_min)}]
    set unit [expr {$mim_density * $mim_unit_um * $mim_unit_um}]
    set units [expr {int(floor($cc_wcs / [dict get $mim_factor ss] / $unit))}]
    dict set sizes miller_cap [sizing::cmim_entry $mim_unit_um $units]
    set cc [expr {$units * $unit}]
    set gm2 [dict get [sizing::output tt 27 $references] gm2]
    set rz [expr {(1 + $cload / $cc) / $gm2}]
    dict set sizes nulling_res [sizing::rppd_entry 1 [expr {$rz / $sheet}] 1]

    # trim DAC, binary-weighted units of a flat current; its generator comes with the trim
    set lsb [expr {$step_target * [sizing::gm1 tt 27 $references]}]
    dict set sizes trim_dac [dict create generator dac type n w [sizing::width_for sg13_hv_nmos 8 0.8 0 $lsb 10] l 8 bits 6 \
        lsb_a [format %.4g $lsb]]
    return $sizes
}

# Smallest gm of the main pair over the common-mode points
proc sizing::gm1 {corner temp references} {
    variable sizes
    variable vdd
    variable fold_v
    variable cm_points
    variable branches
    set device [dict get $sizes input_p]
    set w [expr {[dict get $device w] * [dict get $device fingers]}]
    set l [dict get $device l]
    set current [expr {[sizing::branch tail] / 2 * [dict get $references [list $corner $temp] ptat_scale]}]
    set gm {}
    foreach cm $cm_points {
        set vsb 1.0
        set vds 0.8
        foreach pass {1 2 3} {
            set point [sizing::point sg13_hv_pmos $corner $temp $l $w $vds $vsb $current]
            set source [expr {$cm + [dict get $point vgs_v]}]
            set vsb [expr {$vdd - $source}]
            set vds [expr {$source - $fold_v}]
        }
        lappend gm [dict get $point gm]
    }
    return [tcl::mathfunc::min {*}$gm]
}

proc sizing::output {corner temp references} {
    variable sizes
    variable branches
    set quiescent [expr {[sizing::branch output] * [dict get $references [list $corner $temp] flat] / [dict get $references {tt 27} flat]}]
    set p [dict get $sizes output_p]
    set n [dict get $sizes output_n]
    set pp [sizing::point sg13_hv_pmos $corner $temp [dict get $p l] [dict get $p w] 1.65 0 $quiescent]
    set np [sizing::point sg13_hv_nmos $corner $temp [dict get $n l] [dict get $n w] 1.65 0 $quiescent]
    return [dict create quiescent $quiescent p $pp n $np gm2 [expr {[dict get $pp gm] + [dict get $np gm]}]]
}

# Figures of one condition
proc sizing::predict {corner temp references} {
    variable sizes
    variable branches
    variable vdd
    variable fold_v
    variable class_ab
    variable cload
    variable rload
    variable mim_density
    variable mim_factor
    variable mim_unit_um
    variable drain_f_per_um
    variable boltzmann
    variable charge
    set pi 3.141592653589793
    set condition [list $corner $temp]
    set ptat [dict get $references $condition ptat_scale]
    set flat [expr {[dict get $references $condition flat] / [dict get $references {tt 27} flat]}]
    set sheet [dict get $references $condition sheet]
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set f [dict create]

    # supply
    set idd 0.0
    foreach {name current kind} $branches {
        set scaled [expr {$current * ($kind eq "ptat" ? $ptat : $flat)}]
        dict set f current.$name $scaled
        set idd [expr {$idd + $scaled}]
    }
    dict set f idd $idd
    set tail [dict get $f current.tail]
    set top_branch [expr {[dict get $f current.top] / 2}]
    set ab [expr {$class_ab * $ptat}]
    dict set f top_margin [expr {$top_branch - $tail - $ab}]

    # loop
    set gm1 [sizing::gm1 $corner $temp $references]
    dict set f gm1 $gm1
    set cc [expr {[lindex [dict get $sizes miller_cap units] 0] * $mim_density * $mim_unit_um * $mim_unit_um * [dict get $mim_factor $corner]}]
    dict set f cc $cc
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]
    dict set f gbw $gbw
    set out [sizing::output $corner $temp $references]
    set gm2 [dict get $out gm2]
    dict set f gm2 $gm2
    set p2 [expr {$gm2 / (2 * $pi * $cload)}]
    set rz [expr {[sizing::squares [dict get $sizes nulling_res]] * $sheet}]
    set zero [expr {1.0 / (2 * $pi * $cc * ($rz - 1.0 / $gm2))}]
    set c1 [expr {[dict get $out p cgg] + [dict get $out n cgg]}]
    set p3 [expr {1.0 / (2 * $pi * $rz * $c1)}]
    set pair [dict get $sizes input_p]
    set pair_w [expr {[dict get $pair w] * [dict get $pair fingers]}]
    set casc [dict get $sizes nmos_cascode]
    set casc_point [sizing::point sg13_hv_nmos $corner $temp [dict get $casc l] [expr {[dict get $casc w] * [dict get $casc fingers]}] 0.8 $fold_v $top_branch]
    set c_fold [expr {$drain_f_per_um * $pair_w + [dict get $casc_point cgg]}]
    set pf [expr {[dict get $casc_point gm] / (2 * $pi * $c_fold)}]
    dict set f p2 $p2
    dict set f zero $zero
    dict set f p3 $p3
    dict set f pf $pf
    set deg [expr {180 / $pi}]
    dict set f pm [expr {90 - $deg * atan($gbw / $p2) + $deg * atan($gbw / $zero) - $deg * atan($gbw / $p3) - $deg * atan($gbw / $pf)}]

    # first-stage output resistance
    set bottom [expr {$top_branch + $tail / 2}]
    set re [expr {[sizing::squares [dict get $sizes npn_degeneration]] * $sheet}]
    set vce [expr {$fold_v - $bottom * $re}]
    set npn [gmid::npn $corner $temp [expr {max($vce, 0.5)}] $bottom]
    set gm_npn [expr {[dict get $npn gm_ic_per_v] * $bottom}]
    set ro_npn [expr {[dict get $npn ro_ohm] * (1 + $gm_npn * $re)}]
    set pair_point [sizing::point sg13_hv_pmos $corner $temp [dict get $pair l] $pair_w 0.8 1.0 [expr {$tail / 2}]]
    set source_r [expr {1.0 / (1.0 / $ro_npn + [dict get $pair_point gds])}]
    set r_bottom [expr {[dict get $casc_point gm_gds] * $source_r}]
    set ts [dict get $sizes top_source]
    set tc [dict get $sizes top_cascode]
    set ts_point [sizing::point sg13_hv_pmos $corner $temp [dict get $ts l] [dict get $ts w] 0.3 0 $top_branch]
    set tc_point [sizing::point sg13_hv_pmos $corner $temp [dict get $tc l] [expr {[dict get $tc w] * [dict get $tc fingers]}] 0.8 0.3 $top_branch]
    set r_top [expr {[dict get $tc_point gm_gds] / [dict get $ts_point gds]}]
    set rout1 [expr {1.0 / (1.0 / $r_bottom + 1.0 / $r_top)}]
    set a2 [expr {$gm2 / ([dict get $out p gds] + [dict get $out n gds] + 1.0 / $rload)}]
    dict set f rout1 $rout1
    dict set f gain_db [expr {20 * log10($gm1 * $rout1 * $a2)}]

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
    set casc_min [sizing::point sg13_hv_nmos $corner $temp [dict get $casc l] [expr {[dict get $casc w] * [dict get $casc fingers]}] 0.8 $fold_v [expr {max($top_branch - $tail, 1e-7)}]]
    set fold_slew [expr {$fold_v + [dict get $casc_point vgs_v] - [dict get $casc_min vgs_v]}]
    dict set f vce_rest $vce
    dict set f vce_slew [expr {$fold_slew - $bottom * $re}]
    dict set f vbc_rest [expr {[dict get $npn vbe_v] + $bottom * $re - $fold_v}]
    dict set f vce_ptat [dict get $references $condition vbe]

    # trim
    set lsb [expr {[dict get $sizes trim_dac lsb_a] * $flat}]
    dict set f trim_step [expr {$lsb / $gm1}]
    dict set f trim_range [expr {32 * $lsb / $gm1}]

    # swing, output devices driven to the rail with the other off
    set load [expr {($vdd - 0.2 - $vdd / 2) / $rload}]
    foreach side {p n} device {sg13_hv_pmos sg13_hv_nmos} name {swing_high swing_low} {
        set size [dict get $sizes output_$side]
        set point [gmid::mos $device $corner $temp [dict get $size l] 0.3 0 vgs_v 3.0]
        set drive [expr {[dict get $point id_wl_a] * [dict get $size w] / [dict get $size l]}]
        dict set f $name [expr {0.3 * $load / $drive}]
    }

    # headroom
    set top_point [sizing::point sg13_hv_pmos $corner $temp [dict get $pair l] $pair_w 0.8 0.0 [expr {$tail / 2}]]
    set tail_size [dict get $sizes tail]
    set tail_point [sizing::point sg13_hv_pmos $corner $temp [dict get $tail_size l] [expr {[dict get $tail_size w] * 7}] 0.3 0 $tail]
    dict set f head_tail [expr {$vdd - (2.0 + [dict get $top_point vgs_v]) - [dict get $tail_point vdsat_v]}]
    set low_point [sizing::point sg13_hv_pmos $corner $temp [dict get $pair l] $pair_w 0.8 2.0 [expr {$tail / 2}]]
    dict set f head_pair [expr {0.1 + [dict get $low_point vgs_v] - $fold_v - [dict get $low_point vdsat_v]}]
    dict set f head_top [expr {[dict get $out p vgs_v] - [dict get $ts_point vdsat_v] - [dict get $tc_point vdsat_v]}]
    dict set f head_bottom [expr {[dict get $out n vgs_v] - $fold_v - [dict get $casc_point vdsat_v]}]
    dict set f head_npn [expr {$vce - 0.3}]
    return $f
}

# Summed gate, body and plate areas, times the layout overhead
proc sizing::area {} {
    variable sizes
    variable area_overhead
    variable mim_unit_um
    set devices 0.0
    dict for {name size} $sizes {
        switch -- [dict get $size generator] {
            pair {
                set sides [expr {2 + 2 * [dict get $size dummies] / double([dict get $size fingers])}]
                set devices [expr {$devices + $sides * [dict get $size w] * [dict get $size fingers] * [dict get $size l]}]
            }
            mirror {
                set devices [expr {$devices + (1 + [dict get $size ratio]) * [dict get $size w] * [dict get $size l]}]
            }
            rppd {
                set devices [expr {$devices + [dict get $size resistors] * [sizing::squares $size] * pow([dict get $size w], 2) * 2}]
            }
            cmim {
                set devices [expr {$devices + 1.3 * [tcl::mathop::+ {*}[dict get $size units]] * pow([dict get $size size], 2) / $area_overhead}]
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

# Budget checks over every condition
proc sizing::check {predictions} {
    variable supply_max
    variable gbw_min
    variable vce_max
    variable step_max
    variable range_min
    foreach {condition f} $predictions {
        set at "[lindex $condition 0], [lindex $condition 1] C"
        if {[dict get $f idd] > $supply_max} {
            sizing::fail "supply current [format %.1f [expr {[dict get $f idd] * 1e6}]] uA over 150 uA at $at"
        }
        if {[dict get $f top_margin] < 0} {
            sizing::fail "top current source below the tail plus the class-AB bias at $at"
        }
        if {$condition eq {ss 125} && [dict get $f gbw] < $gbw_min} {
            sizing::fail "loop crossing [format %.2f [expr {[dict get $f gbw] / 1e6}]] MHz under 2.3 MHz at $at"
        }
        foreach key {vce_rest vce_slew vce_ptat} {
            if {[dict get $f $key] >= $vce_max} {
                sizing::fail "npn13G2 Vce [format %.3f [dict get $f $key]] V ($key) at or over 1.5 V at $at"
            }
        }
        if {[dict get $f trim_step] > $step_max} {
            sizing::fail "trim step [format %.1f [expr {[dict get $f trim_step] * 1e6}]] uV over 120 uV at $at"
        }
        if {[dict get $f trim_range] < $range_min} {
            sizing::fail "trim range [format %.2f [expr {[dict get $f trim_range] * 1e3}]] mV under 3 mV at $at"
        }
    }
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
    return [list [string range $script 0 11] [string range [sizing::hex [sha1::SHA1Final $token]] 0 11]]
}

proc sizing::hex {bytes} {
    binary scan $bytes H* hex
    return $hex
}

proc sizing::write_sizes {path} {
    variable sizes
    set out [open $path w]
    puts $out "# generated by sizing/opamp.tcl from the gm/ID tables in tech/gmid, do not edit"
    puts $out "set ondril_sizes {"
    dict for {name size} $sizes {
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
        current.output "output stage quiescent (uA)" 1e6 %.2f max
        current.dac "trim DAC (uA)" 1e6 %.3f max
        top_margin "top source less tail and class-AB bias (uA)" 1e6 %.2f min}}
    {loop "Loop" {
        gm1 "gm1, worst common mode (uS)" 1e6 %.1f min
        cc "Cc (pF)" 1e12 %.2f max
        gbw "loop crossing, gm1 / 2 pi Cc (MHz)" 1e-6 %.2f min
        gm2 "gm2 of the output devices (mS)" 1e3 %.3f min
        p2 "output pole (MHz)" 1e-6 %.2f min
        zero "nulling zero (MHz)" 1e-6 %.2f max
        pf "folding-node pole (MHz)" 1e-6 %.1f min
        pm "phase margin (deg)" 1 %.1f min
        gain_db "open-loop gain into 20 kOhm (dB)" 1 %.1f min}}
    {noise "Noise" {
        en_10k "input noise at 10 kHz (nV/rtHz)" 1e9 %.1f max
        en_pair "of it, the input pair (nV/rtHz)" 1e9 %.1f max
        en_npn "of it, the npn13G2 mirror (nV/rtHz)" 1e9 %.1f max
        en_top "of it, the top sources (nV/rtHz)" 1e9 %.1f max
        en_pp "0.1 to 10 Hz noise (uVpp)" 1e6 %.2f max}}
    {vce "npn13G2 and headroom" {
        vce_rest "folding-node npn13G2 Vce at rest (V)" 1 %.3f max
        vce_slew "folding-node npn13G2 Vce while slewing (V)" 1 %.3f max
        vbc_rest "folding-node npn13G2 Vbc at rest (V)" 1 %.3f max
        vce_ptat "PTAT core npn13G2 Vce (V)" 1 %.3f max
        head_tail "tail headroom at 2.0 V common mode (V)" 1 %.3f min
        head_pair "input pair Vsd margin at 0.1 V common mode (V)" 1 %.3f min
        head_top "top stack margin (V)" 1 %.3f min
        head_bottom "NMOS cascode margin (V)" 1 %.3f min
        head_npn "npn13G2 Vce above 0.3 V (V)" 1 %.3f min}}
    {trim "Trim and swing" {
        trim_step "trim step (uV)" 1e6 %.1f max
        trim_range "trim range, either sign (mV)" 1e3 %.2f min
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

proc sizing::write_doc {path predictions area} {
    variable rows
    variable sizes
    variable conditions
    variable failures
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
    puts $out "- Currents follow a PTAT core of one npn13G2 against eight over rppd, and a flat current mixed from that PTAT current and a Vbe over rppd current so that it is equal at -40 C and 125 C at tt."
    puts $out "- The phase margin takes the loop crossing as gm1 / 2 pi Cc and adds the output pole, the nulling zero, the pole of the nulling resistor with the output gates, and the folding-node pole. The zero sits near the output pole by design, so the margin leans on that cancellation until the loop bench confirms it."
    puts $out "- The folding-node capacitance takes 0.7 fF per um of input-pair width for overlap and junction, an estimate until the extraction gives the real value."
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
    puts $out "## Area"
    puts $out ""
    puts $out "Summed device area times [set sizing::area_overhead] for dummies, rings and routing: [format %.0f $area] um2."
    puts $out ""
    puts $out "## Sizes"
    puts $out ""
    puts $out "| instance | generator | parameters |"
    puts $out "|---|---|---|"
    dict for {name size} $sizes {
        puts $out "| $name | [dict get $size generator] | [dict remove $size generator] |"
    }
    close $out
}

proc sizing::main {argv} {
    variable conditions
    variable failures
    set options [dict create -sizes sizing/opamp_sizes.tcl -doc doc/sizing.md]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "usage: tclsh sizing/opamp.tcl ?-sizes FILE? ?-doc FILE?"
        }
        dict set options $key $value
    }
    set references [sizing::references]
    sizing::size $references
    set predictions [dict create]
    foreach condition $conditions {
        dict set predictions $condition [sizing::predict {*}$condition $references]
    }
    sizing::check $predictions
    sizing::write_sizes [dict get $options -sizes]
    sizing::write_doc [dict get $options -doc] $predictions [sizing::area]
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
