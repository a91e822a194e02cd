# Second review, case 1, on the read path's cells

set case_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $case_root scripts spice.tcl]
source [file join $case_root scripts figures.tcl]

namespace eval case1 {
    variable cells {bitcell precharge column_mux write_driver wl_driver}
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

# Run every corner, print a row for each, and return 1 if row 5 flips
proc case1::main {root arguments} {
    set hold 1
    set delay 1
    foreach {option value} $arguments {
        switch -- $option {
            --hold-selects { set hold $value }
            --delay-precharge { set delay $value }
            default {
                error "usage: tclsh scripts/write_then_other_row.tcl ?--hold-selects 0|1? ?--delay-precharge 0|1?
  Writes 0 to row 3 and then reads row 5 at the five corners, with the control's
  rule in by default, and exits 1 unless row 5 keeps its 1 at every corner."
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
