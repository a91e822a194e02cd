# Swing budget of the read path

set swing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $swing_root scripts spice.tcl]
source [file join $swing_root scripts figures.tcl]

namespace eval swing {
    # Column of 16 shielded rows, BL1 from the column bench on the
    # extracted column, and the extracted cell's read current
    variable column_ff {tt 18.78 ss_hot 19.00 ff_cold 18.61 sf_cold 18.86 fs_hot 18.73}
    variable cell_ua {tt 29.9 ss_hot 15.1 ff_cold 51.6 sf_cold 22.3 fs_hot 32.5}

    # Sense-amplifier input while the bitlines develop, the sa_input_cap
    # rows of the sense amplifier's schematic at each corner
    variable sa_input_ff {tt 8.42 ss_hot 11.24 ff_cold 6.98 sf_cold 7.76 fs_hot 10.17}
    variable sa_input_range {6.98 11.24}

    # The same rows on the extracted sense amplifier, INP, which carry
    # 9.2 fF of the cell's input wiring beside the gate
    variable sa_input_extracted_ff {tt 20.9 ss_hot 27.9 ff_cold 17.4 sf_cold 19.6 fs_hot 23.9}
    variable sa_input_extracted_range {17.4 27.9}

    # Estimate until the periphery is extracted
    # The periphery is precharge, equalise, the column's read and write pass
    # gates and the shared line behind them.
    variable periphery_ff 11.0
    variable rbl_precharge_ff 0.6
    variable residual_ps {tt 0 ss_hot 0 ff_cold 0 sf_cold 0 fs_hot 0}

    # Replica column, 31 cells on two columns of 16 rows
    # The held-off count makes C_RBL match C_BL at tt, where the detector's
    # input and the replica's precharge take the place of about four cells.
    variable k 4
    variable held_off 27

    # Limits of the specification and targets of the plan
    variable limits {60 250}
    variable targets {90 200}
}

# Return a number, or fail naming what it is
proc swing::number {what value} {
    if {![figures::is_number $value]} {
        error "swing: $what is '$value', not a number"
    }
    return $value
}

# Return a positive number, or fail naming what it is
proc swing::positive {what value} {
    if {[swing::number $what $value] <= 0} {
        error "swing: $what is $value, not above zero"
    }
    return $value
}

# Return one corner's value of a table, or fail
proc swing::at {table what corner} {
    if {[catch {dict size $table}] || ![dict exists $table $corner]} {
        error "swing: $what has no value at $corner"
    }
    return [swing::number "$what at $corner" [dict get $table $corner]]
}

# Return the load that one cell adds to a bitline
proc swing::cell_ff {column_ff} {
    return [expr {[swing::positive "the column" $column_ff] / 16.0}]
}

# Return the loaded bitline of a selected column
proc swing::bitline_ff {column_ff sa_input_ff periphery_ff} {
    foreach {what value} [list "the column" $column_ff "the sense-amplifier input" $sa_input_ff "the periphery" $periphery_ff] {
        swing::positive $what $value
    }
    return [expr {$column_ff + $sa_input_ff + $periphery_ff}]
}

# Return the replica bitline of a number of cells, detector and precharge
proc swing::replica_ff {cells cell_ff detector_ff precharge_ff} {
    if {![string is integer -strict $cells] || $cells < 1} {
        error "swing: the replica's cell count '$cells' is not a whole positive number"
    }
    foreach {what value} [list "the cell load" $cell_ff "the detector input" $detector_ff "the replica precharge" $precharge_ff] {
        swing::positive $what $value
    }
    return [expr {$cells * $cell_ff + $detector_ff + $precharge_ff}]
}

# Return the held-off count that brings C_RBL nearest to C_BL
proc swing::matched_held_off {k bitline_ff cell_ff detector_ff precharge_ff} {
    set free [expr {[swing::positive "C_BL" $bitline_ff] - $detector_ff - $precharge_ff}]
    set count [expr {round($free / [swing::positive "the cell load" $cell_ff]) - $k}]
    if {$count < 0} {
        error "swing: the detector and precharge alone exceed C_BL"
    }
    return $count
}

# Return the replica term, the residual term and the swing in mV
# Units are mV, fF, uA and ps, so that uA ps / fF is mV.
proc swing::terms {trip_mv k replica_ff bitline_ff cell_ua residual_ps} {
    if {![string is integer -strict $k] || $k < 1 || $k > 4} {
        error "swing: k is '$k', not 1 to 4"
    }
    swing::positive "V_trip" $trip_mv
    swing::positive "C_RBL" $replica_ff
    swing::positive "C_BL" $bitline_ff
    swing::positive "I_cell" $cell_ua
    swing::number "the residual" $residual_ps
    set replica [expr {$trip_mv / $k * $replica_ff / $bitline_ff}]
    set residual [expr {$cell_ua * $residual_ps / $bitline_ff}]
    return [list $replica $residual [expr {$replica + $residual}]]
}

# Return the residual delay in ps that lifts a swing to a level
proc swing::residual_for {level_mv replica_mv bitline_ff cell_ua} {
    return [expr {($level_mv - $replica_mv) * $bitline_ff / [swing::positive "I_cell" $cell_ua]}]
}

# Return the cell count of the replica under the replica_load_cut fault
# The brief and review finding 2 cut the held-off cells to k + 2 and keep
# the k active ones. The architecture's fault table reads k + 2 in all.
proc swing::fault_cells {k reading} {
    switch -- $reading {
        held_off { return [expr {2 * $k + 2}] }
        in_all { return [expr {$k + 2}] }
        default { error "swing: unknown reading '$reading' of the fault" }
    }
}

# Return {corner value} of the least and of the greatest value of a table
proc swing::least {table} {
    return [swing::pick $table <]
}

proc swing::greatest {table} {
    return [swing::pick $table >]
}

proc swing::pick {table order} {
    if {[catch {dict size $table} size] || $size == 0} {
        error "swing: no values to compare"
    }
    set chosen {}
    dict for {corner value} $table {
        swing::number "the swing at $corner" $value
        if {$chosen eq "" || [expr "$value $order [lindex $chosen 1]"]} {
            set chosen [list $corner $value]
        }
    }
    return $chosen
}

# Return pass or miss of a least and greatest swing against a range
proc swing::judge {least greatest range} {
    lassign $range low high
    swing::number "the least swing" $least
    swing::number "the greatest swing" $greatest
    return [expr {$least >= $low && $greatest <= $high ? "pass" : "miss"}]
}

# Check the detector cell's skewed inverter against the sheet's parameters
proc swing::check_detector {cell params} {
    if {![file readable $params]} {
        error "swing: detector parameters $params not found"
    }
    if {![file readable $cell]} {
        error "swing: detector cell $cell not found"
    }
    set sizes [icsize::read_dict $params]
    set channel [open $cell]
    set text [read $channel]
    close $channel
    foreach {name device} {MP XDETP MN XDETN} {
        if {![regexp -line "^$device \\S+ \\S+ \\S+ \\S+ sg13_lv_\\S+ w=(\\S+) l=(\\S+) ng=(\\d+)\$" $text -> width length fingers]} {
            error "swing: the detector cell has no device $device"
        }
        set want [dict get $sizes $name]
        foreach {key value} [list W [icsize::number $width] L [icsize::number $length] fingers $fingers] {
            if {abs($value - [dict get $want $key]) > 1e-3 * abs([dict get $want $key])} {
                error "swing: $device of the cell has $key $value, the sheet [dict get $want $key]"
            }
        }
    }
}

# Run the detector bench at one corner and return its trip depth and input
proc swing::detector {root corner {cell ""} {folder ""}} {
    if {$cell eq ""} {
        set cell [file join $root cells detector.spice]
    }
    if {![file readable $cell]} {
        error "swing: detector cell $cell not found"
    }
    if {$folder eq ""} {
        set folder [file join $root build swing_budget detector $corner]
    }
    set body [spice::bench_body [file join $root benches detector_trip.sp]]
    set log [spice::run $folder detector [spice::deck "detector trip" $corner [list $cell] $body]]
    return [dict create trip_mv [figures::log_figure $log trip_depth_mv] \
                input_ff [figures::log_figure $log detector_input_ff]]
}

# Size the detector with the sheet and check the cell's devices
proc swing::size_detector {root} {
    set folder [file join $root build swing_budget params]
    puts "swing: sizing the detector's inverter with sheets/detector_trip.tcl at tt"
    puts [exec tclsh [file join $root bin icsize] sheet [file join $root sheets detector_trip.tcl] --corner tt --out $folder]
    swing::check_detector [file join $root cells detector.spice] [file join $folder detector_trip.tcl]
}

# Work out the budget at every corner from the detector's figures
proc swing::budget {detectors} {
    variable column_ff
    variable cell_ua
    variable sa_input_ff
    variable periphery_ff
    variable rbl_precharge_ff
    variable residual_ps
    variable k
    variable held_off
    set rows [dict create]
    foreach corner [corners::names] {
        if {![dict exists $detectors $corner]} {
            error "swing: no detector figures at $corner"
        }
        set trip [dict get $detectors $corner trip_mv]
        set detector_ff [dict get $detectors $corner input_ff]
        set column [swing::at $column_ff "the column" $corner]
        set cell [swing::cell_ff $column]
        set bitline [swing::bitline_ff $column [swing::at $sa_input_ff "the sense-amplifier input" $corner] $periphery_ff]
        set replica [swing::replica_ff [expr {$k + $held_off}] $cell $detector_ff $rbl_precharge_ff]
        set current [swing::at $cell_ua "the read current" $corner]
        set residual [swing::at $residual_ps "the residual" $corner]
        set row [dict create trip_mv $trip detector_ff $detector_ff cell_ff $cell bitline_ff $bitline \
                     replica_ff $replica cell_ua $current residual_ps $residual]
        lassign [swing::terms $trip $k $replica $bitline $current $residual] replica_mv residual_mv swing_mv
        dict set row replica_mv $replica_mv
        dict set row residual_mv $residual_mv
        dict set row swing_mv $swing_mv
        dict set rows $corner $row
    }
    return $rows
}

# Print the budget, the fault and the verdicts; return 1 if a limit is missed
proc swing::report {rows} {
    variable k
    variable held_off
    variable column_ff
    variable sa_input_ff
    variable sa_input_range
    variable periphery_ff
    variable rbl_precharge_ff
    variable limits
    variable targets

    puts ""
    puts "Replica: k = $k active cells and $held_off held-off cells, [expr {$k + $held_off}] in all"
    set row [dict get $rows tt]
    puts "The held-off count that brings C_RBL nearest to C_BL at tt is [swing::matched_held_off $k \
        [dict get $row bitline_ff] [dict get $row cell_ff] [dict get $row detector_ff] $rbl_precharge_ff]"
    puts [format "C_BL = column + sense-amplifier input + periphery %.1f fF; C_RBL = cells x column / 16 + detector + precharge %.1f fF" \
              $periphery_ff $rbl_precharge_ff]
    puts ""
    set format "%-8s %8s %7s %8s %7s %7s %7s %7s %7s %8s %8s %8s %8s"
    puts [format $format corner "V_trip" column "SA in" C_BL cell det C_RBL ratio I_cell residual "replica" "dV"]
    puts [format $format "" "(mV)" "(fF)" "(fF)" "(fF)" "(fF)" "(fF)" "(fF)" "" "(uA)" "(ps)" "(mV)" "(mV)"]
    set swings [dict create]
    dict for {corner row} $rows {
        dict with row {}
        puts [format "%-8s %8.1f %7.2f %8.1f %7.2f %7.3f %7.2f %7.2f %7.3f %8.1f %8.1f %8.1f %8.1f" \
                  $corner $trip_mv [dict get $column_ff $corner] [dict get $sa_input_ff $corner] $bitline_ff \
                  $cell_ff $detector_ff $replica_ff [expr {$replica_ff / $bitline_ff}] $cell_ua $residual_ps $replica_mv $swing_mv]
        dict set swings $corner $swing_mv
    }
    puts "The residual term is [join [lmap {corner row} $rows {format "%.1f mV at %s" [dict get $row residual_mv] $corner}] {, }]."

    # Judge the least and greatest swing
    lassign [swing::least $swings] least_corner least
    lassign [swing::greatest $swings] greatest_corner greatest
    puts ""
    puts [format "Least swing %.1f mV at %s, greatest %.1f mV at %s" $least $least_corner $greatest $greatest_corner]
    puts "Against the plan's 90 to 200 mV: [swing::judge $least $greatest $targets]"
    set verdict [swing::judge $least $greatest $limits]
    puts "Against the specification's 60 to 250 mV: $verdict"

    # Show the residual allowed by the plan's 20 per cent
    puts ""
    puts "Residual t_chain - t_start that makes the residual term 20% of the swing:"
    puts [join [lmap {corner row} $rows {
        format "  %-8s %6.1f ps" $corner [swing::residual_for [expr {[dict get $row replica_mv] * 1.25}] \
                                               [dict get $row replica_mv] [dict get $row bitline_ff] [dict get $row cell_ua]]
    }] \n]

    # Bound the sense-amplifier estimate
    lassign $sa_input_range low high
    puts ""
    puts "Swing with the sense-amplifier input at the ends of the estimate, replica unchanged:"
    foreach sa [list $low $high] {
        set values [dict create]
        dict for {corner row} $rows {
            set bitline [swing::bitline_ff [dict get $column_ff $corner] $sa $periphery_ff]
            dict set values $corner [lindex [swing::terms [dict get $row trip_mv] $k [dict get $row replica_ff] \
                                                 $bitline [dict get $row cell_ua] [dict get $row residual_ps]] 2]
        }
        lassign [swing::least $values] least_corner least
        lassign [swing::greatest $values] greatest_corner greatest
        puts [format "  %4.1f fF: least %.1f mV at %s, greatest %.1f mV at %s, %s against 90 to 200 mV" \
                  $sa $least $least_corner $greatest $greatest_corner [swing::judge $least $greatest $targets]]
    }

    # Work out the replica_load_cut fault
    puts ""
    puts "Fault replica_load_cut, worked out before it is planted:"
    foreach {reading label} {held_off "held-off cells cut to k + 2, the k active kept" in_all "k + 2 cells in all"} {
        set cells [swing::fault_cells $k $reading]
        set values [dict create]
        set lines {}
        dict for {corner row} $rows {
            set replica [swing::replica_ff $cells [dict get $row cell_ff] [dict get $row detector_ff] $rbl_precharge_ff]
            lassign [swing::terms [dict get $row trip_mv] $k $replica [dict get $row bitline_ff] \
                         [dict get $row cell_ua] [dict get $row residual_ps]] replica_mv residual_mv swing_mv
            dict set values $corner $swing_mv
            lappend lines [format "  %-8s C_RBL %5.2f fF (%4.1f%% of the built), dV %5.1f mV, residual to reach 60 mV %6.1f ps" \
                               $corner $replica [expr {100 * $replica / [dict get $row replica_ff]}] $swing_mv \
                               [swing::residual_for 60 $replica_mv [dict get $row bitline_ff] [dict get $row cell_ua]]]
        }
        lassign [swing::greatest $values] greatest_corner greatest
        lassign [swing::least $values] least_corner least
        puts "$label, $cells cells:"
        puts [join $lines \n]
        set below [llength [lmap {corner value} $values {if {$value >= 60} continue; set corner}]]
        puts [format "  below 60 mV at %d of 5 corners, from %.1f mV at %s to %.1f mV at %s" \
                  $below $least $least_corner $greatest $greatest_corner]
    }
    return [expr {$verdict ne "pass"}]
}

# Take the extracted sense amplifier's input in place of the schematic's
proc swing::use_extracted_input {} {
    variable sa_input_ff
    variable sa_input_range
    variable sa_input_extracted_ff
    variable sa_input_extracted_range
    set sa_input_ff $sa_input_extracted_ff
    set sa_input_range $sa_input_extracted_range
}

proc swing::main {root arguments} {
    variable held_off
    set usage "usage: tclsh scripts/swing_budget.tcl ?--held-off N? ?--extracted-input?"
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        switch -- [lindex $arguments $index] {
            --held-off {
                if {[incr index] >= [llength $arguments]} {
                    error $usage
                }
                set count [lindex $arguments $index]
                if {![string is integer -strict $count] || $count < 0} {
                    error "swing: --held-off takes a whole number, not '$count'"
                }
                set held_off $count
            }
            --extracted-input {
                puts "swing: the sense-amplifier input of the extracted cell"
                swing::use_extracted_input
            }
            default {
                error $usage
            }
        }
    }
    swing::size_detector $root
    set detectors [dict create]
    foreach corner [corners::names] {
        puts "swing: running the detector bench at $corner"
        dict set detectors $corner [swing::detector $root $corner]
    }
    return [swing::report [swing::budget $detectors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::main $swing_root $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
