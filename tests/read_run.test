# Tests of the read bench runner's sense amplifier option

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts read_run.tcl]
set folder [file join $root build tests read_run]
file mkdir $folder
set deck [file join $root tests cases read_run_empty.sp]
set marked [file join $root tests cases sense_amp_marked.spice]

# First latch line of the committed amplifier, which the default takes
set channel [open [file join $root cells sense_amp.spice]]
regexp -line {^XM3\S* OP ON FP VSS .*$} [read $channel] committed_latch
close $channel

# Run the runner and return its exit status and output
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Write a netlist into the test folder
proc written {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test read_run-1 {--sense-amp puts the named netlist in the cells} -body {
    puts "read_run: running the empty deck with the marked sense amplifier"
    lassign [run_script tt [file join $folder marked] --sense-amp $marked --deck $deck] status output
    set channel [open [file join $folder marked cells.spice]]
    set cells [read $channel]
    close $channel
    list $status [regexp {case_figure = 1} $output] [regexp {w=0\.77u} $cells] \
        [expr {[string first $committed_latch $cells] >= 0}]
} -result {0 1 1 0}

test read_run-2 {without the option the signed-off amplifier is taken} -body {
    lassign [run_script tt [file join $folder default] --deck $deck] status output
    set channel [open [file join $folder default cells.spice]]
    set cells [read $channel]
    close $channel
    list $status [regexp {w=0\.77u} $cells] [expr {[string first $committed_latch $cells] >= 0}]
} -result {0 0 1}

test read_run-3 {a missing netlist fails} -body {
    lassign [run_script tt [file join $folder missing] --sense-amp [file join $folder nothing.spice] --deck $deck] status output
    list $status [regexp {nothing\.spice not found} $output]
} -result {1 1}

test read_run-4 {a netlist without the subcircuit sense_amp fails} -body {
    set path [written other.spice ".subckt sense_amp_other INP INN SAE DOUT DOUTB VDD VSS\n.ends sense_amp_other"]
    lassign [run_script tt [file join $folder other] --sense-amp $path --deck $deck] status output
    list $status [regexp {has no subcircuit sense_amp} $output]
} -result {1 1}

test read_run-5 {a sense_amp with other ports fails} -body {
    set path [written ports.spice ".subckt sense_amp INP INN SAE DOUT VDD VSS\n.ends sense_amp"]
    lassign [run_script tt [file join $folder ports] --sense-amp $path --deck $deck] status output
    list $status [regexp {has no subcircuit sense_amp} $output]
} -result {1 1}

test read_run-6 {--standin and --sense-amp together fail} -body {
    lassign [run_script tt [file join $folder both] --standin --sense-amp $marked --deck $deck] status output
    list $status [regexp {not both} $output]
} -result {1 1}

test read_run-7 {--sense-amp without a path fails} -body {
    lassign [run_script tt [file join $folder bare] --deck $deck --sense-amp] status output
    list $status [regexp {usage: tclsh scripts/read_run.tcl} $output]
} -result {1 1}

test read_run-8 {no arguments print the usage with the option} -body {
    lassign [run_script] status output
    list $status [regexp {usage: tclsh scripts/read_run.tcl} $output] [regexp {\-\-sense-amp PATH} $output]
} -result {1 1 1}

cleanupTests
