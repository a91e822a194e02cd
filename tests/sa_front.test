# Tests of the sense amplifier front study

package require tcltest
namespace import tcltest::*

set test_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $test_root scripts sa_front.tcl]
set folder [makeDirectory sa_front]

proc write_file {name text} {
    global folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

puts "sa_front: sizings, groups, the front and the batch runner"

test sa_front-1 {a reshaped row keeps the pair's state row in its shape} -body {
    set params [sa_front::params $test_root {M1 {2.5 0.3 4}}]
    list [format %.3g [dict get $params M1 W]] [format %.3g [dict get $params M1 L]] [dict get $params M1 fingers] \
        [expr {[dict get $params M1D] eq [dict get $params M1]}]
} -result {1e-05 3e-07 4 1}

test sa_front-2 {an unknown row, a short shape and a bad size fail} -body {
    list [catch {sa_front::params $test_root {MX {1 0.13 1}}} a] $a \
        [catch {sa_front::params $test_root {M1 {1 0.13}}} b] $b \
        [catch {sa_front::params $test_root {M1 {x 0.13 2}}} c] $c \
        [catch {sa_front::params $test_root {M1 {1 0.13 0}}} d] $d
} -result {1 {sa_front: the sheet has no row MX} 1 {sa_front: row M1 has shape '1 0.13', not finger width, length and fingers} 1 {sa_front: row M1 has 'x' where a size in um belongs} 1 {sa_front: row M1 has '0' fingers}}

test sa_front-3 {a group keeps its devices' mismatch and turns off the others'} -body {
    set path [write_file groups.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XM1_1 FP INP TAIL VSS sg13_lv_nmos w=3.00u l=0.25u ng=1
XM3_1 OP ON FP VSS sg13_lv_nmos w=4.00u l=0.5u ng=1
XM10 FN SAE VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XMIA OPB OP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sense_amp"]
    set pair [exec cat [sa_front::group_netlist $path pair]]
    set rest [exec cat [sa_front::group_netlist $path rest]]
    list [regexp -all {mm_ok=0} $pair] [regexp {XM1_1 [^\n]*mm_ok} $pair] \
        [regexp -all {mm_ok=0} $rest] [regexp {XM10 [^\n]*mm_ok} $rest] [regexp {XMIA [^\n]*mm_ok} $rest]
} -result {3 0 2 0 0}

test sa_front-4 {an unknown group and a group with no device fail} -body {
    set path [write_file empty.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XM1_1 FP INP TAIL VSS sg13_lv_nmos w=3.00u l=0.25u ng=1
.ends sense_amp"]
    list [catch {sa_front::group_netlist $path latch} a] $a [catch {sa_front::group_netlist $path latch_p} b] \
        [string match {sa_front: group latch_p has no device in *} $b]
} -result {1 {sa_front: no group latch} 1 1}

test sa_front-5 {the front keeps a point that no other beats in both figures, in either order} -body {
    set points {a {900 6.0} b {800 7.0} c {950 6.5}}
    set swapped {a {800 7.0} b {900 6.0} c {950 6.5}}
    list [sa_front::on_front $points a] [sa_front::on_front $points b] [sa_front::on_front $points c] \
        [sa_front::on_front $swapped a] [sa_front::on_front $swapped b] [sa_front::on_front $swapped c]
} -result {1 1 0 1 1 0}

test sa_front-6 {an equal point does not push another off the front} -body {
    sa_front::on_front {a {900 6.0} b {900 6.0}} a
} -result 1

test sa_front-7 {the pair's area sums every finger on INP and INN, and a netlist without them fails} -body {
    set path [write_file pair.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS
XM1_1 FP INP TAIL VSS sg13_lv_nmos w=3.00u l=0.25u ng=1
XM1_2 FP INP TAIL VSS sg13_lv_nmos w=3.00u l=0.25u ng=1
XM2_1 FN INN TAIL VSS sg13_lv_nmos w=2.00u l=0.25u ng=1
.ends sense_amp"]
    set none [write_file none.spice ".subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS\n.ends sense_amp"]
    list [format %.2f [sa_front::pair_area $path]] [catch {sa_front::pair_area $none} message] $message
} -result [list 2.00 1 "sa_front: no pair on INP and INN in [file join $folder none.spice]"]

test sa_front-8 {a group share passes with a quarter of its samples distinct and fails below} -body {
    set quarter {0.001 0.002 0.001 0.001 0.001 0.001 0.001 0.001}
    set fewer {0.001 0.001 0.001 0.001 0.001 0.001 0.001 0.002 0.001}
    list [format %.3f [sa_front::share $quarter]] [catch {sa_front::share $fewer} message] $message \
        [catch {sa_front::share {0.001}} one] $one
} -result {0.354 1 {sa_front: only 2 of 9 offset samples of a group differ; the seeds did not reach the mismatch models} 1 {sa_front: 1 offset samples in a group, need two or more}}

test sa_front-9 {a sizing resets at 10 mV and not at 10.01 mV; a missing or garbled figure fails} -body {
    list [sa_front::resets {reset_mv 10}] [sa_front::resets {reset_mv 10.01}] \
        [catch {sa_front::resets {sigma_tt 3}} a] $a [catch {sa_front::resets {reset_mv x}} b] $b
} -result {1 0 1 {sa_front: a sizing has no reset figure} 1 {sa_front: reset figure 'x' is not a number}}

test batch-1 {the batch runner returns logs in the order of its jobs} -body {
    set deck "* echo\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"value = %s\"\n.endc\n.end"
    set jobs {}
    foreach value {3 1 2} {
        lappend jobs [list [file join $folder batch$value] echo [format $deck $value] ""]
    }
    lmap log [icsize::ngspice_batch $jobs 2] {figures::log_figure $log value}
} -result {3 1 2}

test batch-2 {a bad job limit and a deck that fails stop the batch} -body {
    set good [list [file join $folder good] echo "* echo\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"value = 1\"\n.endc\n.end" ""]
    set bad [list [file join $folder bad] bad "* bad\nR1 a 0 nosuchmodel\n.control\nrun\n.endc\n.end" ""]
    list [catch {icsize::ngspice_batch [list $good] 0} a] $a [catch {icsize::ngspice_batch [list $good $bad] 2} b] \
        [string match {ngspice*} $b]
} -result {1 {ngspice_batch: job limit '0' is not a whole number above zero} 1 1}

cleanupTests
