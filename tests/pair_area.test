# Tests of the sense amplifier's pair-area command

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root scripts pair_area.tcl]
set folder [makeDirectory pair_area]

proc write_file {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the command as signoff does and return {status output}
proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

puts "pair_area: hand-computed, incomplete, garbled and missing netlists"

test pair-area-1 {the hand case sums split, multiplied and unequal sides to 5.74 um2} -body {
    lassign [run [file join $cases sa_pair_area_hand.spice]] status output
    list $status [regexp {pair_area_um2 = 5.7400} $output] \
        [regexp {INP has 2 device lines, W 2.840 um, L 1 um, 4 fingers} $output] \
        [regexp {INN has 1 device lines, W 2.900 um, L 1 um, 4 fingers} $output]
} -result {0 1 1 1}

test pair-area-2 {a netlist without an INN device fails} -body {
    lassign [run [file join $cases sa_pair_area_no_inn.spice]] status output
    list $status [regexp {no MOS device has its gate on INN} $output] [regexp {pair_area_um2} $output]
} -result {1 1 0}

test pair-area-3 {a garbled width fails naming the line} -body {
    lassign [run [file join $cases sa_pair_area_garbled.spice]] status output
    list $status [regexp {line 4: '2.8.4u' is not a number} $output] [regexp {pair_area_um2} $output]
} -result {1 1 0}

test pair-area-4 {a missing netlist fails} -body {
    lassign [run [file join $folder none.spice]] status output
    list $status [regexp {not found} $output]
} -result {1 1}

test pair-area-5 {an empty netlist fails} -body {
    lassign [run [write_file empty.spice ""]] status output
    list $status [regexp {is empty} $output]
} -result {1 1}

test pair-area-6 {the netlist comes from SIGNOFF_NETLIST when no argument is given} -body {
    set env(SIGNOFF_NETLIST) [file join $cases sa_pair_area_hand.spice]
    lassign [run] status output
    unset env(SIGNOFF_NETLIST)
    list $status [regexp {pair_area_um2 = 5.7400} $output]
} -result {0 1}

test pair-area-7 {no netlist and no SIGNOFF_NETLIST fails} -body {
    catch {unset env(SIGNOFF_NETLIST)}
    lassign [run] status output
    list $status [regexp {SIGNOFF_NETLIST is not set} $output]
} -result {1 1}

test pair-area-8 {a pair device without a length fails} -body {
    set path [write_file no_length.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS\nX0 FP INP TAIL VSS sg13_lv_nmos w=2.84u ng=4\nX1 FN INN TAIL VSS sg13_lv_nmos w=2.84u l=1u ng=4\n.ends sense_amp\n"]
    lassign [run $path] status output
    list $status [regexp {device has no l} $output]
} -result {1 1}

test pair-area-9 {a fractional finger count fails} -body {
    set path [write_file half_finger.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS\nX0 FP INP TAIL VSS sg13_lv_nmos w=2.84u l=1u ng=2.5\nX1 FN INN TAIL VSS sg13_lv_nmos w=2.84u l=1u ng=4\n.ends sense_amp\n"]
    lassign [run $path] status output
    list $status [regexp {not a whole number} $output]
} -result {1 1}

test pair-area-10 {the committed schematic gives W L summed over its pair's fingers} -body {
    lassign [run [file join $root cells sense_amp.spice]] status output
    set area 0
    foreach {-> width length} [regexp -all -inline -line {^XM[12](?:_\d+)? \S+ IN[PN] TAIL VSS sg13_lv_nmos w=([0-9.]+)u l=([0-9.]+)u} \
                                  [exec cat [file join $root cells sense_amp.spice]]] {
        set area [expr {$area + $width * $length}]
    }
    list $status [expr {$area > 0}] [regexp "pair_area_um2 = [format %.4f $area]" $output]
} -result {0 1 1}

cleanupTests
