# One ngspice run in its own folder beside the kit's .spiceinit, for the sizing checks and the bench scripts

namespace eval ngspice {
    variable kit ihp-sg13g2
}

# Writes the deck to WORK/NAME/deck.sp, runs it on one thread and returns the log.
# ngspice here runs two threads by default and ignores OMP_NUM_THREADS, so the
# copy of the kit's .spiceinit beside the deck sets num_threads itself.
# A missing kit or tool, a failed run or an Error line in the log is an error.
proc ngspice::run {work name deck} {
    variable kit
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ngspice: PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {
        error "ngspice: no kit $kit under PDK_ROOT (missing $spiceinit)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice is not on PATH"
    }
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set init [open [file join $folder .spiceinit] a]
    puts $init "set num_threads=1"
    close $init
    set out [open [file join $folder deck.sp] w]
    puts $out $deck
    close $out
    set ::env(PDK) $kit
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"} message]} {
        error "ngspice: run $name failed: $message (see [file join $folder run.log])"
    }
    set in [open [file join $folder run.log]]
    set log [read $in]
    close $in
    if {[regexp -nocase -line {^\s*(error|fatal).*$} $log line]} {
        error "ngspice: $name: $line"
    }
    return $log
}

# Model lines of the typical corner, for the bench scripts' own decks
proc ngspice::typical {} {
    return [list ".lib cornerMOShv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ"]
}

# The "name = value" lines of a log; a value that is not a number is an error
proc ngspice::values {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "ngspice: $key = $value is not a number"
            }
            dict set values $key $value
        }
    }
    return $values
}
