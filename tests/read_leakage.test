# Tests of the bitline leakage study

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts read_leakage.tcl]

set channel [open [file join $root benches read.sp]]
set bench [read $channel]
close $channel

# Return the .ic value of a cell's node in a deck
proc stored {text row column node} {
    if {![regexp "v\\(xdut\\.xr${row}c${column}\\.${node}\\)=\\{(\\d)\\*vdd\\}" $text -> value]} {
        error "no .ic of row $row column $column $node"
    }
    return $value
}

# Return a runner's output with the given swings and four DOUT times
proc output {swings} {
    set lines {"read_run: tt in build/x"}
    foreach value $swings {
        lappend lines "bl_swing_mv = $value"
    }
    foreach bit {0 1 2 3} {
        lappend lines "clk_to_q_ns = 2.781"
    }
    return [join $lines \n]
}

# Return 36 swings of 150 mV with one read's bit changed
proc swings {{index -1} {value 150}} {
    set values [lrepeat 36 150]
    if {$index >= 0} {
        lset values $index $value
    }
    return $values
}

test leakage-1 {rows 1 to 14 take row 15's data and rows 0 and 15 keep theirs} -body {
    puts "leakage: rewriting the read bench's checkerboard"
    set deck [leakage::deck $bench 15]
    list [regexp -all -line {^\.ic } $deck] \
        [stored $deck 7 0 q] [stored $deck 8 0 q] [stored $deck 14 3 qb] \
        [stored $deck 0 0 q] [stored $deck 15 0 q] [stored $deck 8 1 q]
} -result {128 1 1 1 0 1 0}

test leakage-2 {rows 1 to 14 take row 0's data} -body {
    set deck [leakage::deck $bench 0]
    list [stored $deck 7 0 q] [stored $deck 8 0 q] [stored $deck 0 0 q] [stored $deck 15 0 q]
} -result {0 0 0 1}

test leakage-3 {a deck with an .ic line of row 3 missing fails} -body {
    leakage::deck [regsub -line {^\.ic v\(xdut\.xr3c4\.q\).*$} $bench {}] 15
} -returnCodes error -result {leakage: rows 1 to 14 have 111 .ic lines in the deck, not 112}

test leakage-4 {a deck with an .ic line of the source row missing fails} -body {
    leakage::deck [regsub -line {^\.ic v\(xdut\.xr15c4\.q\).*$} $bench {}] 15
} -returnCodes error -result {leakage: row 15 has 7 .ic lines in the deck, not 8}

test leakage-5 {an .ic line that sets two rows fails} -body {
    leakage::deck [regsub {v\(xdut\.xr3c1\.q\)} $bench {v(xdut.xr4c1.q)}] 15
} -returnCodes error -match glob -result {leakage: an .ic line sets rows 3 and 4: *}

test leakage-6 {the least swing of each row is taken, placed first or last} -body {
    # Reads 1 and 9 are of rows 15 and 0, reads 2 and 8 of rows 0 and 15
    list [leakage::least [output [swings 0 80]]] [leakage::least [output [swings 35 70]]] \
        [leakage::least [output [swings 4 90]]] [leakage::least [output [swings 31 95]]]
} -result {{150 80} {70 150} {90 150} {150 95}}

test leakage-7 {a missing swing fails} -body {
    leakage::least [output [lrange [swings] 1 end]]
} -returnCodes error -result {leakage: 35 values of bl_swing_mv, not 36}

test leakage-8 {a garbled swing fails} -body {
    leakage::least [output [swings 5 12.3mV]]
} -returnCodes error -result {figures: bl_swing_mv is '12.3mV', not a number}

test leakage-9 {a DOUT that did not settle fails} -body {
    leakage::least [regsub {\nclk_to_q_ns = 2.781} [output [swings]] {}]
} -returnCodes error -result {leakage: 3 values of clk_to_q_ns, not 4, so a DOUT did not settle}

# Return the results of every corner and pattern with one changed
proc results {corner pattern value} {
    set results [dict create]
    foreach each [corners::names] {
        foreach name [dict keys $leakage::patterns] {
            dict set results "$each $name" {150 150}
        }
    }
    dict set results "$corner $pattern" $value
    return $results
}

test leakage-10 {60.0 mV passes and 59.9 mV fails, on either row} -body {
    list [leakage::judge [results tt against_row0 {60.0 150}]] \
        [leakage::judge [results fs_hot against_row0 {59.9 150}]] \
        [leakage::judge [results tt against_row15 {150 59.9}]]
} -result {0 1 1}

test leakage-11 {a failed run fails} -body {
    leakage::judge [results sf_cold checkerboard {}]
} -result 1

test leakage-12 {an unknown pattern or corner fails} -body {
    list [catch {leakage::start $root nopattern tt [file join $root build tests leakage]} message] $message \
        [catch {leakage::start $root checkerboard nocorner [file join $root build tests leakage]} message] \
        [string range $message 0 24]
} -result {1 {leakage: unknown pattern 'nopattern'} 1 {unknown corner 'nocorner'}}

test leakage-13 {a failed run names its output} -body {
    leakage::finish [open |[list tclsh << {puts "read_run: ngspice failed"; exit 1}] r] "checkerboard at tt"
} -returnCodes error -match glob -result {leakage: the run checkerboard at tt failed: read_run: ngspice failed*}

cleanupTests
