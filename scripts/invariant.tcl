# Comparison of icsize predictions with ngspice

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval invariant {}

# Return the relative error of a prediction against a simulation
proc invariant::error_of {predicted simulated} {
    return [figures::relative $predicted $simulated]
}

# Return {index value} of the largest magnitude of a measure, a command
# taking predicted and simulated, over a list of {predicted simulated}
# pairs; fail on an empty list
proc invariant::largest {pairs measure} {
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
        set value [{*}$measure {*}$pair]
        if {$best_index < 0 || abs($value) > abs($best)} {
            set best_index $index
            set best $value
        }
        incr index
    }
    return [list $best_index $best]
}

# Return predicted less simulated; fail on a value that is not a number
proc invariant::difference {predicted simulated} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "invariant: '$value' is not a number"
        }
    }
    return [expr {$predicted - $simulated}]
}

# Return {index error} of the largest relative error in size
proc invariant::worst {pairs} {
    return [largest $pairs error_of]
}

# Return {index difference} of the largest difference in size, predicted
# less simulated
proc invariant::worst_difference {pairs} {
    return [largest $pairs difference]
}

# Tell whether an error is within a limit, both as fractions or both in volts
proc invariant::within {error limit} {
    return [expr {abs($error) <= $limit}]
}

# Return {index error passed} of {predicted simulated} pairs: the largest
# relative error and whether it lies within a relative limit
proc invariant::judge_relative {pairs limit} {
    lassign [worst $pairs] index error
    return [list $index $error [within $error $limit]]
}

# Return {index difference relative passed} of {predicted simulated} pairs:
# the largest difference, its error relative to the simulated value, and
# whether the difference lies within a limit in the same unit
proc invariant::judge_difference {pairs limit} {
    lassign [worst_difference $pairs] index difference
    set relative [error_of {*}[lindex $pairs $index]]
    return [list $index $difference $relative [within $difference $limit]]
}

# Return the pending key suffix of a case, as tt:nmos:0.5, or with the
# body reverse-biased tt:nmos:0.5:vsb0.3
proc invariant::case_key {corner type length vsb} {
    if {![string is double -strict $length] || ![string is double -strict $vsb]} {
        error "invariant: length '$length' or VSB '$vsb' is not a number"
    }
    set key $corner:$type:[format %g [expr {$length * 1e6}]]
    if {$vsb != 0} {
        append key :vsb[format %g $vsb]
    }
    return $key
}

# Return the pending key suffix of a pair case of the offset invariant, as
# nmos:0.25 for the gate area in um2, or nmos:3:ic100 where an IC is given
proc invariant::offset_key {type width length {ic ""}} {
    foreach value [concat $width $length $ic] {
        if {![string is double -strict $value]} {
            error "invariant: '$value' is not a number"
        }
    }
    set key $type:[format %g [expr {$width * $length * 1e12}]]
    if {$ic ne ""} {
        append key :ic[format %g $ic]
    }
    return $key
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
