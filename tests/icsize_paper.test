# Tests of icsize against the paper

# Tradeoffs and Optimization in Analog CMOS Design (Binkley, MIXDES 2007):
# the Fig. 10 number line and the MOSFETs sheet of Fig. 12, on the 0.18 um
# record of its Table 1. A value that recomputes from the printed
# equations is asserted within the paper's rounding; the others are
# printed with their difference. A quantity that misses stays as a test
# and is judged against its row in signoff/pending.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require icsize
source [file join $root scripts pending.tcl]
set pending_list [file join $root signoff pending]

proc fixture {name} {
    global root
    return [icsize::read_dict [file join $root tests fixtures $name]]
}

# Return half of the last printed digit of a number as printed
proc half_digit {printed} {
    set printed [string trimleft $printed -]
    if {[regexp {\.(\d+)$} $printed -> decimals]} {
        return [expr {0.5 * pow(10, -[string length $decimals])}]
    }
    return 0.5
}

set record [icsize::load_record [file join $root tests fixtures binkley2007_table1.tcl]]
set UT [icsize::thermal_voltage [dict get $record temperature]]
set n0 [dict get $record nmos n0]
set line [fixture binkley2007_fig10.tcl]

# Fig. 10, recomputed rows
test fig10-vdsat {VDSAT of the number line, to the printed mV} -body {
    lmap ic [dict get $line ic] {format %.0f [expr {1000 * [icsize::vdsat $UT $ic]}]}
} -result [dict get $line vdsat_mv]

test fig10-gm_id {relative gm/ID and AVi of the number line, to the printed digits} -body {
    lmap ic [dict get $line ic] printed [dict get $line rel_gmid_percent] {
        set value [expr {100 * [icsize::gm_id $n0 $UT $ic] * $n0 * $UT}]
        format [expr {[string first . $printed] >= 0 ? "%.1f" : "%.0f"}] $value
    }
} -result [dict get $line rel_gmid_percent]

test fig10-w {relative W and WL of the number line} -body {
    lmap ic [dict get $line ic] {format %g [expr {1.0 / $ic}]}
} -result [dict get $line rel_w]

# Fig. 10, compared rows
test fig10-compared {VEFF and relative fTi of the number line, compared only} -body {
    set fti_one [expr {[icsize::gm_id $n0 $UT 1] * 1 / [tcl::mathop::+ {*}[icsize::capacitance_shares $n0 1]]}]
    foreach ic [dict get $line ic] veff [dict get $line veff_mv] fti [dict get $line rel_fti] {
        set mine [expr {1000 * [icsize::veff $n0 $UT $ic]}]
        set rel [expr {[icsize::gm_id $n0 $UT $ic] * $ic / [tcl::mathop::+ {*}[icsize::capacitance_shares $n0 $ic]] / $fti_one}]
        puts [format "  fig10 IC %-5s VEFF paper %5s mV, icsize %7.1f mV (%+.1f); rel fTi paper %5s, icsize %6.3f" \
                  $ic $veff $mine [expr {$mine - $veff}] $fti $rel]
    }
    set printed 1
} -result 1

# Fig. 12: each column computed without snapping, as the paper's sheet
set sheet [dict get [fixture binkley2007_fig12.tcl] columns]
set digits [fixture binkley2007_table1_digits.tcl]
set asserted {W 1e-6 Leff 1e-6 WL 1e-12 VEFF 1 VDSAT 1 gm_id 1 gm 1e-6 SVG 1e-9 dVGS 1e-3}
set compared {VGS 1 CGS 1e-15 CGB 1e-15 fTi 1e6 dID 1e-2}
set mine_key {W W Leff Leff WL WL VEFF VEFF VDSAT VDSAT gm_id gm_id gm gm SVG SVG dVGS dVGS VGS VGS CGS Cgs CGB Cgb fTi fTi dID dID}

proc column_value {record column key} {
    global mine_key
    set row [list device [dict get $column type] [expr {[dict get $column ID] * 1e-6}] \
                 [dict get $column IC] [expr {[dict get $column L] * 1e-6}]]
    set value [dict get [icsize::evaluate $record $row 0] [dict get $mine_key $key]]
    return [expr {abs($value)}]
}

# Return the spread of one figure under the rounding of its printed inputs
proc spread {record digits column key} {
    set nominal [column_value $record $column $key]
    set type [dict get $column type]
    set total 0
    set shifted $column
    dict set shifted IC [expr {[dict get $column IC] + [half_digit [dict get $column IC]]}]
    set total [expr {$total + abs([column_value $record $shifted $key] - $nominal)}]
    dict for {parameter step} [dict get $digits $type] {
        set changed $record
        set value [expr {[dict get $record $type $parameter] + $step / 2}]
        dict set changed $type $parameter $value
        if {$parameter in {I0 n0}} {
            set bins [lmap bin [dict get $record $type bins] {dict set bin $parameter $value}]
            dict set changed $type bins $bins
        }
        set total [expr {$total + abs([column_value $changed $column $key] - $nominal)}]
    }
    return $total
}

dict for {quantity scale} $asserted {
    test fig12-$quantity "Fig. 12 $quantity of the six columns, within the paper's rounding" -body {
        set passed 1
        dict for {name column} $sheet {
            set paper [dict get $column $quantity]
            set mine [expr {[column_value $record $column $quantity] / $scale}]
            set allowed [expr {[half_digit $paper] + [spread $record $digits $column $quantity] / $scale}]
            set ok [expr {abs($mine - $paper) <= $allowed}]
            puts [format "  fig12 %-6s %-5s paper %9s, icsize %10.4f, allowed %.4f%s" $name $quantity $paper $mine $allowed \
                      [expr {$ok ? "" : "  MISS"}]]
            set passed [expr {$passed && $ok}]
        }
        set verdict [pending::judge $pending_list sizing:paper:fig12:$quantity $passed]
        puts "  fig12 $quantity: $verdict"
        string match fail* $verdict
    } -result 0
}

test fig12-compared {Fig. 12 quantities compared only} -body {
    dict for {quantity scale} $compared {
        dict for {name column} $sheet {
            set paper [dict get $column $quantity]
            set mine [expr {[column_value $record $column $quantity] / $scale}]
            puts [format "  fig12 %-6s %-5s paper %9s, icsize %10.4f (%+.1f%%)" $name $quantity $paper $mine \
                      [expr {100 * ($mine - $paper) / $paper}]]
        }
    }
    set printed 1
} -result 1

cleanupTests
