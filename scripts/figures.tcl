# Figures from signoff tables and ngspice logs

package require csv

namespace eval figures {}

# Tell whether a value is a finite number
# Tcl takes nan and inf as doubles, which no figure may be.
proc figures::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Return the rows of signoff's spec/values.csv, each a list of five fields
proc figures::read_rows {path} {
    if {![file readable $path]} {
        error "figures: $path not found"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "figures: $path: unexpected header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        # Split as CSV, since signoff quotes a field that holds a comma
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "figures: $path: unparsed line '$line'"
        }
        lappend rows $fields
    }
    return $rows
}

# Fail on a figure's value that is not a number, naming it as given
proc figures::need_number {value name} {
    if {![is_number $value]} {
        error "figures: $name is '$value', not a number"
    }
}

# Return the one value found of a figure; fail on none or several
proc figures::only {found prefix what} {
    if {[llength $found] != 1} {
        error "figures: $prefix[llength $found] values of $what, expected 1"
    }
    return [lindex $found 0]
}

# Return the value of one row at one corner of signoff's spec/values.csv
# A value of any netlist but the layout's is refused.
proc figures::read_value {path row where} {
    set found {}
    foreach fields [read_rows $path] {
        lassign $fields name corner value unit netlist
        if {$name eq $row && $corner eq $where} {
            need_number $value "$path: $row at $where"
            if {$netlist ne "layout"} {
                error "figures: $path: $row at $where is from the '$netlist' netlist, not the layout's"
            }
            lappend found $value
        }
    }
    return [only $found "$path: " "$row at $where"]
}

# Return the value printed as "name = value" in an ngspice log
proc figures::log_figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)" $line -> value]} {
            need_number $value $name
            lappend found $value
        }
    }
    return [only $found "" "$name in the log"]
}

# Return the difference of measured from reference, relative to reference
proc figures::relative {measured reference} {
    foreach value [list $measured $reference] {
        if {![figures::is_number $value]} {
            error "figures: '$value' is not a number"
        }
    }
    if {$reference == 0} {
        error "figures: the reference is zero"
    }
    return [expr {($measured - $reference) / double($reference)}]
}

# Tell whether two figures agree within a relative tolerance
proc figures::agree {measured reference tolerance} {
    return [expr {abs([relative $measured $reference]) <= $tolerance}]
}
