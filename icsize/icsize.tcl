# icsize package

package require Tcl 8.6

namespace eval icsize {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {units corners record device sheet table extract} {
    source [file join $icsize::home $part.tcl]
}

package provide icsize 0.1
