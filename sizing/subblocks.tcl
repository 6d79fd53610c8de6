# ngspice runs of sizing sub-blocks, to check the hand model's predictions at tt, 27 C
#
# Each deck holds one sub-block at the sizes of sizing/opamp_sizes.tcl, built from
# the kit's devices one unit an instance, with ideal sources standing in for the
# rest of the amplifier. They are checks of the sizing, never signed-off circuits.

source [file join [file dirname [file dirname [file normalize [info script]]]] tech ngspice.tcl]

namespace eval subblocks {
    variable seed 1
    variable samples 40
}

# Runs one deck and returns its name = value lines
proc subblocks::ngspice {work name deck} {
    return [subblocks::values [ngspice::run $work $name $deck]]
}

proc subblocks::values {log} {
    return [ngspice::values $log]
}

proc subblocks::need {values keys name} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "subblocks: $name printed no $key"
        }
    }
}

# Instance lines of a kit MOS device, one a unit
proc subblocks::units {prefix count d g s b device w l} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "x$prefix$i $d $g $s $b $device w=${w}u l=${l}u ng=1"
    }
    return $lines
}

# Replica and output units of a split mirror entry
proc subblocks::mirror_units {entry} {
    set ratio [dict get $entry ratio]
    set reference [expr {$ratio % 2 ? 2 : 1}]
    return [list $reference [expr {$reference * $ratio}]]
}

# The class-AB output stage with its replica stacks and floating pair. The top
# and bottom branch currents are ideal, and a DC-only loop sets the floating
# split so that the output sits at vout with 20 kOhm to 1.65 V.
proc subblocks::classab_deck {sizes currents vout} {
    set lines [list "* class-AB output stage of the Ondril op-amp, sizing check" \
        ".lib cornerMOShv.lib mos_tt" ".temp 27" \
        "vdd vdd 0 3.3" "vmid mid 0 1.65" "vref ref 0 $vout"]
    set replica [dict get $currents replica]
    set top [dict get $currents top_branch]
    foreach side {n p} device {sg13_hv_nmos sg13_hv_pmos} rail {0 vdd} {
        set out [dict get $sizes output_$side]
        set ab [dict get $sizes class_ab_$side]
        lassign [subblocks::mirror_units $out] out_ref out_units
        lassign [subblocks::mirror_units $ab] ab_ref ab_units
        set lo [dict get $out l]
        set wo [dict get $out w]
        set la [dict get $ab l]
        set wa [dict get $ab w]
        if {$side eq "n"} {
            lappend lines "ir$side vdd r${side}2 $replica"
            lappend lines {*}[subblocks::units rro$side $out_ref r${side}1 r${side}1 0 0 $device $wo $lo]
            lappend lines {*}[subblocks::units rab$side $ab_ref r${side}2 r${side}2 r${side}1 0 $device $wa $la]
            lappend lines {*}[subblocks::units ab$side $ab_units a r${side}2 b 0 $device $wa $la]
            lappend lines {*}[subblocks::units out$side $out_units out b s$side 0 $device $wo $lo]
            lappend lines "vs$side s$side 0 0"
        } else {
            lappend lines "ir$side r${side}2 0 $replica"
            lappend lines {*}[subblocks::units rro$side $out_ref r${side}1 r${side}1 vdd vdd $device $wo $lo]
            lappend lines {*}[subblocks::units rab$side $ab_ref r${side}2 r${side}2 r${side}1 vdd $device $wa $la]
            lappend lines {*}[subblocks::units ab$side $ab_units b r${side}2 a vdd $device $wa $la]
            lappend lines {*}[subblocks::units out$side $out_units out a s$side vdd $device $wo $lo]
            lappend lines "vs$side vdd s$side 0"
        }
    }
    lappend lines "itop vdd a $top" "ibottom b 0 $top"
    # DC-only feedback through a large inductor: current into B when the output
    # is above vout
    lappend lines "lfilter out filter 1e9" "cfilter filter 0 1" "gloop 0 b filter ref 1"
    lappend lines "rload out mid 20k" "iac 0 b dc 0 ac 1n"
    return $lines
}

# Quiescent current of the class-AB stage at 1.65 V, against the solved loop
proc subblocks::classab {work sizes currents predicted} {
    set lines [subblocks::classab_deck $sizes $currents 1.65]
    lappend lines ".control" "op" "let quiescent = i(vsn)" "let quiescent_p = i(vsp)" \
        "print quiescent quiescent_p" ".endc" ".end"
    set values [subblocks::ngspice $work classab [join $lines \n]]
    subblocks::need $values {quiescent quiescent_p} classab
    return [list $predicted [dict get $values quiescent]]
}

# The non-driving NMOS output device's current with the follower at 3.0 V, where
# the NMOS pair draws half the tail from each top node
proc subblocks::classab_high {work sizes currents predicted} {
    dict set currents top_branch [expr {[dict get $currents top_branch] - [dict get $currents tail] / 2}]
    set lines [subblocks::classab_deck $sizes $currents 3.0]
    lappend lines ".control" "op" "let minimum = i(vsn)" "let source = i(vsp)" "print minimum source" ".endc" ".end"
    set values [subblocks::ngspice $work classab_high [join $lines \n]]
    subblocks::need $values {minimum source} classab_high
    return [list $predicted [dict get $values minimum]]
}

# Output stage gain from the NMOS output gate at 0.3 V, 67.5 uA into the output
proc subblocks::output_gain {work sizes currents predicted} {
    set lines [subblocks::classab_deck $sizes $currents 0.3]
    lappend lines ".control" "op" "let sink = i(vsn)" "print sink v(out)" \
        "ac lin 1 10 10" "let gain = abs(v(out) / v(b))" "print gain" ".endc" ".end"
    set values [subblocks::ngspice $work output_gain [join $lines \n]]
    subblocks::need $values {sink gain} output_gain
    return [list $predicted [dict get $values gain] [dict get $values sink]]
}

# Series rppd segments of a resistor entry between two nodes
proc subblocks::chain {name from to resistor} {
    set lines {}
    set previous $from
    set segments [dict get $resistor segments]
    for {set k 1} {$k <= $segments} {incr k} {
        set next [expr {$k == $segments ? $to : "$name$k"}]
        lappend lines "x$name$k $previous $next 0 rppd w=[dict get $resistor w]u l=[dict get $resistor l]u b=0"
        set previous $next
    }
    return $lines
}

# Control lines that evaluate an expression once for each fixed-seed sample and
# print its mean and sigma. A reset after setseed draws a fixed sample; the draw
# made while parsing is not used.
proc subblocks::sampled {expression} {
    variable seed
    variable samples
    set lines [list ".control" "let samples = $samples" "let ratio = unitvec(samples)"]
    for {set k 0} {$k < $samples} {incr k} {
        lappend lines "setseed [expr {$seed + $k}]" "reset" "op" "let ratio\[$k\] = $expression"
    }
    lappend lines "let mean = mean(ratio)" "let sigma = sqrt(mean((ratio - mean)^2) * samples / (samples - 1))" \
        "print mean sigma" ".endc" ".end"
    return $lines
}

# 40 fixed-seed samples of the npn13G2 folding mirror with its degeneration.
# The reference side is diode-connected through an ideal follower, and the
# output side's collector follows the reference collector, so only mismatch
# moves the output current.
proc subblocks::npn_mirror {work sizes currents predicted} {
    set bottom [dict get $currents bottom]
    set mirror [dict get $sizes npn_mirror]
    set units [expr {[dict get $mirror rows] * [dict get $mirror columns] / 2}]
    set resistor [dict get $sizes npn_degeneration]
    set lines [list "* npn13G2 folding mirror of the Ondril op-amp, mismatch check" \
        ".lib cornerHBT.lib hbt_typ_mismatch" ".lib cornerRES.lib res_typ_mismatch" ".temp 27" \
        "vdd vdd 0 3.3" "iref vdd ca $bottom" "efollow b 0 ca 0 1" "ecopy cbx 0 ca 0 1" "vcb cbx cb 0"]
    foreach side {a b} {
        for {set i 1} {$i <= $units} {incr i} {
            lappend lines "xq$side$i c$side b e$side 0 npn13G2 Nx=1"
        }
        lappend lines {*}[subblocks::chain r$side e$side 0 $resistor]
    }
    lappend lines {*}[subblocks::sampled "i(vcb) / $bottom - 1"]
    set values [subblocks::ngspice $work npn_mirror [join $lines \n]]
    subblocks::need $values {mean sigma} npn_mirror
    return [list $predicted [dict get $values sigma]]
}

# 40 fixed-seed samples of the two degeneration resistors alone, for the
# resistor term that the mirror run cannot separate from the emitter areas
proc subblocks::resistors {work sizes predicted} {
    set resistor [dict get $sizes npn_degeneration]
    set lines [list "* npn13G2 degeneration resistors of the Ondril op-amp, mismatch check" \
        ".lib cornerRES.lib res_typ_mismatch" ".temp 27" "vtop top 0 0.1"]
    foreach side {a b} {
        lappend lines {*}[subblocks::chain r$side top m$side $resistor] "v$side m$side 0 0"
    }
    lappend lines {*}[subblocks::sampled "i(vb) / i(va) - 1"]
    set values [subblocks::ngspice $work resistors [join $lines \n]]
    subblocks::need $values {mean sigma} resistors
    return [list $predicted [dict get $values sigma]]
}

# Every check, as doc rows of label, predicted, simulated and format
proc subblocks::all {work references predictions} {
    set sizes $sizing::sizes
    set currents [sizing::currents $references {tt 27}]
    set f [dict get $predictions {tt 27}]
    set rows {}
    lassign [subblocks::classab $work $sizes $currents [dict get $f current.output]] predicted simulated
    lappend rows "class-AB quiescent current at 1.65 V (uA)" [expr {$predicted * 1e6}] [expr {$simulated * 1e6}] %.2f
    set high $currents
    dict set high top_branch [expr {[dict get $currents top_branch] - [dict get $currents tail] / 2}]
    set out [sizing::output tt 27 $references $high 3.0]
    lassign [subblocks::classab_high $work $sizes $currents [dict get $out solved n current]] predicted simulated
    lappend rows "non-driving NMOS output current at 3.0 V, 67.5 uA load (uA)" [expr {$predicted * 1e6}] [expr {$simulated * 1e6}] %.2f
    set out [sizing::output tt 27 $references $currents 0.3]
    lassign [subblocks::output_gain $work $sizes $currents [dict get $out a2]] predicted simulated sink
    lappend rows "output NMOS current at 0.3 V, 67.5 uA load (uA)" [expr {[dict get $out solved n current] * 1e6}] [expr {$sink * 1e6}] %.2f
    lappend rows "output stage gain at 0.3 V, 67.5 uA load" $predicted $simulated %.2f
    lappend rows "open-loop gain at 0.3 V, from that output stage gain (dB)" [dict get $f gain.0.3] \
        [expr {[dict get $f gain.0.3] + 20 * log10($simulated / $predicted)}] %.1f
    lassign [subblocks::npn_mirror $work $sizes $currents [dict get $f sigma.mirror_rel]] predicted simulated
    lappend rows "npn13G2 mirror output current error, one sigma over 40 samples (%)" [expr {$predicted * 100}] [expr {$simulated * 100}] %.3f
    lappend rows "raw offset from the npn13G2 mirror and its degeneration (uV, one sigma)" \
        [expr {$predicted * [dict get $currents bottom] / [dict get $f gm1] * 1e6}] \
        [expr {$simulated * [dict get $currents bottom] / [dict get $f gm1] * 1e6}] %.0f
    set pair [expr {sqrt(2) * [sizing::rppd_sigma [dict get $sizes npn_degeneration]]}]
    lassign [subblocks::resistors $work $sizes $pair] predicted simulated
    lappend rows "degeneration resistors' current ratio error, one sigma over 40 samples (%)" [expr {$predicted * 100}] [expr {$simulated * 100}] %.3f
    return $rows
}
