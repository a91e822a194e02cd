# Second review, case 1: wordline glitch after a write

# Usage: tclsh tests/review_write_then_other_row.tcl
# Runs tests/cases/review_write_then_other_row.sp at every corner, first
# with the precharge starting at CLK fall and row 5 opening 50 ps later,
# then with the bitline left at its write level and row 5 opening at CLK
# fall, for several glitch widths. Prints whether row 5 kept its data.
# This is a study of the plan; it gates nothing.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts figures.tcl]

set channel [open [file join $root tests cases review_write_then_other_row.sp]]
set case [read $channel]
close $channel
set held [string map {
    "Vwe we 0 pwl(0 {vdd} 20p 0)" "Vwe we 0 {vdd}"
    "Vpre pre_b 0 pwl(0 {vdd} 20p 0)" "Vpre pre_b 0 {vdd}"
    "topen=50p" "topen=0p"
} $case]

foreach {variant body} [list precharged $case held $held] {
    foreach corner [corners::names] {
        lassign [corners::get $corner] process vdd temp
        set row "$variant $corner:"
        foreach width {60p 100p 130p} {
            set text [spice::deck "review case 1" $corner [list [file join $root cells bitcell.spice]] \
                          [string map [list twidth=130p twidth=$width] $body]]
            set log [spice::run [file join $root build study case1 $variant $corner $width] case1 $text]
            set q [figures::log_figure $log q_end]
            append row " $width [expr {$q > $vdd / 2 ? "kept" : "flipped"}]"
        }
        puts $row
    }
}
