# Tests of the sense amplifier's layout generator

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require icsize
set folder [file normalize [makeDirectory sense_amp_layout]]
if {![info exists env(KLAYOUT_PATH)]} {
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set env(KLAYOUT_PATH) [file join $kit ihp-sg13g2 libs.tech klayout]
}

# Rows at the envelope's largest sizes: fingers, finger width and length in um
set largest {
    MT {nmos 2 1.5 0.13} M1 {nmos 4 3.5 0.35} M3 {nmos 4 5.0 0.5} M5 {pmos 2 3.0 0.25}
    M7 {pmos 1 2.0 0.5} M9 {pmos 1 2.0 0.5} ME {pmos 1 2.0 0.5} MF {pmos 1 2.0 0.5}
    MIN {nmos 1 2.5 0.13} MIP {pmos 1 2.5 0.13} MQN {nmos 1 2.5 0.13} MQP {pmos 1 2.5 0.13}
}

# Rows at its least sizes
set least {
    MT {nmos 1 1.0 0.13} M1 {nmos 4 2.0 0.25} M3 {nmos 2 2.0 0.35} M5 {pmos 2 1.5 0.25}
    M7 {pmos 1 0.5 0.13} M9 {pmos 1 0.5 0.13} ME {pmos 1 0.5 0.13} MF {pmos 1 0.5 0.13}
    MIN {nmos 1 0.5 0.13} MIP {pmos 1 0.5 0.13} MQN {nmos 1 0.5 0.13} MQP {pmos 1 0.5 0.13}
}

# Write a parameters file from rows, M1D copied from M1, with one row changed
proc write_params {name rows {row ""} {change ""}} {
    global folder
    if {$row ne ""} {
        dict set rows $row $change
    }
    dict set rows M1D [dict get $rows M1]
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel "# Device sizes of sheet sense_amp, a case of tests/sense_amp_layout.test"
    dict for {device entry} $rows {
        lassign $entry type fingers finger length
        set width [format %.4g [expr {$fingers * $finger * 1e-6}]]
        puts $channel "$device {type $type W $width L [format %.4g [expr {$length * 1e-6}]] fingers $fingers}"
    }
    close $channel
    return $path
}

# Draw one case, returning the status, the last line and the cell's size
proc draw {params} {
    global root folder
    set gds [file join $folder [file rootname [file tail $params]].gds]
    set here [pwd]
    cd $root
    set status [catch {exec klayout -zz -r layout/sense_amp.py -rd params=$params -rd out=$gds 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    set last [lindex [split [string trim $output] \n] end]
    puts "sense_amp layout test: [file tail $params]: $last"
    set size {}
    regexp {sense_amp is ([0-9.]+) x ([0-9.]+) um} $output -> width height
    if {[info exists height]} {
        set size [list $width $height]
    }
    return [list $status $last $size]
}

# Check one case's sizes alone, returning the status and the last line
# This runs the generator's reading and envelope check in python3, which
# takes a fraction of a second where a KLayout run takes over two.
proc check {params} {
    global root
    set driver {
import importlib.util, sys
spec = importlib.util.spec_from_file_location("sense_amp_layout", "layout/sense_amp.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)
generator.read_sizes(sys.argv[1])
print("sense_amp layout test: within the envelope")
}
    set here [pwd]
    cd $root

    # Without -u Python flushes the sizes it printed to the pipe only at
    # exit, after the error on stderr, and the last line is not the error.
    set status [catch {exec python3 -u -c $driver $params 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    set last [lindex [split [string trim $output] \n] end]
    puts "sense_amp layout test: [file tail $params]: $last"
    return [list $status $last]
}

# Say whether a size fits the four-column pitch and 25 um
proc fits {size} {
    lassign $size width height
    return [expr {$size ne {} && $width <= 14.88 && $height <= 25.0}]
}

test layout-1 {the sheet's sizing at tt draws within 14.88 x 25 um} -body {
    set state [icsize::read_sheet [file join $root sheets sense_amp.tcl] [file join $root tech sg13g2_lv_tt.tcl]]
    set path [file join $folder sheet.tcl]
    set channel [open $path w]
    dict for {device entry} [icsize::params [icsize::evaluate_sheet $state]] {
        puts $channel [list $device $entry]
    }
    close $channel
    lassign [draw $path] status last size
    list $status [fits $size]
} -result {0 1}

test layout-2 {the envelope's largest sizes draw within 14.88 x 25 um} -body {
    lassign [draw [write_params largest $largest]] status last size
    list $status [fits $size]
} -result {0 1}

test layout-3 {the envelope's least sizes draw} -body {
    lassign [draw [write_params least $least]] status last size
    list $status [fits $size]
} -result {0 1}

test layout-4 {two latch nMOS fingers at the largest size, one tail finger of 3 um, draw} -body {
    set rows [dict replace $largest M3 {nmos 2 5.0 0.5} MT {nmos 1 3.0 0.13}]
    lassign [draw [write_params latch_two $rows]] status last size
    list $status [fits $size]
} -result {0 1}

test layout-5 {switches and gates of unequal widths, in both orders, draw} -body {
    set first [dict replace $least M7 {pmos 1 2.0 0.13} ME {pmos 1 0.5 0.13} M9 {pmos 1 1.5 0.13} \
        MF {pmos 1 1.0 0.13} MIN {nmos 1 2.5 0.13} MQN {nmos 1 0.5 0.13} MIP {pmos 1 0.5 0.13} MQP {pmos 1 2.5 0.13}]
    set second [dict replace $least M7 {pmos 1 0.5 0.13} ME {pmos 1 2.0 0.13} M9 {pmos 1 1.0 0.13} \
        MF {pmos 1 1.5 0.13} MIN {nmos 1 0.5 0.13} MQN {nmos 1 2.5 0.13} MIP {pmos 1 2.5 0.13} MQP {pmos 1 0.5 0.13}]
    lassign [draw [write_params unequal_1 $first]] status_1 last size_1
    lassign [draw [write_params unequal_2 $second]] status_2 last size_2
    list $status_1 [fits $size_1] $status_2 [fits $size_2]
} -result {0 1 0 1}

# Cases just past each limit of the envelope, each with the message it must give
set past {
    pair_fingers M1 {nmos 2 3.0 0.25} {row M1 has 2 fingers; the floorplan takes 4}
    pair_wide M1 {nmos 4 3.51 0.25} {row M1 has 3.51 um fingers; the floorplan takes 2 to 3.5 um}
    pair_narrow M1 {nmos 4 1.99 0.25} {row M1 has 1.99 um fingers; the floorplan takes 2 to 3.5 um}
    pair_long M1 {nmos 4 3.0 0.36} {row M1 has L = 0.36 um; the floorplan takes 0.25 to 0.35 um}
    pair_short M1 {nmos 4 3.0 0.24} {row M1 has L = 0.24 um; the floorplan takes 0.25 to 0.35 um}
    latch_fingers M3 {nmos 3 4.0 0.5} {row M3 has 3 fingers; the floorplan takes 2 or 4}
    latch_wide M3 {nmos 2 5.01 0.5} {row M3: a finger of 5.01 um is outside 0.15 to 5 um}
    latch_long M3 {nmos 2 4.0 0.51} {row M3 has L = 0.51 um; the floorplan takes 0.35 to 0.5 um}
    latch_short M3 {nmos 2 4.0 0.34} {row M3 has L = 0.34 um; the floorplan takes 0.35 to 0.5 um}
    latch_p_wide M5 {pmos 2 3.01 0.25} {row M5 has 3.01 um fingers; the floorplan takes 1.5 to 3 um}
    latch_p_narrow M5 {pmos 2 1.49 0.25} {row M5 has 1.49 um fingers; the floorplan takes 1.5 to 3 um}
    latch_p_long M5 {pmos 2 2.0 0.26} {row M5 has L = 0.26 um; the floorplan takes 0.25 um}
    tail_fingers MT {nmos 3 0.9 0.13} {row MT has 3 fingers; the floorplan takes 1 or 2}
    tail_wide MT {nmos 2 1.51 0.13} {row MT is 3.02 um wide in all; the floorplan takes 1 to 3 um}
    tail_narrow MT {nmos 1 0.99 0.13} {row MT is 0.99 um wide in all; the floorplan takes 1 to 3 um}
    switch_wide ME {pmos 1 2.01 0.13} {row ME has 2.01 um fingers; the floorplan takes 0.5 to 2 um}
    switch_narrow M9 {pmos 1 0.49 0.13} {row M9 has 0.49 um fingers; the floorplan takes 0.5 to 2 um}
    switch_long M7 {pmos 1 1.0 0.51} {row M7 has L = 0.51 um; the floorplan takes 0.13 to 0.5 um}
    switch_short MF {pmos 1 1.0 0.12} {row MF has L = 0.12 um; the floorplan takes 0.13 to 0.5 um}
    gate_wide MQP {pmos 1 2.51 0.13} {row MQP has 2.51 um fingers; the floorplan takes 0.5 to 2.5 um}
    gate_narrow MIN {nmos 1 0.49 0.13} {row MIN has 0.49 um fingers; the floorplan takes 0.5 to 2.5 um}
    gate_fingers MQN {nmos 2 1.0 0.13} {row MQN has 2 fingers; the floorplan takes 1}
}
set number 6
foreach {name row change message} $past {
    test layout-$number "$name: [lindex $change 1] x [lindex $change 2]/[lindex $change 3] um on $row fails" -body {
        lassign [check [write_params $name $least $row $change]] status last
        list $status [string match "*$message*" $last]
    } -result {1 1}
    incr number
}

test layout-$number {a missing parameters file fails} -body {
    lassign [check [file join $folder none.tcl]] status last
    list $status [string match "*none.tcl not found*" $last]
} -result {1 1}
incr number

test layout-$number {a garbled parameters line fails} -body {
    set path [file join $folder garbled.tcl]
    set channel [open $path w]
    puts $channel "M1 type nmos W 1.2e-05"
    close $channel
    lassign [check $path] status last
    list $status [string match "*unparsed line*" $last]
} -result {1 1}
incr number

test layout-$number {a parameters file without a drawn row fails} -body {
    set path [write_params no_mf [dict remove $least MF]]
    lassign [check $path] status last
    list $status [string match "*the parameters have no row MF*" $last]
} -result {1 1}

cleanupTests
