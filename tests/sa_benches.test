# Tests of the sense amplifier's reset and resolution benches

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts figures.tcl]
set folder [file join $root build tests sa_benches]
set reset_standin [file join $root tests cases sense_amp_reset.spice]
set history_standin [file join $root tests cases sense_amp_history.spice]

puts "sa_benches: reset and resolution benches on stand-ins"

# Run a bench at tt on a netlist with parameter lines and return its log
proc bench_log {bench name netlist parameters} {
    global root folder
    puts "sa_benches: $bench on $name"
    set body "$parameters\n[spice::bench_body [file join $root benches $bench.sp]]"
    set text [spice::deck "$bench on $name" tt [list $netlist] $body]
    return [spice::run [file join $folder $name] $bench $text]
}

# Read the named figures of a log
proc figures_of {log names} {
    return [lmap name $names {figures::log_figure $log $name}]
}

# Return the reset stand-in's parameter line, levels in mV below VDD
proc levels {threshold inp inn} {
    set line ".param threshold=$threshold"
    foreach copy {inp inn} values [list $inp $inn] {
        foreach node {op on fp fn} value $values {
            append line " ${copy}_$node=${value}m"
        }
    }
    return $line
}

# Read the failed run's log of a test
proc failed_log {name bench} {
    global folder
    set channel [open [file join $folder $name $bench.out]]
    set log [read $channel]
    close $channel
    return $log
}

test reset-1 {the largest of copy A at FP, 30 mV, is the figure} -body {
    set log [bench_log sa_reset largest_inp $reset_standin [levels 0 {5 -15 30 2} {1 12 3 4}]]
    figures_of $log {reset_mv reset_inp_mv reset_inn_mv reset_inp_fp_v reset_inn_on_v}
} -result {30 30 12 1.17 1.188}

test reset-2 {swapped, the largest of copy B at FP is the figure} -body {
    set log [bench_log sa_reset largest_inn $reset_standin [levels 0 {1 12 3 4} {5 -15 30 2}]]
    figures_of $log {reset_mv reset_inp_mv reset_inn_mv}
} -result {30 12 30}

test reset-3 {a node 15 mV above VDD counts as 15 mV} -body {
    set log [bench_log sa_reset above_vdd $reset_standin [levels 0 {1 -15 3 4} {2 1 3 9.5}]]
    figures_of $log {reset_mv reset_inp_mv reset_inn_mv reset_inp_on_v}
} -result {15 15 9.5 1.215}

test reset-4 {a stand-in that does not read INP high fails} -body {
    set failed [catch {bench_log sa_reset no_decision $reset_standin [levels 0.1 {1 1 1 1} {1 1 1 1}]}]
    list $failed [regexp {copy A did not read INP high} [failed_log no_decision sa_reset]]
} -result {1 1}

test reset-5 {a stand-in without FN fails} -body {
    set channel [open $reset_standin]
    set text [string map {"Bfn FN " "Bfn FX "} [read $channel]]
    close $channel
    file mkdir $folder
    set netlist [file join $folder sense_amp_no_fn.spice]
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    bench_log sa_reset no_fn $netlist [levels 0 {1 1 1 1} {1 1 1 1}]
} -returnCodes error -match glob -result {ngspice: *xa.fn*}

test resolve-1 {a stand-in without history turns in both copies} -body {
    set log [bench_log sa_resolve no_history $history_standin ".param threshold_after_high=2m threshold_after_low=2m"]
    llength [figures_of $log {resolve_ps sae_to_dout_ps resolve_inp_ps resolve_inn_ps}]
} -result 4

test resolve-2 {a history of 72 mV keeps copy B at the previous read and fails} -body {
    set failed [catch {bench_log sa_resolve history $history_standin \
                           ".param threshold_after_high=-70m threshold_after_low=2m"}]
    list $failed [regexp {copy B did not turn to INN high} [failed_log history sa_resolve]]
} -result {1 1}

test resolve-3 {a stand-in that cannot make the previous read fails} -body {
    set failed [catch {bench_log sa_resolve no_previous $history_standin \
                           ".param threshold_after_high=80m threshold_after_low=80m"}]
    list $failed [regexp {copy B did not read INP high first} [failed_log no_previous sa_resolve]]
} -result {1 1}

cleanupTests
