# Second review, case 1, on the read path's cells

set case_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $case_root scripts spice.tcl]
source [file join $case_root scripts figures.tcl]

namespace eval case1 {
    variable cells {bitcell precharge column_mux write_driver wl_driver}

    # Figures of the bench on the control model, and the jobs it may run at once
    variable control_figures {select_margin_ps precharge_margin_ps wl5_early_mv bl_at_wl5_mv row3_least_mv row3_written row5_least_mv row5_end_mv row5_kept dout_least_mv dout_ok}
    variable jobs 2
}

# Run the bench at one corner and return its figures
proc case1::run {root corner hold delay {folder ""} {includes ""}} {
    variable cells
    foreach {name value} [list hold_selects $hold delay_precharge $delay] {
        if {$value ni {0 1}} {
            error "case1: $name is '$value', not 0 or 1"
        }
    }
    if {$includes eq ""} {
        set includes [lmap cell $cells {file join $root cells $cell.spice}]
    }
    foreach path $includes {
        if {![file readable $path]} {
            error "case1: cell netlist $path not found"
        }
    }
    if {$folder eq ""} {
        set folder [file join $root build write_then_other_row hold$hold-delay$delay $corner]
    }
    set body [spice::bench_body [file join $root benches write_then_other_row.sp]]
    set rule ".param hold_selects=1 delay_precharge=1"
    if {[string first $rule $body] < 0} {
        error "case1: the bench has no line '$rule'"
    }
    set body [string map [list $rule ".param hold_selects=$hold delay_precharge=$delay"] $body]
    set log [spice::run $folder case1 [spice::deck "write then other row" $corner $includes $body]]
    set figures [dict create]
    foreach name {row5_kept row5_least_mv row5_end_mv bl_at_select_mv} {
        dict set figures $name [figures::log_figure $log $name]
    }
    return $figures
}

# Start the bench on the control model at one corner and return its channel
proc case1::control_start {root corner folder {deck ""}} {
    if {$deck eq ""} {
        set deck [file join $root benches write_then_read.sp]
    }
    set runner [file join $root scripts read_run.tcl]
    foreach path [list $deck $runner] {
        if {![file readable $path]} {
            error "case1: $path not found"
        }
    }
    corners::get $corner
    return [open |[list tclsh $runner $corner $folder --deck $deck 2>@1] r]
}

# Read the figures of a run of the bench on the control model
proc case1::control_figures {output} {
    variable control_figures
    set figures [dict create]
    foreach name $control_figures {
        dict set figures $name [figures::log_figure $output $name]
    }
    foreach name {row3_written row5_kept dout_ok} {
        if {[dict get $figures $name] ni {0 1}} {
            error "case1: $name is '[dict get $figures $name]', not 0 or 1"
        }
    }
    return $figures
}

# Wait for a run to end and return its figures, or fail with the bench's message
proc case1::control_finish {channel corner folder} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        # Name the runner's error, or the bench's own stop from its log
        set reason [lindex [split [string trim $message] \n] 0]
        foreach line [split $output \n] {
            if {$line ne "" && ![regexp {^read_run: \S+ in } $line]} {
                set reason $line
                break
            }
        }
        set log [file join $folder read.out]
        if {[file readable $log]} {
            set handle [open $log]
            set text [read $handle]
            close $handle
            if {[regexp -line {^write_then_read: .*stops.*$} $text line]} {
                set reason $line
            }
        }
        error "case1: the bench failed at $corner: $reason"
    }
    return [control_figures $output]
}

# Run the bench on the control model at one corner and return its figures
proc case1::control_run {root corner folder {deck ""}} {
    return [control_finish [control_start $root $corner $folder $deck] $corner $folder]
}

# Run the bench on the control model at every corner, print a row for
# each, and return 1 unless row 5 is kept and read at all of them
proc case1::control_main {root} {
    variable jobs
    puts "case1: write of row 3, then read of row 5, on the read path and the control model"
    set base [file join $root build write_then_read]
    set waiting [corners::names]
    set running {}
    set results [dict create]
    while {[llength $waiting] || [llength $running]} {

        # Start runs up to the job limit
        while {[llength $waiting] && [llength $running] < $jobs} {
            set waiting [lassign $waiting corner]
            puts "case1: running the bench at $corner in [file join $base $corner]"
            lappend running [list $corner [control_start $root $corner [file join $base $corner]]]
        }

        # Wait for the oldest run
        set running [lassign $running job]
        lassign $job corner channel
        if {[catch {control_finish $channel $corner [file join $base $corner]} figures]} {
            puts "case1: $figures"
            set figures {}
        } else {
            puts "case1: $corner done"
        }
        dict set results $corner $figures
    }

    return [control_judge $results]
}

# Print a row for each corner and return 1 unless row 5 is kept and read
# at every corner; a corner without figures is a failed run
proc case1::control_judge {results} {
    puts [format "%-8s %10s %10s %14s %14s %8s %16s" corner row5_kept dout_ok "least (mV)" "end (mV)" "WL5 (mV)" "select (ps)"]
    set failed 0
    foreach corner [corners::names] {
        if {![dict exists $results $corner] || [dict get $results $corner] eq ""} {
            puts [format "%-8s %10s" $corner failed]
            set failed 1
            continue
        }
        set figures [dict get $results $corner]
        dict with figures {}
        puts [format "%-8s %10d %10d %14.1f %14.1f %8.1f %16.1f" $corner $row5_kept $dout_ok $row5_least_mv $row5_end_mv $wl5_early_mv $select_margin_ps]
        if {$row5_kept != 1 || $dout_ok != 1} {
            set failed 1
        }
    }
    puts "case1: row 5 [expr {$failed ? "was not kept and read at one or more corners" : "kept and read at every corner"}]"
    return $failed
}

# Run every corner, print a row for each, and return 1 if row 5 flips
proc case1::main {root arguments} {
    if {$arguments eq "--control"} {
        return [control_main $root]
    }
    set hold 1
    set delay 1
    foreach {option value} $arguments {
        switch -- $option {
            --hold-selects { set hold $value }
            --delay-precharge { set delay $value }
            default {
                error "usage: tclsh scripts/write_then_other_row.tcl ?--hold-selects 0|1? ?--delay-precharge 0|1?
       tclsh scripts/write_then_other_row.tcl --control
  Writes 0 to row 3 and then reads row 5 at the five corners, with the control's
  rule in by default, and exits 1 unless row 5 keeps its 1 at every corner.
  With --control it runs benches/write_then_read.sp on the whole read path and
  the control model, two corners at a time, and also asks that row 5 reads 1."
            }
        }
    }
    if {[llength $arguments] % 2} {
        error "case1: option [lindex $arguments end] needs a value"
    }
    puts "case1: selects held $hold, precharge delayed $delay"
    puts [format "%-8s %10s %14s %14s %16s" corner row5_kept "least (mV)" "end (mV)" "BL at select (mV)"]
    set flipped 0
    foreach corner [corners::names] {
        puts "case1: running the bench at $corner"
        set figures [case1::run $root $corner $hold $delay]
        dict with figures {}
        puts [format "%-8s %10d %14.1f %14.1f %16.1f" $corner $row5_kept $row5_least_mv $row5_end_mv $bl_at_select_mv]
        if {$row5_kept != 1} {
            set flipped 1
        }
    }
    puts "case1: row 5 [expr {$flipped ? "flipped at one or more corners" : "kept at every corner"}]"
    return $flipped
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {case1::main $case_root $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
