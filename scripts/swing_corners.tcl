# Swing at each corner

set corners_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $corners_root icsize corners.tcl]
source [file join $corners_root scripts figures.tcl]

namespace eval swing_corners {
    variable row bl_swing_min
    variable limits {60 250}
}

# Return {corner {values}} of the swing rows of a values file
proc swing_corners::read {path} {
    variable row
    set swings [dict create]
    foreach fields [figures::read_rows $path] {
        lassign $fields name corner value unit netlist
        # Take the schematic's item too, while the layout is missing
        if {$name ne $row && $name ne "$row/schematic"} continue
        if {![figures::is_number $value]} {
            error "swing corners: $path: $row at $corner is '$value', not a number"
        }
        if {$unit ne "mV"} {
            error "swing corners: $path: $row at $corner is in '$unit', not mV"
        }
        dict lappend swings $corner $value
    }

    # Fail on a corner without a value
    foreach corner [corners::names] {
        if {![dict exists $swings $corner]} {
            error "swing corners: $path: no $row value at $corner"
        }
    }
    return $swings
}

# Return the least value of a list
proc swing_corners::least {values} {
    set chosen [lindex $values 0]
    foreach value $values {
        if {$value < $chosen} {
            set chosen $value
        }
    }
    return $chosen
}

# Return the greatest value of a list
proc swing_corners::greatest {values} {
    set chosen [lindex $values 0]
    foreach value $values {
        if {$value > $chosen} {
            set chosen $value
        }
    }
    return $chosen
}

# Return {least_corner least greatest_corner greatest} over all corners
proc swing_corners::worst {swings} {
    if {[dict size $swings] == 0} {
        error "swing corners: no swing values"
    }
    set low_corner ""
    set high_corner ""
    dict for {corner values} $swings {
        set low [swing_corners::least $values]
        set high [swing_corners::greatest $values]
        if {$low_corner eq "" || $low < $least} {
            set low_corner $corner
            set least $low
        }
        if {$high_corner eq "" || $high > $greatest} {
            set high_corner $corner
            set greatest $high
        }
    }
    return [list $low_corner $least $high_corner $greatest]
}

# Return pass or miss against the limits
proc swing_corners::judge {least greatest} {
    variable limits
    lassign $limits low high
    return [expr {$least >= $low && $greatest <= $high ? "pass" : "miss"}]
}

proc swing_corners::main {path} {
    puts "swing corners: reading $path"
    set swings [swing_corners::read $path]

    # Print each corner
    puts [format "%-8s %6s %10s %10s" corner values "least (mV)" "most (mV)"]
    dict for {corner values} $swings {
        puts [format "%-8s %6d %10.1f %10.1f" $corner [llength $values] \
                  [swing_corners::least $values] [swing_corners::greatest $values]]
    }

    # Print the worst corners and judge them
    lassign [swing_corners::worst $swings] low_corner least high_corner greatest
    puts [format "swing corners: least %.1f mV at %s, greatest %.1f mV at %s" $least $low_corner $greatest $high_corner]
    set verdict [swing_corners::judge $least $greatest]
    puts "swing corners: $verdict against 60 to 250 mV"
    return [expr {$verdict ne "pass"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/swing_corners.tcl VALUES_CSV
  Prints the least and greatest bl_swing_min of a signoff run's spec/values.csv at
  each corner, and exits 1 when a swing lies outside 60 to 250 mV or a corner has none."
        exit 2
    }
    if {[catch {swing_corners::main [lindex $argv 0]} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
