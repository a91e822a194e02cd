# Read current against a second simulation

# Usage: tclsh tests/read_current_check.tcl VALUES_CSV
# Compares signoff's extracted read current at tt with a schematic-level
# transient read, which finds the current without forcing Q.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts spice.tcl]

set tolerance 0.05

proc check {values root tolerance} {
    puts "read current: reading the extracted figure from $values"
    set extracted [figures::read_value $values bitcell_read_current tt]

    puts "read current: running the transient read at tt"
    set channel [open [file join $root tests cases read_current_tran.sp]]
    set body [read $channel]
    close $channel
    set text [spice::deck "read current by transient" tt [list [file join $root cells bitcell.spice]] $body]
    set log [spice::run [file join $root build checks read_current] read_current $text]
    set transient [figures::log_figure $log read_current_ua]

    set difference [figures::relative $transient $extracted]
    puts [format "read current: extracted N-curve %.3f uA, schematic transient %.3f uA, %+.2f%%" \
              $extracted $transient [expr {100 * $difference}]]
    if {![figures::agree $transient $extracted $tolerance]} {
        error [format "read current: the two differ by more than %.0f%%" [expr {100 * $tolerance}]]
    }
    puts "read current: agree within [expr {round(100 * $tolerance)}]%"
}

if {$argc != 1} {
    puts stderr "usage: tclsh tests/read_current_check.tcl VALUES_CSV"
    exit 2
}
if {[catch {check [lindex $argv 0] $root $tolerance} message]} {
    puts stderr $message
    exit 1
}
