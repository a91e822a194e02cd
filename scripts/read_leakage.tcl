# Bitline leakage study

set leakage_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $leakage_root icsize corners.tcl]
source [file join $leakage_root scripts figures.tcl]

namespace eval leakage {
    # Rows of the read bench's nine reads, in order
    variable rows {15 0 15 15 0 0 15 15 0}

    # Patterns: name and the row whose data rows 1 to 14 take
    variable patterns {checkerboard {} against_row0 15 against_row15 0}

    # Least swing of the specification's row bl_swing_min, in mV
    variable limit_mv 60

    variable jobs 4
}

# Return the read bench with rows 1 to 14 holding the data of a source row
# Each row of the checkerboard has eight .ic lines, on Q and QB of four
# columns each.
proc leakage::deck {text source} {
    set copied {}
    set dropped 0
    set out {}
    set place -1
    foreach line [split $text \n] {
        if {![regexp {^\.ic v\(xdut\.xr(\d+)c} $line -> row]} {
            lappend out $line
            continue
        }

        # Refuse a line that sets cells of two rows
        foreach {match other} [regexp -all -inline {xdut\.xr(\d+)c} $line] {
            if {$other != $row} {
                error "leakage: an .ic line sets rows $row and $other: '$line'"
            }
        }
        if {$row == $source} {
            lappend copied $line
        }
        if {$row >= 1 && $row <= 14} {
            incr dropped
            if {$place < 0} {
                set place [llength $out]
            }
            continue
        }
        lappend out $line
    }
    if {[llength $copied] != 8} {
        error "leakage: row $source has [llength $copied] .ic lines in the deck, not 8"
    }
    if {$dropped != 14 * 8} {
        error "leakage: rows 1 to 14 have $dropped .ic lines in the deck, not [expr {14 * 8}]"
    }

    # Put the copies where rows 1 to 14 stood
    set lines [list "* Rows 1 to 14 hold the data of row $source, written by scripts/read_leakage.tcl"]
    for {set row 1} {$row <= 14} {incr row} {
        foreach line $copied {
            lappend lines [regsub -all "xdut\\.xr${source}c" $line "xdut.xr${row}c"]
        }
    }
    return [join [linsert $out $place {*}$lines] \n]
}

# Return {row0 row15} least swings of a run's output, in mV
proc leakage::least {output} {
    variable rows
    set swings [regexp -all -inline -line {^bl_swing_mv = (\S+)$} $output]
    set values {}
    foreach {line value} $swings {
        figures::need_number $value bl_swing_mv
        lappend values $value
    }
    if {[llength $values] != 4 * [llength $rows]} {
        error "leakage: [llength $values] values of bl_swing_mv, not [expr {4 * [llength $rows]}]"
    }
    set times [regexp -all -inline -line {^clk_to_q_ns = (\S+)$} $output]
    if {[llength $times] != 8} {
        error "leakage: [expr {[llength $times] / 2}] values of clk_to_q_ns, not 4, so a DOUT did not settle"
    }
    foreach {line value} $times {
        figures::need_number $value clk_to_q_ns
    }

    # Take the least swing of each row's reads
    set least [dict create 0 {} 15 {}]
    for {set index 0} {$index < [llength $values]} {incr index} {
        set row [lindex $rows [expr {$index / 4}]]
        set value [lindex $values $index]
        if {[dict get $least $row] eq "" || $value < [dict get $least $row]} {
            dict set least $row $value
        }
    }
    return [list [dict get $least 0] [dict get $least 15]]
}

# Start the read bench on a pattern at a corner and return its channel
proc leakage::start {root pattern corner folder} {
    variable patterns
    corners::get $corner
    if {![dict exists $patterns $pattern]} {
        error "leakage: unknown pattern '$pattern'"
    }
    set source [dict get $patterns $pattern]
    set deck [file join $root benches read.sp]
    if {![file readable $deck]} {
        error "leakage: $deck not found"
    }
    if {$source ne ""} {
        set channel [open $deck]
        set text [read $channel]
        close $channel
        file mkdir $folder
        set deck [file join $folder read_$pattern.sp]
        set channel [open $deck w]
        puts -nonewline $channel [leakage::deck $text $source]
        close $channel
    }
    return [open |[list tclsh [file join $root scripts read_run.tcl] $corner [file join $folder $corner] --deck $deck 2>@1] r]
}

# Wait for a run and return its least swings, or fail with its output
proc leakage::finish {channel label} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "leakage: the run $label failed: [string trim $output] $message"
    }
    return [least $output]
}

# Print a row for each pattern and corner; return 1 unless every read
# keeps the specification's least swing
proc leakage::judge {results} {
    variable patterns
    variable limit_mv
    puts [format "%-8s %-14s %16s %16s" corner pattern "row 0 (mV)" "row 15 (mV)"]
    set failed 0
    foreach corner [corners::names] {
        foreach pattern [dict keys $patterns] {
            set key "$corner $pattern"
            if {![dict exists $results $key] || [dict get $results $key] eq ""} {
                puts [format "%-8s %-14s %16s" $corner $pattern failed]
                set failed 1
                continue
            }
            lassign [dict get $results $key] row0 row15
            puts [format "%-8s %-14s %16.1f %16.1f" $corner $pattern $row0 $row15]
            if {$row0 < $limit_mv || $row15 < $limit_mv} {
                set failed 1
            }
        }
    }
    puts "leakage: [expr {$failed ? "a read falls below $limit_mv mV or a run failed" : "every read keeps $limit_mv mV or more"}]"
    return $failed
}

# Run every pattern at every corner, some jobs at a time
proc leakage::main {root arguments} {
    variable patterns
    variable jobs
    if {[llength $arguments]} {
        error "usage: tclsh scripts/read_leakage.tcl
  Runs the read bench at the five corners on the checkerboard and on two
  patterns in which rows 1 to 14 hold the data of row 15 or of row 0, so
  that the row read sees fourteen cells of the opposite data on its column."
    }
    set base [file join $root build read_leakage]
    set waiting {}
    foreach corner [corners::names] {
        foreach pattern [dict keys $patterns] {
            lappend waiting [list $corner $pattern]
        }
    }
    set running {}
    set results [dict create]
    while {[llength $waiting] || [llength $running]} {

        # Start runs up to the job limit
        while {[llength $waiting] && [llength $running] < $jobs} {
            set waiting [lassign $waiting job]
            lassign $job corner pattern
            puts "leakage: running $pattern at $corner"
            lappend running [list $corner $pattern [start $root $pattern $corner [file join $base $pattern]]]
        }

        # Wait for the oldest run
        set running [lassign $running job]
        lassign $job corner pattern channel
        if {[catch {finish $channel "$pattern at $corner"} least]} {
            puts $least
            set least {}
        } else {
            puts "leakage: $pattern at $corner done"
        }
        dict set results "$corner $pattern" $least
    }
    return [judge $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [leakage::main $leakage_root $argv]
}
