# Tests of the sense amplifier speed study's netlists

package require tcltest
namespace import tcltest::*

set test_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $test_root scripts sa_speed.tcl]
set sheets [file join $test_root sheets]

test sa_speed-1 {the StrongARM attempt writes every device within the limits} -body {
    puts "sa_speed: writing attempt a from its sheet"
    lassign [sa_speed::netlist $test_root [file join $sheets sa_speed_strongarm.tcl] strongarm] text area
    list [regexp -all -line {^X\S+ .* sg13_lv_(n|p)mos w=} $text] [expr {$area > 0 && $area <= 6}] \
        [regexp -line {^\.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS$} $text]
} -result {19 1 1}

test sa_speed-2 {a finger of 5.00 um passes and one of 5.01 um fails} -body {
    list [catch {sa_speed::check_finger sheet M1 20e-6 4}] \
        [catch {sa_speed::check_finger sheet M1 20.04e-6 4} message] $message
} -result {0 1 {sa_speed: M1 of sheet has fingers of 5.01 um}}

test sa_speed-3 {a pair of 6.00 um2 passes and one of 6.01 um2 fails} -body {
    list [catch {sa_speed::check_area sheet 6.00e-12}] \
        [catch {sa_speed::check_area sheet 6.01e-12} message] $message
} -result {0 1 {sa_speed: the pair of sheet has 6.01 um2, above 6 um2}}

test sa_speed-4 {a form that asks for a row the sheet lacks fails} -body {
    set sa_speed::lacking {M1 FP INP TAIL VSS NOROW}
    sa_speed::netlist $test_root [file join $sheets sa_speed_strongarm.tcl] lacking
} -returnCodes error -result {sa_speed: sheet sa_speed_strongarm.tcl has no row NOROW}

test sa_speed-5 {a missing sheet fails} -body {
    sa_speed::netlist $test_root [file join $sheets nosheet.tcl] strongarm
} -returnCodes error -match glob -result {*nosheet.tcl*}

cleanupTests
