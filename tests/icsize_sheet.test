# Tests of the OTA example sheets against the paper's predictions

# Tradeoffs and Optimization in Analog CMOS Design (Binkley, MIXDES 2007),
# Fig. 13 and the offsets beside Fig. 15. Figures are asserted within 5%,
# or within half the last printed digit where that is more. A figure that
# misses is judged against its row in signoff/pending.

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require icsize
source [file join $root scripts pending.tcl]
set pending_list [file join $root signoff pending]

set predictions [icsize::read_dict [file join $root tests fixtures binkley2007_fig13.tcl]]

proc half_digit {printed} {
    if {[regexp {\.(\d+)$} $printed -> decimals]} {
        return [expr {0.5 * pow(10, -[string length $decimals])}]
    }
    return 0.5
}

set results {}
foreach {version sheet} {DC dc BAL balanced AC ac} {
    set state [icsize::read_sheet [file join $root sheets binkley_ota_$sheet.tcl] ""]
    dict set results $version [dict get [icsize::evaluate_sheet $state] figures]
}

foreach {figure key scale} {GM GM_uS 1e-6 RNP3 RNP3 1 RNP5 RNP5 1 SVIN_thermal SVIN_nV 1e-9 offset offset_mV 1e-3} {
    test ota-$figure "OTA $figure of the three versions against the paper" -body {
        set passed 1
        foreach version {DC BAL AC} {
            set paper [dict get $predictions $key $version]
            set mine [expr {[lindex [dict get $results $version $figure] 1] / $scale}]
            set allowed [expr {max(0.05 * abs($paper), [half_digit $paper])}]
            set ok [expr {abs($mine - $paper) <= $allowed}]
            puts [format "  ota %-3s %-13s paper %7s, icsize %9.4f (%+.1f%%)%s" $version $figure $paper $mine \
                      [expr {100 * ($mine - $paper) / $paper}] [expr {$ok ? "" : "  MISS"}]]
            set passed [expr {$passed && $ok}]
        }
        set verdict [pending::judge $pending_list sizing:paper:ota:$figure $passed]
        puts "  ota $figure: $verdict"
        string match fail* $verdict
    } -result 0
}

test ota-params {the sheet writes W, L and fingers of every device} -body {
    set out [makeDirectory icsize_sheet_params]
    exec tclsh [file join $root bin icsize] sheet [file join $root sheets binkley_ota_dc.tcl] --out $out
    set text [icsize::read_dict [file join $out binkley_ota_dc.tcl]]
    list [dict keys $text] [dict get $text M1 fingers] [format %.1f [expr {[dict get $text M1 W] * 1e6}]]
} -result {{M1 M3 M5 M7 M9} 71 352.2}

cleanupTests
