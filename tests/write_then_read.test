# Tests of the second review's case 1 on the read path and the control model

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts write_then_other_row.tcl]
set folder [file join $root build tests write_then_read]
file delete -force $folder
file mkdir $folder

# Copy the parts that the bench's runner reads, with a fault planted
proc planted_copy {fault} {
    global root folder
    set copy [file join $folder copy_$fault]
    file mkdir $copy
    foreach part {benches cells scripts icsize} {
        file copy [file join $root $part] [file join $copy $part]
    }
    if {$fault ne "none"} {
        puts "case1: applying $fault.patch to a copy in $copy"
        exec patch -p1 -s -d $copy -i [file join $root tests faults $fault.patch]
    }
    return $copy
}

# Return the figures of a clean run, with row 5 kept at every corner
proc good_figures {} {
    return [list select_margin_ps 789.5 precharge_margin_ps 477.7 wl5_early_mv 7.9 bl_at_wl5_mv 1200 row3_least_mv 1200 row3_written 1 \
        row5_least_mv 1121.8 row5_end_mv 1200 row5_kept 1 dout_least_mv 1200.6 dout_ok 1]
}

# Return the output of the runner with one figure line replaced
proc runner_output {{name ""} {line ""}} {
    set lines [list "read_run: tt in build/x"]
    dict for {key value} [good_figures] {
        if {$key eq $name} {
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines "$key = $value"
        }
    }
    lappend lines "wall_s = 77.0"
    return [join $lines \n]
}

# Runs of the bench at ss_hot, the clean bench and two planted faults,
# two at a time, each waited for by a test or at the end
set runs [dict create]

proc start_run {name} {
    global root folder runs
    if {[dict exists $runs $name]} return
    if {$name eq "clean"} {
        set base $root
    } else {
        set base [planted_copy control_$name]
    }
    puts "case1: starting the bench at ss_hot, $name"
    dict set runs $name [case1::control_start $base ss_hot [file join $folder $name]]
}

proc finish_run {name} {
    global folder runs
    start_run $name
    set channel [dict get $runs $name]
    dict set runs $name {}
    set figures [case1::control_finish $channel ss_hot [file join $folder $name]]
    puts "  $name: $figures"
    return $figures
}

test case1-control-1 {with the interlock row 5 keeps its data and reads 1 at ss_hot} -body {
    start_run clean
    start_run selects_early
    set figures [finish_run clean]
    dict with figures {}
    list $row3_written $row5_kept $dout_ok [expr {$row5_least_mv > 0.8 * 1080}] \
        [expr {$select_margin_ps > 0}] [expr {$precharge_margin_ps > 0}] [expr {$wl5_early_mv < 100}]
} -result {1 1 1 1 1 1 1}

test case1-control-2 {with the row selects let go row 5 flips and reads 0 at ss_hot} -body {
    start_run no_interlock
    set figures [finish_run selects_early]
    dict with figures {}
    list $row3_written $row5_kept $dout_ok [expr {$row5_end_mv < 0}] \
        [expr {$select_margin_ps < 0}] [expr {$precharge_margin_ps > 0}] [expr {$bl_at_wl5_mv < 0.5 * 1080}]
} -result {1 0 0 1 1 1 1}

# Without the interlock row 5's wordline opens after the write, but
# precharge then starts before the write driver lets go and has the
# bitlines high again, so row 5 survives. The test records that.
test case1-control-3 {without the interlock row 5's wordline opens after the write and row 5 survives at ss_hot} -body {
    set figures [finish_run no_interlock]
    puts "  case1: row 5 survives the fault control_no_interlock, least [dict get $figures row5_least_mv] mV"
    dict with figures {}
    list $row3_written $row5_kept $dout_ok [expr {$wl5_early_mv > 0.5 * 1080}] \
        [expr {$select_margin_ps < 0}] [expr {$precharge_margin_ps < 0}] [expr {$bl_at_wl5_mv > 0.8 * 1080}]
} -result {1 1 1 1 1 1 1}

test case1-control-4 {a missing deck fails} -body {
    case1::control_run $root tt [file join $folder missing_deck] [file join $folder none.sp]
} -returnCodes error -match glob -result {*none.sp not found}

test case1-control-5 {a missing cell fails, naming it} -body {
    set copy [planted_copy none]
    file delete [file join $copy cells precharge.spice]
    case1::control_run $copy tt [file join $folder missing_cell]
} -returnCodes error -match glob -result {case1: the bench failed at tt: *precharge.spice not found}

test case1-control-6 {an unknown corner fails} -body {
    case1::control_start $root nocorner [file join $folder nocorner]
} -returnCodes error -match glob -result {unknown corner 'nocorner'*}

test case1-control-7 {the figures of a clean output are read} -body {
    case1::control_figures [runner_output]
} -result [good_figures]

test case1-control-8 {a garbled figure line fails} -body {
    case1::control_figures [runner_output row5_least_mv "row5_least_mv = 1121.8mV"]
} -returnCodes error -match glob -result {*row5_least_mv is '1121.8mV', not a number}

test case1-control-9 {a missing figure fails} -body {
    case1::control_figures [runner_output dout_ok]
} -returnCodes error -match glob -result {*0 values of dout_ok*}

test case1-control-10 {a figure printed twice fails} -body {
    case1::control_figures "[runner_output]\nrow5_kept = 1"
} -returnCodes error -match glob -result {*2 values of row5_kept*}

test case1-control-11 {a verdict that is not 0 or 1 fails} -body {
    case1::control_figures [runner_output row5_kept "row5_kept = 2"]
} -returnCodes error -match glob -result {*row5_kept is '2', not 0 or 1}

test case1-control-12 {the bench's stop when row 3 was not written is named} -body {
    set run [file join $folder stopped]
    file mkdir $run
    set channel [open [file join $run read.out] w]
    puts $channel "write_then_read: row 3 was not written, so the case is void and the bench stops"
    close $channel
    set script [file join $run runner.tcl]
    set channel [open $script w]
    puts $channel {puts "read_run: tt in stopped"; puts stderr "ngspice failed"; exit 1}
    close $channel
    case1::control_finish [open |[list tclsh $script 2>@1] r] tt $run
} -returnCodes error -result {case1: the bench failed at tt: write_then_read: row 3 was not written, so the case is void and the bench stops}

# Return the results of the five corners with one corner changed
proc results {corner name value} {
    set results [dict create]
    foreach each [corners::names] {
        dict set results $each [good_figures]
    }
    if {$value eq ""} {
        dict set results $corner {}
    } else {
        dict set results $corner $name $value
    }
    return $results
}

test case1-control-13 {row 5 kept and read at every corner passes} -body {
    case1::control_judge [results tt row5_kept 1]
} -result 0

test case1-control-14 {row 5 flipped at the first or at the last corner fails} -body {
    list [case1::control_judge [results tt row5_kept 0]] [case1::control_judge [results fs_hot row5_kept 0]]
} -result {1 1}

test case1-control-15 {a wrong DOUT at the first or at the last corner fails} -body {
    list [case1::control_judge [results tt dout_ok 0]] [case1::control_judge [results fs_hot dout_ok 0]]
} -result {1 1}

test case1-control-16 {a corner whose run failed fails} -body {
    case1::control_judge [results sf_cold row5_kept ""]
} -result 1

# Wait for any run that a skipped test left
dict for {name channel} $runs {
    if {$channel ne ""} {
        puts "case1: waiting for the run $name"
        catch {finish_run $name}
    }
}

cleanupTests
