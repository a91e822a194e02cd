# Sense amplifier offset-speed front

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sa_offset.tcl]

namespace eval sa_front {
    variable jobs 7

    # Seeds of each sigma, and of the one-group-at-a-time shares
    variable seeds {}
    for {set seed 201} {$seed <= 232} {incr seed} {
        lappend seeds $seed
    }
    variable group_seeds [lrange $seeds 0 15]

    # Device groups by instance name; every other instance is the rest
    variable groups {pair {M1 M2} latch_n {M3 M4} latch_p {M5 M6}}

    # Sizings: tag, words, and rows changed from the sheet, each row as
    # finger width and length in um and the finger count
    variable sizings {
        sheet "the sheet: tail 2/0.13, pair 4 x 3/0.25, latch n 2 x 5/0.35, latch p 2 x 2/0.25, reset 2/0.35 and 2/0.25, equalisers 2/0.35 and 2/0.5" {}
        tail_1.2 "tail switch 1.2/0.13" {MT {1.2 0.13 1}}
        tail_1.6 "tail switch 1.6/0.13" {MT {1.6 0.13 1}}
        tail_2.4 "tail switch 2.4/0.13" {MT {2.4 0.13 1}}
        tail_l0.25 "weaker tail device 2.4/0.25" {MT {2.4 0.25 1}}
        pair_l0.35 "pair 4 x 2.14/0.35, same area" {M1 {2.14 0.35 4}}
        latch_n_3x2 "latch n 2 x 3/0.35" {M3 {3 0.35 2}}
        latch_n_l0.5 "latch n 2 x 5/0.5" {M3 {5 0.5 2}}
        latch_n_3x4 "latch n 4 x 3/0.35" {M3 {3 0.35 4}}
        latch_p_1.5 "latch p 2 x 1.5/0.25" {M5 {1.5 0.25 2}}
        latch_p_3 "latch p 2 x 3/0.25" {M5 {3 0.25 2}}
        reset_1_l0.13 "reset and equalisers 1/0.13" {M7 {1 0.13 1} M9 {1 0.13 1} ME {1 0.13 1} MF {1 0.13 1}}
        reset_2_l0.13 "reset and equalisers 2/0.13" {M7 {2 0.13 1} M9 {2 0.13 1} ME {2 0.13 1} MF {2 0.13 1}}
        reset_2_l0.35 "reset and equalisers 2/0.35" {M7 {2 0.35 1} M9 {2 0.35 1} ME {2 0.35 1} MF {2 0.35 1}}
        reset_2_l0.5 "reset and equalisers 2/0.5" {M7 {2 0.5 1} M9 {2 0.5 1} ME {2 0.5 1} MF {2 0.5 1}}
        reset_1.5 "reset and equalisers 1.5/0.35" {M7 {1.5 0.35 1} M9 {1.5 0.35 1} ME {1.5 0.35 1} MF {1.5 0.35 1}}
        output_small "inverters 0.3 and 0.6 um" {MIN {0.3 0.13 1} MIP {0.6 0.13 1}}
    }

    # Sizing that the sheet draws
    variable chosen sheet

    # Reset row: OP, ON, FP and FN within this of VDD after the SAE-low
    # time at ss_hot, where the pMOS switches are weakest
    variable reset_limit 10
}

# Return the params of the sheet at tt with some rows reshaped
proc sa_front::params {root changes} {
    set record [file join $root tech sg13g2_lv_tt.tcl]
    set result [icsize::evaluate_sheet [icsize::read_sheet [file join $root sheets sense_amp.tcl] $record]]
    set params [icsize::params $result]
    foreach {row shape} $changes {
        if {![dict exists $params $row]} {
            error "sa_front: the sheet has no row $row"
        }
        if {[llength $shape] != 3} {
            error "sa_front: row $row has shape '$shape', not finger width, length and fingers"
        }
        lassign $shape finger length fingers
        foreach value [list $finger $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "sa_front: row $row has '$value' where a size in um belongs"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "sa_front: row $row has '$fingers' fingers"
        }
        dict set params $row W [expr {$finger * $fingers * 1e-6}]
        dict set params $row L [expr {$length * 1e-6}]
        dict set params $row fingers $fingers

        # Keep the pair's state row in the pair's shape
        if {$row eq "M1" && [dict exists $params M1D]} {
            dict set params M1D [dict get $params M1]
        }
    }
    return $params
}

# Write a sizing's netlist with the product's writer and return its path
proc sa_front::netlist {root tag changes} {
    set folder [file join $root build sa_front $tag]
    file mkdir $folder
    set path [file join $folder params.tcl]
    set channel [open $path w]
    puts $channel "# Device sizes of sizing $tag, written by scripts/sa_front.tcl"
    dict for {row entry} [params $root $changes] {
        puts $channel [list $row $entry]
    }
    close $channel
    set netlist [file join $folder sense_amp.spice]
    if {[catch {exec python3 [file join $root cells sense_amp.py] $path > $netlist 2>@1} message]} {
        error "sa_front: the writer refused sizing $tag: $message"
    }
    return $netlist
}

# Return a netlist with the mismatch models off outside one group
proc sa_front::group_netlist {netlist group} {
    variable groups
    if {$group ne "rest" && ![dict exists $groups $group]} {
        error "sa_front: no group $group"
    }
    set members [expr {$group eq "rest" ? {} : [dict get $groups $group]}]
    set others [concat {*}[dict values $groups]]
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set marked 0
    set result {}
    foreach line $lines {
        if {[regexp {^X(M\d+)(_\d+)? } $line -> device]} {
            set inside [expr {$group eq "rest" ? $device ni $others : $device in $members}]
        } elseif {[regexp {^X(\S+) } $line -> device]} {
            set inside [expr {$group eq "rest"}]
        } else {
            lappend result $line
            continue
        }
        if {$inside} {
            incr marked
        } else {
            append line " mm_ok=0"
        }
        lappend result $line
    }
    if {!$marked} {
        error "sa_front: group $group has no device in $netlist"
    }
    set path "[file rootname $netlist]_$group.spice"
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
    return $path
}

# Return {sigma mean} in mV of offsets in V
proc sa_front::statistics {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
    return [list [expr {1000 * [sa_offset::sigma_of $samples]}] [expr {1000 * $mean}]]
}

# Return the sigma in mV of one group's offsets in V
# A group with little mismatch of its own leaves many samples on the same
# 0.0625 mV step of the bisection, so the test that the seeds reached the
# models asks only for a quarter of them to differ.
proc sa_front::share {samples} {
    if {[llength $samples] < 2} {
        error "sa_front: [llength $samples] offset samples in a group, need two or more"
    }
    set distinct [llength [lsort -unique -real $samples]]
    if {4 * $distinct < [llength $samples]} {
        error "sa_front: only $distinct of [llength $samples] offset samples of a group differ; the seeds did not reach the mismatch models"
    }
    return [expr {1000 * [icsize::sigma $samples]}]
}

# Return the figures of one sizing, kept in build/sa_front while its
# netlist, the benches and the seeds are unchanged
proc sa_front::measure {root tag netlist} {
    variable seeds
    variable group_seeds
    set text ""
    foreach path [list $netlist {*}[lmap bench {offset sa_resolve sa_input_cap} {file join $root benches $bench.sp}]] {
        set channel [open $path]
        append text [read $channel]
        close $channel
    }
    set key [string tolower [md5::md5 -hex "$text\n$seeds\n$group_seeds"]]
    set cache [file join $root build sa_front $tag figures_$key.txt]
    return [sa_offset::kept $cache "sa_front:   $tag's figures" {run_benches $root $tag $netlist}]
}

# Run every bench of one sizing and return its figures
proc sa_front::run_benches {root tag netlist} {
    variable jobs
    variable seeds
    variable group_seeds
    variable groups
    set folder [file join $root build sa_front $tag]

    # Gather the runs: sigma at two corners, shares at tt, then speed and load
    set runs {}
    set labels {}
    foreach corner {tt fs_hot} {
        set text [sa_offset::deck $root $corner $netlist]
        foreach seed $seeds {
            lappend runs [list [file join $folder $corner seed$seed] offset $text $seed]
            lappend labels [list offset $corner]
        }
    }
    foreach group [concat [dict keys $groups] rest] {
        set text [sa_offset::deck $root tt [group_netlist $netlist $group]]
        foreach seed $group_seeds {
            lappend runs [list [file join $folder group_$group seed$seed] offset $text $seed]
            lappend labels [list group $group]
        }
    }
    lappend runs [list [file join $folder resolve] resolve [sa_offset::bench_deck $root sa_resolve $netlist ss_hot] ""]
    lappend labels resolve
    lappend runs [list [file join $folder input_cap] input_cap [sa_offset::bench_deck $root sa_input_cap $netlist tt] ""]
    lappend labels input_cap

    # Run them and sort the figures
    set started [clock milliseconds]
    set logs [icsize::ngspice_batch $runs $jobs]
    set offsets [dict create]
    set figures [dict create]
    foreach label $labels log $logs {
        switch -- [lindex $label 0] {
            offset - group {
                dict lappend offsets $label [sa_offset::read_offset $log]
            }
            resolve {
                dict set figures sae_to_dout_ps [figures::log_figure $log sae_to_dout_ps]
                dict set figures resolve_ps [figures::log_figure $log resolve_ps]
            }
            input_cap {
                dict set figures input_cap_ff [figures::log_figure $log input_cap_inp_ff]
            }
        }
    }
    foreach corner {tt fs_hot} {
        lassign [statistics [dict get $offsets [list offset $corner]]] sigma mean
        dict set figures sigma_$corner $sigma
        dict set figures mean_$corner $mean
    }
    foreach group [concat [dict keys $groups] rest] {
        dict set figures share_$group [share [dict get $offsets [list group $group]]]
    }
    dict set figures seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $figures
}

# Return the reset bench's figure in mV of a netlist at ss_hot
proc sa_front::reset_figure {root tag netlist} {
    set log [icsize::ngspice [file join $root build sa_front $tag reset] reset \
                 [sa_offset::bench_deck $root sa_reset $netlist ss_hot]]
    return [figures::log_figure $log reset_mv]
}

# Tell whether a sizing meets the reset row
proc sa_front::resets {figures} {
    variable reset_limit
    if {![dict exists $figures reset_mv]} {
        error "sa_front: a sizing has no reset figure"
    }
    set value [dict get $figures reset_mv]
    if {![string is double -strict $value]} {
        error "sa_front: reset figure '$value' is not a number"
    }
    return [expr {$value <= $reset_limit}]
}

# Return the pair's summed W L in um2 from a netlist
proc sa_front::pair_area {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set area 0
    foreach {-> width length} [regexp -all -inline -line {^XM[12](?:_\d+)? \S+ IN[PN] .* w=([0-9.]+)u l=([0-9.]+)u} $text] {
        set area [expr {$area + $width * $length}]
    }
    if {$area <= 0} {
        error "sa_front: no pair on INP and INN in $netlist"
    }
    return $area
}

# Tell whether a point lies on the front: no other point is both faster and lower
proc sa_front::on_front {points tag} {
    lassign [dict get $points $tag] speed sigma
    dict for {other point} $points {
        lassign $point other_speed other_sigma
        if {$other ne $tag && $other_speed <= $speed && $other_sigma <= $sigma
            && ($other_speed < $speed || $other_sigma < $sigma)} {
            return 0
        }
    }
    return 1
}

# Draw sigma against SAE to DOUT with the chosen point marked
proc sa_front::picture {root data chosen output} {
    set script [file join [file dirname $data] front.gnuplot]
    set channel [open $script w]
    puts $channel [join [list \
        "set terminal pngcairo size 800,560 noenhanced" \
        "set output '$output'" \
        "set xlabel 'SAE to DOUT at ss_hot, 60 mV (ps)'" \
        "set ylabel 'offset sigma, worse of tt and fs_hot (mV)'" \
        "set grid" \
        "set key top right" \
        "plot '$data' using 2:(\$5 > 0 ? \$3 : 1/0) with points pointtype 7 title 'sizings that reset in 1 ns', \\" \
        "     '$data' using 2:(\$5 > 0 ? 1/0 : \$3) with points pointtype 2 title 'sizings that do not', \\" \
        "     '$data' using 2:(\$4 > 0 ? \$3 : 1/0) with points pointtype 6 pointsize 2.5 title 'front', \\" \
        "     '$data' using 2:(stringcolumn(1) eq '$chosen' ? \$3 : 1/0) with points pointtype 5 pointsize 2 title 'chosen: $chosen', \\" \
        "     7 with lines dashtype 2 title 'design target 7 mV'"] \n]
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "sa_front: gnuplot failed: $message"
    }
}

proc sa_front::run {root arguments} {
    variable sizings
    variable chosen
    variable reset_limit
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/sa_front.tcl ?TAG?
  Runs the offset bench with 32 seeds at tt and fs_hot, one group at a
  time with 16 seeds at tt, the resolution and reset benches at ss_hot and
  the input capacitance bench at tt on each sizing of the study, or on
  one, and draws doc/sa_front.png."
    }
    set started [clock milliseconds]
    set results [dict create]
    set points [dict create]
    foreach {tag words changes} $sizings {
        if {[llength $arguments] && $tag ne [lindex $arguments 0]} {
            continue
        }
        puts "sa_front: $tag, $words"
        set netlist [netlist $root $tag $changes]
        set figures [measure $root $tag $netlist]
        dict set figures area [pair_area $netlist]
        dict set figures reset_mv [reset_figure $root $tag $netlist]
        dict set results $tag $figures
        set worst [expr {max([dict get $figures sigma_tt], [dict get $figures sigma_fs_hot])}]

        # Only a sizing that resets in time may stand on the front
        if {[resets $figures]} {
            dict set points $tag [list [dict get $figures sae_to_dout_ps] $worst]
        }
        puts [format "sa_front:   %.0f ps to DOUT, sigma %.2f mV at tt and %.2f mV at fs_hot, reset %.1f mV at ss_hot, %.1f s" \
                  [dict get $figures sae_to_dout_ps] [dict get $figures sigma_tt] [dict get $figures sigma_fs_hot] \
                  [dict get $figures reset_mv] [dict get $figures seconds]]
    }
    if {![dict size $results]} {
        error "sa_front: no sizing [lindex $arguments 0]"
    }

    # Print the table and mark the front
    set data [file join $root build sa_front front.dat]
    set channel [open $data w]
    puts [format "sa_front: %-14s %5s %7s %7s %7s %7s %7s %6s %6s %6s %6s %6s %6s %s" tag um2 "tt" "mean" "fs_hot" \
              "mean" "DOUT" "Cin" reset pair "n" "p" rest front]
    dict for {tag figures} $results {
        set worst [expr {max([dict get $figures sigma_tt], [dict get $figures sigma_fs_hot])}]
        set front [expr {[dict exists $points $tag] ? [on_front $points $tag] : 0}]
        puts $channel [format "%s %.1f %.3f %d %d" $tag [dict get $figures sae_to_dout_ps] $worst $front [resets $figures]]
        puts [format "sa_front: %-14s %5.2f %7.2f %+7.2f %7.2f %+7.2f %7.0f %6.1f %6.1f %6.2f %6.2f %6.2f %6.2f %s" $tag \
                  [dict get $figures area] [dict get $figures sigma_tt] [dict get $figures mean_tt] \
                  [dict get $figures sigma_fs_hot] [dict get $figures mean_fs_hot] [dict get $figures sae_to_dout_ps] \
                  [dict get $figures input_cap_ff] [dict get $figures reset_mv] \
                  [dict get $figures share_pair] [dict get $figures share_latch_n] \
                  [dict get $figures share_latch_p] [dict get $figures share_rest] [expr {$front ? "yes" : ""}]]
    }
    close $channel
    puts "sa_front: sigma of 32 seeds (201 to 232) in mV, shares of 16 seeds (201 to 216) at tt, SAE to DOUT at ss_hot in ps, Cin at tt in fF, reset at ss_hot in mV; the front holds only sizings that reset within $reset_limit mV"
    if {![llength $arguments]} {
        if {![dict exists $results $chosen]} {
            error "sa_front: the chosen sizing '$chosen' is not in the study"
        }
        picture $root $data $chosen [file join $root doc sa_front.png]
        puts "sa_front: drew doc/sa_front.png, chosen $chosen"
    }
    puts [format "sa_front: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sa_front::run $root $argv} message]} {
        puts stderr "sa_front: $message"
        exit 1
    }
}
