# Sense amplifier pair area

namespace eval pair_area {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable inputs {INP INN}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Return a SPICE number in SI units, or fail
proc pair_area::number {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]
    return [expr {$value * $scale}]
}

# Return the lines of a netlist with continuation lines joined
proc pair_area::lines {path} {
    if {![file readable $path]} {
        error "netlist '$path' not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "netlist $path is empty"
    }
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: a continuation line comes first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return {W L fingers area} of one device line in m and m2
proc pair_area::device {line} {
    set fields [dict create ng 1 m 1]
    foreach word [lrange $line 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word' in '$line'"
        }
        dict set fields [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $fields $key]} {
            error "device has no $key in '$line'"
        }
    }
    set width [number [dict get $fields w]]
    set length [number [dict get $fields l]]
    set fingers [number [dict get $fields ng]]
    set multiplier [number [dict get $fields m]]
    foreach {name value} [list w $width l $length ng $fingers m $multiplier] {
        if {$value <= 0} {
            error "$name is not above zero in '$line'"
        }
    }
    if {$fingers != round($fingers) || $multiplier != round($multiplier)} {
        error "ng or m is not a whole number in '$line'"
    }
    return [list [expr {$width * $multiplier}] $length [expr {int($fingers * $multiplier)}] \
                [expr {$width * $length * $multiplier}]]
}

# Return a dictionary of each input: width, lengths, fingers, area, devices
proc pair_area::measure {path} {
    variable models
    variable inputs
    set sides [dict create]
    foreach input $inputs {
        dict set sides $input [dict create width 0.0 lengths {} fingers 0 area 0.0 devices 0]
    }
    set number 0
    foreach line [lines $path] {
        incr number
        if {$line eq "" || [string index $line 0] eq "*" || [string index $line 0] eq "."} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "$path: line $number does not parse: '$line'"
        }
        if {![string match -nocase {[xm]*} $line]} {
            continue
        }

        # Keep MOS devices of the kit, gate third
        set model [string tolower [lindex $line 5]]
        if {$model ni $models} {
            continue
        }
        if {$count < 6} {
            error "$path: line $number has too few fields: '$line'"
        }
        set gate [string toupper [lindex $line 2]]
        if {$gate ni $inputs} {
            continue
        }
        if {[catch {device $line} shape]} {
            error "$path: line $number: $shape"
        }
        # Sum the side's widths, fingers and areas
        dict with sides $gate {
            set width [expr {$width + [lindex $shape 0]}]
            lappend lengths [lindex $shape 1]
            incr fingers [lindex $shape 2]
            set area [expr {$area + [lindex $shape 3]}]
            incr devices
        }
    }

    # Every input needs a device
    foreach input $inputs {
        if {[dict get $sides $input devices] == 0} {
            error "$path: no MOS device has its gate on $input"
        }
    }
    return $sides
}

# Print each side and the summed area; return the area in um2
proc pair_area::report {path} {
    variable inputs
    set sides [measure $path]
    set total 0.0
    foreach input $inputs {
        dict with sides $input {}
        set shortest [tcl::mathfunc::min {*}[dict get $sides $input lengths]]
        set longest [tcl::mathfunc::max {*}[dict get $sides $input lengths]]
        set span [expr {$shortest == $longest ? [format %g [expr {$shortest * 1e6}]] :
                        [format "%g to %g" [expr {$shortest * 1e6}] [expr {$longest * 1e6}]]}]
        puts [format "pair_area: %s has %d device lines, W %.3f um, L %s um, %d fingers, W L %.4f um2" \
                  $input $devices [expr {$width * 1e6}] $span $fingers [expr {$area * 1e12}]]
        set total [expr {$total + $area}]
    }
    return [expr {$total * 1e12}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/pair_area.tcl ?NETLIST?
  Prints pair_area_um2, the summed W L of the devices whose gate is INP or INN,
  from NETLIST or else from \$SIGNOFF_NETLIST."
        exit 1
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_NETLIST)]} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "pair_area: no netlist given and SIGNOFF_NETLIST is not set"
        exit 1
    }
    puts "pair_area: reading $path"
    if {[catch {pair_area::report $path} area]} {
        puts stderr "pair_area: $area"
        exit 1
    }
    puts [format "pair_area_um2 = %.4f" $area]
}
