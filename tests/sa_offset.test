# Tests of the sense amplifier's offset comparison

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sa_offset.tcl]

puts "sa_offset: logs, samples and the comparison limits"

test read-1 {an offset log gives the offset in V} -body {
    format %.6f [sa_offset::read_offset "offset_mv = -3.25\noffset_longest_run_ns = 4.1\n"]
} -result -0.003250

test read-2 {a log without the offset fails} -body {
    sa_offset::read_offset "offset_longest_run_ns = 4.1\n"
} -returnCodes error -match glob -result {sa_offset: figures: 0 values of offset_mv*}

test read-3 {a garbled offset fails} -body {
    sa_offset::read_offset "offset_mv = -3.2.5\n"
} -returnCodes error -match glob -result {sa_offset: figures: offset_mv is '-3.2.5', not a number}

test read-4 {a nan offset fails} -body {
    sa_offset::read_offset "offset_mv = nan\n"
} -returnCodes error -match glob -result {*not a number}

test read-5 {an offset at the end of the bench's range fails, one just inside passes} -body {
    list [catch {sa_offset::read_offset "offset_mv = -127.969\n"}] [catch {sa_offset::read_offset "offset_mv = 127.85\n"}]
} -result {1 0}

test sigma-1 {fewer than three in four distinct samples fail, three in four pass} -body {
    set failed [catch {sa_offset::sigma_of {0.001 0.002 0.001 0.001}} message]
    list $failed $message [format %.3f [expr {1000 * [sa_offset::sigma_of {0.001 0.002 0.001 0.003}]}]]
} -result {1 {sa_offset: only 2 of 4 offset samples differ; the seeds did not reach the mismatch models} 0.957}

test sigma-2 {one sample fails} -body {
    sa_offset::sigma_of {0.001}
} -returnCodes error -result {sa_offset: 1 offset samples, need two or more}

test sigma-3 {distinct samples give the sample sigma} -body {
    format %.4f [expr {1000 * [sa_offset::sigma_of {0.001 0.003 -0.002}]}]
} -result 2.5166

test compare-1 {a prediction 39% above or below the bench passes, 41% fails} -body {
    lmap predicted {0.00139 0.00061 0.00141 0.00059} {lindex [sa_offset::compare $predicted 0.001 0.40] 0}
} -result {1 1 0 0}

test compare-2 {a factor of 2 either way fails the second method's limit} -body {
    lmap predicted {0.002 0.0005} {lindex [sa_offset::compare $predicted 0.001 $sa_offset::second_limit] 0}
} -result {0 0}

test compare-3 {a sigma of zero or a garbled one fails} -body {
    list [catch {sa_offset::compare 0 0.001 0.4}] [catch {sa_offset::compare 0.001 x 0.4}]
} -result {1 1}

test deck-1 {the deck takes the corner's mismatch section, supply and temperature} -body {
    set text [sa_offset::deck $root ss_hot [file join $root cells sense_amp.spice]]
    list [regexp {\.lib cornerMOSlv.lib mos_ss_mismatch} $text] [regexp {\.temp 125} $text] \
        [regexp {\.param vdd=1.08} $text] [regexp {offset_mv} $text]
} -result {1 1 1 1}

# Figures of the bench after a previous decision of each sign
set figures_log "offset_after_high_mv = -1.5\noffset_after_low_mv = 2.25\noffset_history_mv = -3.75\noffset_mv = 2.25\noffset_longest_run_ns = 4.1\n"

# Return a figure of a dict in mV, rounded to the bisection's step
proc in_mv {figures key} {
    return [format %.4f [expr {1000 * [dict get $figures $key]}]]
}

test figures-1 {a log gives the four figures in V} -body {
    set figures [sa_offset::read_figures $figures_log]
    lmap key {after_high after_low history offset} {in_mv $figures $key}
} -result {-1.5000 2.2500 -3.7500 2.2500}

test figures-2 {a log without the history fails} -body {
    sa_offset::read_figures [string map {"offset_history_mv = -3.75\n" ""} $figures_log]
} -returnCodes error -match glob -result {sa_offset: figures: 0 values of offset_history_mv*}

test figures-3 {a garbled or nan offset after a low decision fails} -body {
    list [catch {sa_offset::read_figures [string map {"= 2.25\noffset_history" "= 2.2.5\noffset_history"} $figures_log]} one] \
        $one [catch {sa_offset::read_figures [string map {"= 2.25\noffset_history" "= nan\noffset_history"} $figures_log]}]
} -result {1 {sa_offset: figures: offset_after_low_mv is '2.2.5', not a number} 1}

test figures-4 {a figure printed twice fails} -body {
    sa_offset::read_figures "$figures_log\noffset_after_high_mv = -1.5\n"
} -returnCodes error -result {sa_offset: figures: 2 values of offset_after_high_mv in the log, expected 1}

test figures-5 {read_offset still takes offset_mv from such a log} -body {
    format %.6f [sa_offset::read_offset $figures_log]
} -result 0.002250

# Stand-in comparator whose threshold follows its previous decision
set standin [file join $root tests cases sense_amp_history.spice]
set folder [file join $root build tests sa_offset]

# Run the bench on the stand-in with thresholds in mV after a high and a low decision
proc standin_figures {name after_high after_low} {
    global root standin folder
    puts "sa_offset: offset bench on the stand-in, thresholds $after_high mV after high, $after_low mV after low"
    set extra [list ".param threshold_after_high=${after_high}m threshold_after_low=${after_low}m"]
    return [sa_offset::run_once $root tt $standin "" [file join $folder $name] $extra]
}

# The bisection's middles lie on a grid of 0.0625 mV, so each figure
# must come within that of the stand-in's threshold
proc near {figures key expected} {
    set value [expr {1000 * [dict get $figures $key]}]
    if {abs($value - $expected) <= 0.0625} {
        return 1
    }
    return "$key $value mV, expected $expected mV"
}

test bench-1 {a farther threshold after a high decision is the offset} -body {
    set figures [standin_figures farther_high 6.03 -2.01]
    list [near $figures after_high 6.03] [near $figures after_low -2.01] [near $figures history 8.04] \
        [near $figures offset 6.03]
} -result {1 1 1 1}

test bench-2 {swapped, the threshold after a low decision is the offset} -body {
    set figures [standin_figures farther_low -2.01 6.03]
    list [near $figures after_high -2.01] [near $figures after_low 6.03] [near $figures history -8.04] \
        [near $figures offset 6.03]
} -result {1 1 1 1}

test bench-3 {a negative farther threshold after a low decision is the offset} -body {
    set figures [standin_figures negative_low 3.02 -9.04]
    list [near $figures history 12.06] [near $figures offset -9.04]
} -result {1 1}

test bench-4 {swapped, a negative farther threshold after a high decision is the offset} -body {
    set figures [standin_figures negative_high -9.04 3.02]
    list [near $figures history -12.06] [near $figures offset -9.04]
} -result {1 1}

test bench-5 {thresholds 0.06 mV apart, in both orders, give the farther one} -body {
    set first [standin_figures close_high -5.09 5.03]
    set second [standin_figures close_low 5.03 -5.09]
    list [near $first offset -5.09] [near $second offset -5.09]
} -result {1 1}

test bench-6 {a stand-in without history gives zero history} -body {
    set figures [standin_figures no_history 2.51 2.51]
    list [dict get $figures history] [near $figures offset 2.51]
} -result {0.0 1}

test bench-7 {a threshold beyond the range gives the range's end, which read_offset refuses} -body {
    standin_figures beyond_range 130 130
    set channel [open [file join $folder beyond_range offset.out]]
    set log [read $channel]
    close $channel
    sa_offset::read_offset $log
} -returnCodes error -result {sa_offset: offset_mv is 127.969, at the end of the bench's range}

test bench-8 {a stand-in that cannot make the previous decision fails the run} -body {
    set failed [catch {standin_figures no_previous 500 500} message]
    set channel [open [file join $folder no_previous offset.out]]
    set log [read $channel]
    close $channel
    list $failed [string match {ngspice failed on *} $message] [regexp {the previous decision did not finish} $log]
} -result {1 1 1}

# The first signed-off amplifier, whose reset does not finish in 1 ns
# At sf_cold with seed 201 both bisections on its schematic ended at the
# range's ends, -127.969 mV after a high decision and +127.969 mV after a
# low one, a history of -255.938 mV, the most that the bench can show. The
# bound of 128 mV, half of that, still needs the threshold after one of
# the two decisions to lie beyond the range. On the read path's longer
# SAE-low time its extracted cell moved by 23.1 mV.
test history-1 {the offset bench sees the first amplifier's history at sf_cold} -body {
    puts "sa_offset: offset bench on the first signed-off amplifier at sf_cold, seed 201"
    set figures [sa_offset::run_once $root sf_cold [file join $root tests cases sense_amp_first.spice] 201 \
                     [file join $folder first_sf_cold]]
    set history [expr {1000 * [dict get $figures history]}]
    puts [format "sa_offset: after high %.3f mV, after low %.3f mV, history %.3f mV" \
              [expr {1000 * [dict get $figures after_high]}] [expr {1000 * [dict get $figures after_low]}] $history]
    expr {abs($history) >= 128 ? 1 : "history $history mV, under 128 mV"}
} -result 1

cleanupTests
