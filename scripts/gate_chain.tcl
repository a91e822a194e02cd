# Gate chain delay

set gate_chain_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gate_chain_root scripts spice.tcl]
source [file join $gate_chain_root scripts figures.tcl]

namespace eval gate_chain {}

# Return the delay in ps of a chain of depth stages
proc gate_chain::delay {stage_ps depth} {
    if {![figures::is_number $stage_ps] || $stage_ps <= 0} {
        error "gate_chain: stage delay '$stage_ps' is not a positive number"
    }
    if {![string is integer -strict $depth] || $depth < 1} {
        error "gate_chain: depth '$depth' is not a whole number of stages"
    }
    return [expr {$stage_ps * $depth}]
}

# Run the bench at one corner on a chain netlist and return its figures
proc gate_chain::run {root corner {cell ""} {folder ""}} {
    if {$cell eq ""} {
        set cell [file join $root cells gate_chain.spice]
    }
    if {$folder eq ""} {
        set folder [file join $root build gate_chain $corner]
    }
    if {![file readable $cell]} {
        error "gate_chain: chain netlist $cell not found"
    }
    set body [spice::bench_body [file join $root benches gate_chain.sp]]
    set log [spice::run $folder gate_chain [spice::deck "gate chain" $corner [list $cell] $body]]
    set figures [dict create]
    foreach name {chain_rise_ps chain_fall_ps stage_ps} {
        dict set figures $name [figures::log_figure $log $name]
    }
    return $figures
}

# Print the stage delay and the chain delays at every corner
proc gate_chain::main {root depths} {
    foreach depth $depths {
        if {[catch {gate_chain::delay 1 $depth} message]} {
            error "$message
usage: tclsh scripts/gate_chain.tcl ?DEPTH ...?
  Prints the delay of one stage, inverter and NAND2 of fan-out 4, at the five corners
  and the delay of a chain of each DEPTH."
        }
    }
    puts [format "%-8s %10s %10s %10s%s" corner "rise (ps)" "fall (ps)" "stage (ps)" \
              [join [lmap depth $depths {format " %10s" "depth $depth"}] ""]]
    foreach corner [corners::names] {
        puts "gate_chain: running the bench at $corner"
        set figures [gate_chain::run $root $corner]
        set stage [dict get $figures stage_ps]
        set row [format "%-8s %10.1f %10.1f %10.1f" $corner \
                     [dict get $figures chain_rise_ps] [dict get $figures chain_fall_ps] $stage]
        foreach depth $depths {
            append row [format " %10.1f" [gate_chain::delay $stage $depth]]
        }
        puts $row
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gate_chain::main $gate_chain_root $argv} message]} {
        puts stderr $message
        exit 1
    }
}
