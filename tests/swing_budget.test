# Tests of the swing budget and the detector bench

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts swing_budget.tcl]
set folder [file join $root build tests swing_budget]

# Write a copy of the detector cell with one line changed
proc changed_cell {name from to} {
    global root folder
    set channel [open [file join $root cells detector.spice]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "changed_cell: '$from' not in the cell"
    }
    file mkdir [file join $folder $name]
    set path [file join $folder $name detector.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Hand case: 500 mV over k = 4 into a matched replica is 125 mV, and
# 20 uA for 10 ps into 40 fF is 5 mV
test swing-1 {the budget's terms follow the formula in a hand case} -body {
    lmap value [swing::terms 500 4 40 40 20 10] {format %.4f $value}
} -result {125.0000 5.0000 130.0000}

test swing-2 {the replica term scales with C_RBL / C_BL and a negative residual lowers the swing} -body {
    lmap value [swing::terms 480 3 20 40 15.1 -8] {format %.4f $value}
} -result {80.0000 -3.0200 76.9800}

test swing-3 {the loads add up as the sheet says} -body {
    list [format %.3f [swing::cell_ff 18.8]] [format %.2f [swing::bitline_ff 18.8 10.5 11]] \
        [format %.3f [swing::replica_ff 30 1.175 4.5 0.6]]
} -result {1.175 40.30 40.350}

test swing-4 {the fault keeps the k active cells under both readings} -body {
    list [swing::fault_cells 4 held_off] [swing::fault_cells 4 in_all] [swing::fault_cells 2 held_off]
} -result {10 6 6}

test swing-5 {the matched held-off count rounds to the nearest cell} -body {
    list [swing::matched_held_off 4 40.28 1.174 4.55 0.6] [swing::matched_held_off 4 41.2 1.174 4.55 0.6]
} -result {26 27}

test swing-6 {a swing just past either limit misses and one on it passes} -body {
    list [swing::judge 59.9 200 {60 250}] [swing::judge 60 250 {60 250}] \
        [swing::judge 120 250.1 {60 250}] [swing::judge 89.9 150 {90 200}]
} -result {miss pass miss miss}

test swing-7 {the least and greatest are found in both orders} -body {
    list [swing::least {tt 120 ss_hot 90}] [swing::least {ss_hot 90 tt 120}] \
        [swing::greatest {tt 120 ss_hot 90}] [swing::greatest {ss_hot 90 tt 120}]
} -result {{ss_hot 90} {ss_hot 90} {tt 120} {tt 120}}

test swing-8 {garbled or missing inputs fail} -body {
    set garbled "tt \{ 1"
    list [catch {swing::terms 500 5 40 40 20 0}] [catch {swing::terms 500 0 40 40 20 0}] \
        [catch {swing::terms abc 4 40 40 20 0}] [catch {swing::terms 500 4 40 0 20 0}] \
        [catch {swing::terms 500 4 40 40 nan 0}] [catch {swing::terms 500 4 40 40 20 {}}] \
        [catch {swing::replica_ff 0 1.175 4.5 0.6}] [catch {swing::replica_ff 2.5 1.175 4.5 0.6}] \
        [catch {swing::fault_cells 4 half}] [catch {swing::least {}}] [catch {swing::greatest {tt x}}] \
        [catch {swing::at {tt 1} "a table" ss_hot}] [catch {swing::at $garbled "a table" tt}] \
        [catch {swing::bitline_ff 18.8 -1 11}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test swing-7a {the extracted input raises C_BL by its figure at each corner} -body {
    set detectors {}
    foreach corner [corners::names] {
        dict set detectors $corner {trip_mv 500 input_ff 3.4}
    }
    set schematic [swing::budget $detectors]
    swing::use_extracted_input
    set extracted [swing::budget $detectors]
    set swing::sa_input_ff {tt 8.42 ss_hot 11.24 ff_cold 6.98 sf_cold 7.76 fs_hot 10.17}
    set swing::sa_input_range {6.98 11.24}
    lmap corner {tt ss_hot} {
        format %.2f [expr {[dict get $extracted $corner bitline_ff] - [dict get $schematic $corner bitline_ff]}]
    }
} -result {12.48 16.66}

test swing-7b {a bad option or a missing count fails} -body {
    list [catch {swing::main $root {--held-off}} message] $message [catch {swing::main $root {--extracted}}]
} -result {1 {usage: tclsh scripts/swing_budget.tcl ?--held-off N? ?--extracted-input?} 1}

test swing-8a {a missing detector cell fails} -body {
    catch {swing::detector $root tt [file join $folder none.spice] [file join $folder none run]} message
    set message
} -match glob -result {*detector cell*not found*}

test swing-9 {a budget without the detector's figures at a corner fails} -body {
    set detectors {tt {trip_mv 530 input_ff 4.5} ss_hot {trip_mv 479 input_ff 4.3}}
    catch {swing::budget $detectors} message
    set message
} -match glob -result {*no detector figures at ff_cold*}

test swing-10 {the detector bench gives the trip depth and input at tt} -body {
    puts "swing_budget: running the detector bench at tt"
    set figures [swing::detector $root tt]
    puts "  trip depth [dict get $figures trip_mv] mV, input [dict get $figures input_ff] fF"
    list [expr {[dict get $figures trip_mv] > 400 && [dict get $figures trip_mv] < 650}] \
        [expr {[dict get $figures input_ff] > 1 && [dict get $figures input_ff] < 10}]
} -result {1 1}

test swing-11 {the detector cell matches the sheet and a changed device fails} -body {
    puts "swing_budget: sizing the detector with its sheet"
    set params [file join $folder params]
    exec tclsh [file join $root bin icsize] sheet [file join $root sheets detector_trip.tcl] --corner tt --out $params
    set sheet [file join $params detector_trip.tcl]
    set good [catch {swing::check_detector [file join $root cells detector.spice] $sheet}]
    set wider [changed_cell wider "XDETP DET RBL VDD VDD sg13_lv_pmos w=1.84u" "XDETP DET RBL VDD VDD sg13_lv_pmos w=2.2u"]
    set bad [catch {swing::check_detector $wider $sheet} message]
    set longer [changed_cell longer "XDETN DET RBL VSS VSS sg13_lv_nmos w=0.22u l=0.5u" "XDETN DET RBL VSS VSS sg13_lv_nmos w=0.22u l=1u"]
    set bad_length [catch {swing::check_detector $longer $sheet} message_length]
    set missing [catch {swing::check_detector $wider [file join $folder none.tcl]}]
    set no_cell [catch {swing::check_detector [file join $folder none.spice] $sheet}]
    list $good $bad [string match "*XDETP of the cell has W*" $message] \
        $bad_length [string match "*XDETN of the cell has L*" $message_length] $missing $no_cell
} -result {0 1 1 1 1 1 1}

test swing-12 {a detector whose output never rises stops the bench} -body {
    puts "swing_budget: running a detector with its pMOS gate at VDD"
    set bench [changed_cell stuck "XDETP DET RBL VDD VDD" "XDETP DET VDD VDD VDD"]
    catch {swing::detector $root tt $bench [file join $folder stuck run]}
} -result 1

test swing-13 {a detector whose output stays 0.3 V above VSS stops the bench} -body {
    puts "swing_budget: running a detector with its nMOS source at 0.3 V"
    set bench [changed_cell raised "XDETN DET RBL VSS VSS" "Vraised RAISED VSS 0.3\nXDETN DET RBL RAISED VSS"]
    catch {swing::detector $root tt $bench [file join $folder raised run]} message
    set channel [open [file join $folder raised run detector.out]]
    set log [read $channel]
    close $channel
    list [string match "*ngspice*" $message] [string match "*does not swing from rail to rail*" $log]
} -result {1 1}

cleanupTests
