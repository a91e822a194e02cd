# Tests of the invariant comparison

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts invariant.tcl]

test within-1 {just inside 10% passes} -body {
    invariant::within [invariant::error_of 10.99 10.0] 0.10
} -result 1

test within-2 {just past 10% fails, above} -body {
    invariant::within [invariant::error_of 11.01 10.0] 0.10
} -result 0

test within-3 {just past 10% fails, below} -body {
    invariant::within [invariant::error_of 8.99 10.0] 0.10
} -result 0

test within-4 {just inside 25% passes} -body {
    invariant::within [invariant::error_of 1.249 1.0] 0.25
} -result 1

test within-5 {just past 25% fails} -body {
    invariant::within [invariant::error_of 1.251 1.0] 0.25
} -result 0

test within-6 {a factor of two fails 25%} -body {
    invariant::within [invariant::error_of 2.0 1.0] 0.25
} -result 0

test worst-1 {the worst error is found, larger last} -body {
    invariant::worst {{1.01 1.0} {0.95 1.0} {1.2 1.0}}
} -match glob -result {2 0.19999*}

test worst-2 {the worst error is found, larger first} -body {
    invariant::worst {{1.2 1.0} {0.95 1.0} {1.01 1.0}}
} -match glob -result {0 0.19999*}

test worst-3 {a negative error larger in size is the worst} -body {
    lindex [invariant::worst {{1.1 1.0} {0.8 1.0}}] 0
} -result 1

test worst-4 {no points fails} -body {
    invariant::worst {}
} -returnCodes error -result {invariant: no points to compare}

test worst-5 {a garbled simulated value fails} -body {
    invariant::worst {{1.0 nan?}}
} -returnCodes error -match glob -result {*not a number}

test worst-6 {a zero simulated value fails} -body {
    invariant::worst {{1.0 0}}
} -returnCodes error -result {figures: the reference is zero}

test at_current-1 {gm/ID of an exponential sweep is its slope} -body {
    set sweep [lmap k {0 1 2 3 4 5 6 7 8 9} {list [expr {$k * 0.01}] [expr {1e-9 * exp(20 * $k * 0.01)}]}]
    lassign [invariant::at_current $sweep [expr {1e-9 * exp(20 * 0.045)}]] vgs gm_id
    list [format %.4f $vgs] [format %.3f $gm_id]
} -result {0.0450 20.000}

test at_current-2 {a current the sweep never reaches fails} -body {
    invariant::at_current {{0 1e-9} {0.1 2e-9} {0.2 3e-9} {0.3 4e-9}} 1e-3
} -returnCodes error -match glob -result {*never reaches*}

cleanupTests
