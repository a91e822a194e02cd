# Sense amplifier offset by Monte Carlo

set sa_offset_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sa_offset_root scripts spice.tcl]
source [file join $sa_offset_root scripts figures.tcl]
package require md5

namespace eval sa_offset {
    # Seeds of the 40-run Monte Carlo, apart from the extraction's and the pair invariant's
    variable seeds {}
    for {set seed 201} {$seed <= 240} {incr seed} {
        lappend seeds $seed
    }

    # The second method must agree within 40%, so that a factor of 2 either way fails
    variable second_limit 0.40
}

# Return the deck of the offset bench for a netlist at a corner
proc sa_offset::deck {root corner netlist} {
    return [bench_deck $root offset $netlist $corner _mismatch]
}

# Return the deck of a signoff bench of the cell on a netlist at a corner,
# with the kit's models of a library that may carry a suffix
proc sa_offset::bench_deck {root bench netlist corner {library ""}} {
    lassign [corners::get $corner] process vdd temp
    return [join [list "* sense_amp $bench at $corner" ".lib cornerMOSlv.lib mos_$process$library" ".temp $temp" \
                      ".param vdd=$vdd" ".include [file normalize $netlist]" \
                      [spice::bench_body [file join $root benches $bench.sp]] ".end"] \n]
}

# Return the offset in V of one bench log, failing on a missing or bad figure
proc sa_offset::read_offset {log} {
    if {[catch {figures::log_figure $log offset_mv} value]} {
        error "sa_offset: $value"
    }
    # Tcl takes nan and inf for doubles, and ngspice prints them
    if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "sa_offset: offset_mv is '$value', not a number"
    }
    if {abs($value) >= 127.9} {
        error "sa_offset: offset_mv is $value, at the end of the bench's range"
    }
    return [expr {$value * 1e-3}]
}

# Return the offset bench's four figures of one log in V, as a dict of
# after_high, after_low, history and offset; fail on a missing or bad one
proc sa_offset::read_figures {log} {
    set result {}
    foreach {key name} {after_high offset_after_high_mv after_low offset_after_low_mv
                        history offset_history_mv offset offset_mv} {
        if {[catch {figures::log_figure $log $name} value]} {
            error "sa_offset: $value"
        }
        dict set result $key [expr {$value * 1e-3}]
    }
    return $result
}

# Run the offset bench once on a netlist at a corner and return its figures
# Lines in extra go into the deck after its title, as a stand-in's parameters.
proc sa_offset::run_once {root corner netlist seed folder {extra {}}} {
    set lines [split [deck $root $corner $netlist] \n]
    set text [join [linsert $lines 1 {*}$extra] \n]
    set log [icsize::ngspice $folder offset $text $seed]
    return [read_figures $log]
}

# Return the sample sigma, failing unless three in four samples are distinct
# The bisection leaves each offset on a grid of 0.0625 mV, so at a sigma of
# a few mV some of 40 samples share a value; seeds that did not reach the
# mismatch models give one value for all.
proc sa_offset::sigma_of {samples} {
    if {[llength $samples] < 2} {
        error "sa_offset: [llength $samples] offset samples, need two or more"
    }
    foreach sample $samples {
        if {![string is double -strict $sample]} {
            error "sa_offset: offset sample '$sample' is not a number"
        }
    }
    set distinct [llength [lsort -unique -real $samples]]
    if {4 * $distinct < 3 * [llength $samples]} {
        error "sa_offset: only $distinct of [llength $samples] offset samples differ; the seeds did not reach the mismatch models"
    }
    return [icsize::sigma $samples]
}

# Return the text kept in a cache file, or evaluate a script in the
# caller and keep what it returns
proc sa_offset::kept {cache label script} {
    if {[file readable $cache]} {
        set channel [open $cache]
        set value [string trim [read $channel]]
        close $channel
        puts "$label kept from $cache"
        return $value
    }
    set value [uplevel 1 $script]
    file mkdir [file dirname $cache]
    set channel [open $cache w]
    puts $channel $value
    close $channel
    return $value
}

# Return the offsets in V of one netlist at a corner, one a seed
# The samples are kept in build/sa_offset and used again while the deck
# and the seeds are unchanged.
proc sa_offset::samples {root corner netlist seeds label} {
    set text [deck $root $corner $netlist]
    set key [string tolower [md5::md5 -hex "$text\n$seeds"]]
    set folder [file join $root build sa_offset $label $corner]
    return [kept [file join $folder samples_$key.txt] "sa_offset: $label at $corner, [llength $seeds] samples" {

        # Run each seed in its own folder
        set started [clock milliseconds]
        set samples {}
        foreach seed $seeds {
            set log [icsize::ngspice [file join $folder seed$seed] offset $text $seed]
            lappend samples [read_offset $log]
            if {[llength $samples] % 10 == 0} {
                puts [format "sa_offset: %s at %s, %d of %d samples, %.1f s" $label $corner [llength $samples] \
                          [llength $seeds] [expr {([clock milliseconds] - $started) / 1000.0}]]
            }
        }
        set samples
    }]
}

# Return {sigma mean} in V of the offset bench's Monte Carlo on a netlist
proc sa_offset::bench {root corner netlist label} {
    variable seeds
    set samples [samples $root $corner $netlist $seeds $label]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    return [list [sigma_of $samples] $mean]
}

# Return the evaluated sheet of the sense amplifier at a corner
proc sa_offset::sheet {root corner} {
    set record [file join $root tech sg13g2_lv_$corner.tcl]
    set state [icsize::read_sheet [file join $root sheets sense_amp.tcl] $record]
    return [icsize::evaluate_sheet $state]
}

# Return a sheet figure in SI units
proc sa_offset::figure {result name} {
    if {![dict exists $result figures $name]} {
        error "sa_offset: the sheet has no figure $name"
    }
    return [lindex [dict get $result figures $name] 1]
}

# Return the second method's sigma: a 40-run Monte Carlo of the pair alone,
# at the sheet's width, length and current, with the sheet's latch and
# rest terms
proc sa_offset::second_method {root result} {
    variable seeds
    lassign [corners::get tt] process vdd temp
    set pair [dict get $result devices M1]
    set case [list nmos [dict get $pair W] [dict get $pair L] [dict get $pair ID]]
    set folder [file join $root build sa_offset pair]
    set pair_sigma [lindex [icsize::run_mismatch $folder pair $process $vdd $temp [lindex $seeds 0] \
                                [llength $seeds] [list $case]] 0]
    set latch_n [figure $result offset_latch_n]
    set latch_p [figure $result offset_latch_p]
    set rest [figure $result offset_rest]
    return [list [expr {sqrt($pair_sigma ** 2 + $latch_n ** 2 + $latch_p ** 2 + $rest ** 2)}] $pair_sigma]
}

# Return {passed error} of a prediction against the bench's sigma and a relative limit
proc sa_offset::compare {predicted simulated limit} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sa_offset: '$value' is not a sigma above zero"
        }
    }
    set error [figures::relative $predicted $simulated]
    return [list [expr {abs($error) <= $limit}] $error]
}
