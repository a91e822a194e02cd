# Comparison of icsize predictions with ngspice

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval invariant {}

# Return the relative error of a prediction against a simulation
proc invariant::error_of {predicted simulated} {
    return [figures::relative $predicted $simulated]
}

# Return {index error} of the largest error magnitude in a list of
# {predicted simulated} pairs; fail on an empty list
proc invariant::worst {pairs} {
    if {![llength $pairs]} {
        error "invariant: no points to compare"
    }
    set best_index -1
    set best 0.0
    set index 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "invariant: '$pair' is not a pair"
        }
        set error [error_of {*}$pair]
        if {$best_index < 0 || abs($error) > abs($best)} {
            set best_index $index
            set best $error
        }
        incr index
    }
    return [list $best_index $best]
}

# Tell whether an error is within a limit, both as fractions
proc invariant::within {error limit} {
    return [expr {abs($error) <= $limit}]
}

# Return the VGS magnitude and gm/ID where a swept current reaches a value
# The sweep is a list of {vgs current}; the current's magnitude must rise.
proc invariant::at_current {sweep target} {
    set points [lmap point $sweep {list [lindex $point 0] [expr {abs([lindex $point 1])}]}]
    for {set index 1} {$index < [llength $points] - 2} {incr index} {
        lassign [lindex $points $index] v0 i0
        lassign [lindex $points [expr {$index + 1}]] v1 i1
        if {$i0 > 0 && $i0 <= $target && $i1 > $target} {
            set fraction [expr {(log($target) - log($i0)) / (log($i1) - log($i0))}]
            set vgs [expr {$v0 + $fraction * ($v1 - $v0)}]
            lassign [lindex $points [expr {$index - 1}]] va ia
            lassign [lindex $points [expr {$index + 2}]] vb ib
            # gm/ID from the slope of log ID over the four points around it
            set slope0 [expr {(log($i1) - log($ia)) / ($v1 - $va)}]
            set slope1 [expr {(log($ib) - log($i0)) / ($vb - $v0)}]
            return [list $vgs [expr {$slope0 + $fraction * ($slope1 - $slope0)}]]
        }
    }
    error "invariant: the sweep never reaches [format %.3g $target] A"
}
