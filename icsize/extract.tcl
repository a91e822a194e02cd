# Technology extraction from the kit's models

# Set the bins, sweeps and fit ranges
namespace eval icsize {
    variable kit ihp-sg13g2
    variable bin_lengths {0.13e-6 0.25e-6 0.5e-6 1e-6 2e-6}
    variable sweep_width 5e-6
    variable sweep_step 0.002
    variable mismatch_areas {{0.5e-6 0.5e-6} {2e-6 2e-6}}
    variable mismatch_ic {1 10}
    # Pair in strong inversion, where the sense amplifier's pair works
    variable mismatch_strong {2e-6 2e-6 80}
    variable mismatch_runs 40
    variable extraction_seed 1
    variable ecrit_range {1e5 1e8}
    variable theta_range {0.0 2.0}
    variable dl_range {-40 60}
    variable vsb_steps {0.1 0.2 0.3 0.4 0.5 0.6}
    variable body_gamma_range {0.0 1.5}
    variable phi0_range {0.3 1.5}
    variable icx_range {0.01 100}
    variable excess_ic {0.01 10}
}

# Tell whether a program is on PATH, looking afresh each time
proc icsize::on_path {program} {
    foreach folder [split $::env(PATH) :] {
        set path [file join $folder $program]
        if {$folder ne "" && [file isfile $path] && [file executable $path]} {
            return 1
        }
    }
    return 0
}

# Write one deck and the kit's .spiceinit into a folder
proc icsize::ngspice_prepare {folder name text {seed ""}} {
    variable kit
    if {![on_path ngspice]} {
        error "ngspice is not on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "$init not found"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]

    # The seed goes in as an option under the title line; ngspice ignores
    # rndseed set in .spiceinit for agauss in the kit's mismatch models.
    if {$seed ne ""} {
        set lines [split $text \n]
        set text [join [linsert $lines 1 ".option seed=$seed"] \n]
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set ::env(PDK) $kit
}

# Return the log of a finished run; fail on its status or any error line
proc icsize::ngspice_log {folder name status message} {
    set path [file join $folder $name.out]
    if {![file readable $path]} {
        error "ngspice left no log in $path"
    }
    set channel [open $path]
    set log [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on [file join $folder $name.sp]: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error[:!]|failed!|no such vector|is not available|iteration limit|timestep too small} $line]} {
            error "ngspice: [file join $folder $name.sp]: [string trim $line]"
        }
    }
    return $log
}

# Run one deck with ngspice in a folder and return its log
proc icsize::ngspice {folder name text {seed ""}} {
    ngspice_prepare $folder $name $text $seed
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.out} message]
    cd $here
    return [ngspice_log $folder $name $status $message]
}

# Run decks some at a time and return their logs in order
# Each job is {folder name text seed}. A failed run fails the batch once
# every started run has ended.
proc icsize::ngspice_batch {jobs limit} {
    if {![string is integer -strict $limit] || $limit < 1} {
        error "ngspice_batch: job limit '$limit' is not a whole number above zero"
    }
    set waiting {}
    set index 0
    foreach job $jobs {
        lassign $job folder name text seed
        ngspice_prepare $folder $name $text $seed
        lappend waiting [list $index $folder $name]
        incr index
    }
    set logs [lrepeat $index {}]
    set running {}
    set failure ""
    while {[llength $waiting] || [llength $running]} {

        # Start runs up to the limit
        while {[llength $waiting] && [llength $running] < $limit && $failure eq ""} {
            set waiting [lassign $waiting job]
            lassign $job index folder name
            set command [list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.out" 2>&1} sh $folder $name]
            lappend running [list $index $folder $name [open |$command r]]
        }
        if {![llength $running]} {
            break
        }

        # Wait for the oldest run
        set running [lassign $running job]
        lassign $job index folder name channel
        read $channel
        set status [catch {close $channel} message]
        if {[catch {ngspice_log $folder $name $status $message} log]} {
            if {$failure eq ""} {
                set failure $log
            }
            continue
        }
        lset logs $index $log
    }
    if {$failure ne ""} {
        error $failure
    }
    return $logs
}

# Return the integers from first to last
proc icsize::range {first last} {
    set result {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend result $k
    }
    return $result
}

# Return the columns of a wrdata file written with wr_singlescale and wr_vecnames
proc icsize::read_table {path expected {rows 1}} {
    if {![file readable $path] || [file size $path] == 0} {
        error "$path: no simulation output"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [string tolower [lindex $lines 0]]
    if {[llength $names] != $expected} {
        error "$path: [llength $names] columns, expected $expected"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $expected} {
            error "$path: unparsed line '$line'"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < $rows} {
        error "$path: [llength [dict get $columns [lindex $names 0]]] rows, expected at least $rows"
    }
    return $columns
}

# Return the model lines of a corner, nominal or with mismatch
proc icsize::model_lines {process temp {mismatch 0}} {
    set section mos_$process[expr {$mismatch ? "_mismatch" : ""}]
    return [list ".lib cornerMOSlv.lib $section" ".temp $temp"]
}

# Return {lines currents} of nmos and pmos devices swept by one gate source
# Vg sweeps VGS of the nmos devices and VSG of the pmos ones, at VDS = VDD/2.
# With a VSB above zero the bulk sits VSB below the nmos sources and above
# the pmos ones; the gate sources are shared, so call this with a VSB
# above zero after one call with none.
proc icsize::sweep_devices {vdd width lengths {vsb 0}} {
    set vds [expr {$vdd / 2}]
    set lines {}
    set nbulk 0
    set pbulk vdd
    if {$vsb == 0} {
        lappend lines "Vdd vdd 0 $vdd" "Vg g 0 0" "Egp gp 0 vdd g 1"
    } else {
        set nbulk bn[vsb_tag $vsb]
        set pbulk bp[vsb_tag $vsb]
        lappend lines "V$nbulk $nbulk 0 [expr {-$vsb}]" "V$pbulk $pbulk 0 [expr {$vdd + $vsb}]"
    }
    set currents {}
    foreach length $lengths {
        set tag [length_tag $length $vsb]
        set w [format %.4gu [expr {$width * 1e6}]]
        set l [format %.4gu [expr {$length * 1e6}]]
        lappend lines "Vdn$tag dn$tag 0 $vds" "Xn$tag dn$tag g 0 $nbulk sg13_lv_nmos w=$w l=$l ng=1"
        lappend lines "Vdp$tag dp$tag 0 $vds" "Xp$tag dp$tag gp vdd $pbulk sg13_lv_pmos w=$w l=$l ng=1"
        lappend currents "i(Vdn$tag)" "i(Vdp$tag)"
    }
    return [list $lines $currents]
}

# Return the tag of a VSB in mV, as v300 for 0.3 V
proc icsize::vsb_tag {vsb} {
    return v[format %.0f [expr {$vsb * 1000}]]
}

# Return the tag of a swept device of one length and VSB
proc icsize::length_tag {length vsb} {
    set tag [format %.0f [expr {$length * 1e9}]]
    if {$vsb != 0} {
        append tag [vsb_tag $vsb]
    }
    return $tag
}

# Return the name of the swept current of one type, length and VSB
proc icsize::sweep_current {type length {vsb 0}} {
    set tag [length_tag $length $vsb]
    return [expr {$type eq "nmos" ? "i(vdn$tag)" : "i(vdp$tag)"}]
}

# Write and run the nominal sweeps: gm/ID against VGS, gate capacitance, noise
proc icsize::run_nominal {folder process vdd temp} {
    variable bin_lengths
    variable sweep_width
    variable sweep_step
    variable vsb_steps
    lassign [sweep_devices $vdd $sweep_width $bin_lengths] devices currents
    set lines [list "* icsize extraction sweeps" {*}[model_lines $process $temp] {*}$devices]

    # The same devices with the bulk reverse-biased, for the body effect
    foreach vsb $vsb_steps {
        lassign [sweep_devices $vdd $sweep_width $bin_lengths $vsb] devices more
        lappend lines {*}$devices
        lappend currents {*}$more
    }

    # Gate capacitance in strong inversion at VDS = 0, two widths and two lengths
    set caps {}
    foreach type {n p} {
        foreach {w l} {2 1 4 1 2 2 4 2} {
            set tag $type${w}_$l
            if {$type eq "n"} {
                lappend lines "Vc$tag c$tag 0 dc $vdd ac 1" "Xc$tag 0 c$tag 0 0 sg13_lv_nmos w=${w}u l=${l}u ng=1"
            } else {
                lappend lines "Vc$tag c$tag vdd dc -$vdd ac 1" "Xc$tag vdd c$tag vdd vdd sg13_lv_pmos w=${w}u l=${l}u ng=1"
            }
            lappend caps "i(Vc$tag)"
        }
    }

    # Bias of the noise devices, for their gm, well inside saturation
    set vgn [expr {0.7 * $vdd}]
    lappend lines {*}[noise_devices $vdd $vgn]

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc Vg 0 $vdd $sweep_step" "wrdata sweep.dat [join $currents]"
    lappend lines "ac lin 1 1e6 1e6" "wrdata caps.dat [join [lmap c $caps {format imag(%s) $c}]]"
    lappend lines "dc Vgn [expr {$vgn - 0.001}] [expr {$vgn + 0.001}] 0.001" "wrdata noise_bias_n.dat i(Vdnn)"
    lappend lines "dc Vgp [expr {$vdd - $vgn - 0.001}] [expr {$vdd - $vgn + 0.001}] 0.001" "wrdata noise_bias_p.dat i(Vdpp)"
    lappend lines ".endc" ".end"
    ngspice $folder nominal [join $lines \n]

    # Each noise run in a deck of its own, so that its plot is the first.
    # At 100 MHz the drain noise is thermal; at 1 MHz flicker noise still
    # doubles it on the 5/2 devices.
    foreach {tag source} {n Vgn p Vgp} {
        set deck [list "* icsize drain noise" {*}[model_lines $process $temp] "Vdd vdd 0 $vdd" {*}[noise_devices $vdd $vgn]]
        lappend deck ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        lappend deck "noise v(o$tag$tag) $source lin 1 1e8 1e8" "setplot noise1" "wrdata noise_$tag.dat onoise_spectrum"
        lappend deck ".endc" ".end"
        ngspice $folder noise_$tag [join $deck \n]
    }
    return [list [read_table [file join $folder sweep.dat] [expr {1 + [llength $currents]}] 100] \
                [read_table [file join $folder caps.dat] [expr {1 + [llength $caps]}]]]
}

# Return the lines of the two long devices whose drain noise is measured
# Each drain current is copied into a noiseless 1 ohm resistor.
proc icsize::noise_devices {vdd vgn} {
    set vds $vdd
    return [list "Vgn gn 0 dc $vgn ac 1" "Vdnn dnn 0 $vds" "Xnn dnn gn 0 0 sg13_lv_nmos w=5u l=2u ng=1" \
                "Fnn 0 onn Vdnn 1" "Rnn onn 0 1 noisy=0" \
                "Vgp gpn 0 dc [expr {$vdd - $vgn}] ac 1" "Vdpp dpp 0 [expr {$vdd - $vds}]" "Xpp dpp gpn vdd vdd sg13_lv_pmos w=5u l=2u ng=1" \
                "Fpp 0 opp Vdpp 1" "Rpp opp 0 1 noisy=0"]
}

# Return gm/ID and ID per square against VGS magnitude from one swept current
proc icsize::gm_id_curve {vgs currents width length} {
    set result {}
    set count [llength $vgs]
    for {set index 1} {$index < $count - 1} {incr index} {
        set below [expr {abs([lindex $currents [expr {$index - 1}]])}]
        set above [expr {abs([lindex $currents [expr {$index + 1}]])}]
        set here [expr {abs([lindex $currents $index])}]
        if {$below <= 0 || $above <= 0 || $here <= 0} continue
        set step [expr {[lindex $vgs [expr {$index + 1}]] - [lindex $vgs [expr {$index - 1}]]}]
        set gm_id [expr {(log($above) - log($below)) / $step}]
        lappend result [list [lindex $vgs $index] [expr {$here / ($width / $length)}] $gm_id]
    }
    return $result
}

# Return the point of a curve where gm/ID falls through a value: {VGS ID/square}
proc icsize::crossing {curve target} {
    set peak [peak_index $curve]
    for {set index $peak} {$index < [llength $curve] - 1} {incr index} {
        lassign [lindex $curve $index] v0 i0 g0
        lassign [lindex $curve [expr {$index + 1}]] v1 i1 g1
        if {$g0 >= $target && $g1 < $target} {
            set fraction [expr {($g0 - $target) / ($g0 - $g1)}]
            return [list [expr {$v0 + $fraction * ($v1 - $v0)}] \
                        [expr {exp(log($i0) + $fraction * (log($i1) - log($i0)))}]]
        }
    }
    error "gm/ID never falls to $target"
}

proc icsize::peak_index {curve} {
    set best 0
    set index 0
    foreach point $curve {
        if {[lindex $point 2] > [lindex [lindex $curve $best] 2]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Return the model's gm/ID at an IC and VSB for a bin's terms, a length
# and the velocity terms
proc icsize::model_gm_id {ic bin UT leff ecrit theta {vsb 0}} {
    lassign [substrate_factor $bin $UT $leff $ecrit $theta $ic $vsb] n iccrit icn
    return [gm_id $n $UT [expr {$icn * (1 + $icn / $iccrit)}]]
}

# Return the model's VEFF at an IC and VSB for a bin's terms
proc icsize::model_veff {ic bin UT leff ecrit theta {vsb 0}} {
    lassign [substrate_factor $bin $UT $leff $ecrit $theta $ic $vsb] n iccrit icn
    return [veff $n $UT [expr {$icn * (1 + $icn / (4 * $iccrit))}]]
}

# Return the VGS magnitude at which a swept current reaches a value
proc icsize::vgs_at_current {vgs currents target} {
    set count [llength $vgs]
    for {set index 1} {$index < $count} {incr index} {
        set below [expr {abs([lindex $currents [expr {$index - 1}]])}]
        set above [expr {abs([lindex $currents $index])}]
        if {$below > 0 && $below <= $target && $above > $target} {
            set fraction [expr {(log($target) - log($below)) / (log($above) - log($below))}]
            set v0 [lindex $vgs [expr {$index - 1}]]
            return [expr {$v0 + $fraction * ([lindex $vgs $index] - $v0)}]
        }
    }
    error [format "the swept current never reaches %.3g A" $target]
}

# Fit the record of one type from its sweeps
# Each pass fits in every bin the body terms, then the excess with I0 and
# VT0, then DL across the bins and last ECRIT and theta with that n.
proc icsize::fit_type {type columns UT} {
    variable bin_lengths
    variable sweep_width
    variable vsb_steps
    set vgs [dict get $columns v-sweep]
    set curves {}
    set shifted {}
    foreach length $bin_lengths {
        foreach vsb [concat 0 $vsb_steps] {
            set name [sweep_current $type $length $vsb]
            if {![dict exists $columns $name]} {
                error "sweep output has no column $name"
            }
            dict set shifted $length $vsb [dict get $columns $name]
        }
        # Per square of drawn length; DL is applied below
        dict set curves $length [gm_id_curve $vgs [dict get $shifted $length 0] $sweep_width $length]
    }

    # n0 and its point from the weak-inversion peak; n held at n0 to start
    set bins {}
    foreach length $bin_lengths {
        set curve [dict get $curves $length]
        lassign [lindex $curve [peak_index $curve]] v peak_drawn peak
        set n0 [expr {1.0 / ($UT * $peak)}]
        if {$n0 < 1.0 || $n0 > 2.0} {
            error "$type L [expr {$length * 1e6}] um: weak-inversion n of $n0 is out of range"
        }
        set terms [dict create n0 $n0 GAMMA 0.0 PHI0 1.0 nx [expr {$n0 - 1}] ICx Inf]
        lassign [crossing $curve [model_gm_id 1 $terms $UT $length 1e8 0]] v1 drawn
        dict set bins $length [dict merge $terms [dict create peak_drawn $peak_drawn drawn $drawn]]
    }

    set ecrit 1e8
    set theta 0.0
    set dl 0.0
    foreach pass {1 2 3} {
        set bin_notes {}
        foreach length $bin_lengths {
            set bin [dict get $bins $length]
            set leff [expr {$length - $dl}]
            set drawn [dict get $bin drawn]

            # Body terms from the rise of VGS at the current of IC = 1
            set target [expr {$drawn * $sweep_width / $length}]
            set vgs0 [vgs_at_current $vgs [dict get $shifted $length 0] $target]
            set shifts [lmap vsb $vsb_steps {
                list $vsb [expr {[vgs_at_current $vgs [dict get $shifted $length $vsb] $target] - $vgs0}]
            }]
            lassign [fit_body $shifts $bin $UT $leff $ecrit $theta] GAMMA PHI0 body_notes
            dict set bin GAMMA $GAMMA
            dict set bin PHI0 $PHI0

            # Excess, I0 and VGS at IC = 1 with that n
            lassign [fit_excess [dict get $curves $length] $bin $UT $leff $ecrit $theta] nx ICx drawn vgs1 excess_notes
            dict set bin nx $nx
            dict set bin ICx $ICx
            dict set bin drawn $drawn
            dict set bin vgs1 $vgs1
            dict set bins $length $bin
            set um [format %g [expr {$length * 1e6}]]
            lappend bin_notes {*}[lmap note [concat $body_notes $excess_notes] {string cat "at L = $um um " $note}]
        }
        lassign [fit_dl $bins] dl dl_notes
        foreach length $bin_lengths {
            dict set bins $length I0 [expr {[dict get $bins $length drawn] * ($length - $dl) / $length}]
        }
        lassign [fit_velocity $curves $bins $UT $dl] ecrit theta velocity_notes
    }
    foreach length $bin_lengths {
        set bin [dict get $bins $length]
        set veff1 [model_veff 1 $bin $UT [expr {$length - $dl}] $ecrit $theta]
        set vt [expr {[dict get $bin vgs1] - $veff1}]
        dict set bins $length VT0 [expr {$type eq "nmos" ? $vt : -$vt}]
    }
    return [list $bins $ecrit $theta $dl [concat $bin_notes $dl_notes $velocity_notes]]
}

# Return {GAMMA PHI0 notes} of one bin from the rise of VGS with VSB,
# shifts being {VSB rise} pairs at the current of IC = 1
# The rise is GAMMA (sqrt(PHI0 + VSB) - sqrt(PHI0)) plus the change of
# VEFF(1) that the lower n at that VSB makes, under a millivolt. For each
# PHI0 on a 5 mV grid GAMMA is the least-squares slope.
proc icsize::fit_body {shifts bin UT leff ecrit theta} {
    variable body_gamma_range
    variable phi0_range
    lassign $phi0_range phi_min phi_max
    lassign $body_gamma_range gamma_min gamma_max
    if {[llength $shifts] < 3} {
        error "the body-effect fit needs three VSB steps or more"
    }
    set best {}
    set steps [expr {round(($phi_max - $phi_min) / 0.005)}]
    foreach k [range 0 $steps] {
        set PHI0 [expr {$phi_min + $k * 0.005}]
        set GAMMA 0.0
        # Twice, so that the VEFF term follows the GAMMA it depends on
        foreach round {1 2} {
            set trial [dict merge $bin [dict create GAMMA $GAMMA PHI0 $PHI0]]
            set veff0 [model_veff 1 $trial $UT $leff $ecrit $theta 0]
            set sxy 0.0
            set sxx 0.0
            set pairs {}
            foreach pair $shifts {
                lassign $pair vsb rise
                set x [expr {sqrt($PHI0 + $vsb) - sqrt($PHI0)}]
                set y [expr {$rise - ([model_veff 1 $trial $UT $leff $ecrit $theta $vsb] - $veff0)}]
                set sxy [expr {$sxy + $x * $y}]
                set sxx [expr {$sxx + $x * $x}]
                lappend pairs [list $x $y]
            }
            set GAMMA [expr {min($gamma_max, max($gamma_min, $sxy / $sxx))}]
        }
        set error 0.0
        foreach pair $pairs {
            lassign $pair x y
            set error [expr {$error + ($GAMMA * $x - $y) ** 2}]
        }
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $GAMMA $PHI0 $error]
        }
    }
    lassign $best GAMMA PHI0
    set notes {}
    foreach {value key low high unit} [list $GAMMA GAMMA $gamma_min $gamma_max V^1/2 $PHI0 PHI0 $phi_min $phi_max V] {
        if {abs($value - $low) < 1e-9} {
            lappend notes "$key ended on its floor of $low $unit"
        } elseif {abs($value - $high) < 1e-9} {
            lappend notes "$key ended on its ceiling of $high $unit"
        }
    }
    return [list $GAMMA $PHI0 $notes]
}

# Return {nx ICx drawn vgs1 notes} of one bin: the excess of n over the
# body term, the current per drawn square at IC = 1 and VGS there
# For each ICx, nx makes n equal to n0 at the weak-inversion peak, and
# the IC = 1 point is found again with that n. ICx is the value on a grid
# in log ICx whose model gm/ID is nearest the curve from IC 0.01 to 10.
proc icsize::fit_excess {curve bin UT leff ecrit theta} {
    variable icx_range
    variable excess_ic
    lassign $icx_range icx_min icx_max
    lassign $excess_ic ic_low ic_high
    set n0 [dict get $bin n0]
    set best {}
    set grid [lmap k [range 0 40] {expr {$icx_min * pow($icx_max / $icx_min, $k / 40.0)}}]
    foreach round {coarse fine} {
        foreach ICx $grid {
            set trial [dict merge $bin [dict create ICx $ICx]]
            set drawn [dict get $bin drawn]
            for {set step 0} {$step < 8} {incr step} {
                set ic_peak [expr {[dict get $bin peak_drawn] / $drawn}]
                set body [body_factor [dict get $bin GAMMA] [dict get $bin PHI0] [veff 1 $UT $ic_peak] 0]
                dict set trial nx [expr {($n0 - $body) * (1 + $ic_peak / $ICx)}]
                lassign [crossing $curve [model_gm_id 1 $trial $UT $leff $ecrit $theta]] vgs1 next
                set settled [expr {abs($next / $drawn - 1) < 1e-7}]
                set drawn $next
                if {$settled} break
            }
            set error 0.0
            set index 0
            foreach point $curve {
                lassign $point v current measured
                set ic [expr {$current / $drawn}]
                # Every fifth point of the 2 mV sweep is enough for the fit
                if {$ic >= $ic_low && $ic <= $ic_high && [incr index] % 5 == 0} {
                    set error [expr {$error + log([model_gm_id $ic $trial $UT $leff $ecrit $theta] / $measured) ** 2}]
                }
            }
            if {$best eq "" || $error < [lindex $best 4]} {
                set best [list [dict get $trial nx] $ICx $drawn $vgs1 $error]
            }
        }
        set centre [lindex $best 1]
        set grid [lmap k [range -10 10] {expr {min($icx_max, max($icx_min, $centre * pow(10, $k * 0.01)))}}]
    }
    lassign $best nx ICx drawn vgs1
    set notes {}
    if {$ICx <= $icx_min * (1 + 1e-9)} {
        lappend notes "ICx ended on its floor of $icx_min, and the excess falls within the first decade above the weak-inversion peak"
    } elseif {$ICx >= $icx_max * (1 - 1e-9)} {
        lappend notes "ICx ended on its ceiling of $icx_max, and the excess hardly falls up to IC 10"
    }
    return [list $nx $ICx $drawn $vgs1 $notes]
}

# Return {DL notes}, the DL in -40 to 60 nm that makes I0 per square
# flattest across bins, and a note where it ended on a bound
# Where the flattest is at an end of the range, no one offset serves, and
# DL is zero; the bins then carry the change of I0 with length.
proc icsize::fit_dl {bins} {
    variable dl_range
    lassign $dl_range low high
    set best {}
    for {set nm $low} {$nm <= $high} {incr nm} {
        set dl [expr {$nm * 1e-9}]
        set logs [lmap {length entry} $bins {expr {log([dict get $entry drawn] * ($length - $dl) / $length)}}]
        set mean [expr {[tcl::mathop::+ {*}$logs] / [llength $logs]}]
        set spread [expr {[tcl::mathop::+ {*}[lmap x $logs {expr {($x - $mean) ** 2}}]]}]
        if {$best eq "" || $spread < [lindex $best 1]} {
            set best [list $dl $spread $nm]
        }
    }
    foreach {end name} [list $low floor $high ceiling] {
        if {[lindex $best 2] == $end} {
            return [list 0.0 [list "DL ended on its $name of $end nm and is written as 0, because the flattest I0 per square lies at or past that end"]]
        }
    }
    return [list [lindex $best 0] {}]
}

# Fit ECRIT and theta to the strong-inversion fall of gm/ID, IC 3 to 30,
# and return {ECRIT theta notes} with a note for each that ended on a bound
proc icsize::fit_velocity {curves bins UT dl} {
    variable ecrit_range
    variable theta_range
    lassign $ecrit_range ecrit_min ecrit_max
    lassign $theta_range theta_min theta_max
    set points {}
    dict for {length curve} $curves {
        set bin [dict get $bins $length]
        set i0 [dict get $bin I0]
        set leff [expr {$length - $dl}]
        # Every tenth point of the 2 mV sweep is enough for the fit
        set index 0
        foreach point $curve {
            lassign $point v drawn measured
            set ic [expr {$drawn * $length / $leff / $i0}]
            if {$ic >= 3 && $ic <= 30 && [incr index] % 10 == 0} {
                lappend points [list $ic $bin $leff $measured]
            }
        }
    }
    if {[llength $points] < 10} {
        error "too few strong-inversion points to fit ECRIT and theta"
    }
    set best {}
    # Coarse grid in log ECRIT and theta, then a finer one around the best
    set ecrits [lmap k [range 0 30] {expr {$ecrit_min * pow(10, $k * 3.0 / 30)}}]
    set theta_step [expr {($theta_max - $theta_min) / 25}]
    set thetas [lmap k [range 0 25] {expr {$theta_min + $k * $theta_step}}]
    foreach round {coarse fine} {
        foreach ecrit $ecrits {
            foreach theta $thetas {
                set error 0.0
                foreach point $points {
                    lassign $point ic bin leff measured
                    set model [model_gm_id $ic $bin $UT $leff $ecrit $theta]
                    set error [expr {$error + (log($model / $measured)) ** 2}]
                }
                if {$best eq "" || $error < [lindex $best 2]} {
                    set best [list $ecrit $theta $error]
                }
            }
        }
        lassign $best ecrit theta
        set ecrits [lmap k [range -10 10] {expr {min($ecrit_max, max($ecrit_min, $ecrit * pow(10, $k * 0.01)))}}]
        set thetas [lmap k [range -10 10] {expr {min($theta_max, max($theta_min, $theta + $k * 0.008))}}]
    }
    # At the top of the range the data show no velocity-saturation fall,
    # which is a result; at the bottom the fit has run away.
    lassign $best ecrit theta error
    if {$ecrit <= 1.01 * $ecrit_min} {
        error "the ECRIT fit did not converge (ECRIT $ecrit at the bottom of its range)"
    }
    set notes {}
    if {$ecrit >= (1 - 1e-9) * $ecrit_max} {
        lappend notes [format "ECRIT ended on its ceiling of %g V/um, and the fit leaves no fall of gm/ID to velocity saturation" \
                           [expr {$ecrit_max * 1e-6}]]
    }
    # The fine grid's sums leave theta a rounding step off its bounds
    if {abs($theta - $theta_min) < 1e-9} {
        set theta $theta_min
        lappend notes [format "theta ended on its floor of %g 1/V, and the fit leaves no fall of gm/ID to mobility reduction" $theta_min]
    } elseif {abs($theta - $theta_max) < 1e-9} {
        set theta $theta_max
        lappend notes [format "theta ended on its ceiling of %g 1/V, the top of the fit's grid" $theta_max]
    }
    return [list $ecrit $theta $notes]
}

# Return {Cox CGSO notes} of one type from the gate capacitances, with a
# note where CGSO ended on its floor of zero
proc icsize::fit_capacitance {type caps dl} {
    set prefix [expr {$type eq "nmos" ? "n" : "p"}]
    set per_width {}
    foreach l {1 2} {
        set values {}
        foreach w {2 4} {
            set name "imag(i(vc$prefix${w}_$l))"
            if {![dict exists $caps $name]} {
                error "capacitance output has no column $name"
            }
            lappend values [expr {abs([lindex [dict get $caps $name] 0]) / (2 * acos(-1) * 1e6)}]
        }
        # Slope in width, so that any fixed edge term drops out
        dict set per_width $l [expr {([lindex $values 1] - [lindex $values 0]) / 2e-6}]
    }
    set cox [expr {([dict get $per_width 2] - [dict get $per_width 1]) / 1e-6}]
    set overlap [expr {([dict get $per_width 1] - $cox * (1e-6 - $dl)) / 2}]
    if {$overlap < 0} {
        return [list $cox 0.0 [list [format "CGSO ended on its floor of 0, because the overlap term came out at %.3g fF/um" \
                                        [expr {$overlap * 1e9}]]]]
    }
    return [list $cox $overlap {}]
}

# Return gamma, the strong-inversion thermal noise factor, of one type
# The long device's measured factor gamma n = SID / (4 k T gm) at 100 MHz is
# taken at its IC with n there, and gamma is the strong-inversion end of
# icsize's blend (1/2 + gamma ICn) / (1 + ICn), with ICn = IC n0 / n.
proc icsize::fit_gamma {folder type bin dl UT temp ecrit theta} {
    variable boltzmann
    set kelvin [expr {$temp + 273.15}]
    set tag [expr {$type eq "nmos" ? "n" : "p"}]
    set current [expr {$type eq "nmos" ? "i(vdnn)" : "i(vdpp)"}]
    set bias [read_table [file join $folder noise_bias_$tag.dat] 2 3]
    lassign [lmap value [dict get $bias $current] {expr {abs($value)}}] low id high
    if {[llength [dict get $bias $current]] != 3} {
        error "noise bias output has [llength [dict get $bias $current]] points, expected 3"
    }
    set gm [expr {abs($high - $low) / 0.002}]
    set noise [read_table [file join $folder noise_$tag.dat] 2]
    set sid [expr {[lindex [dict get $noise onoise_spectrum] 0] ** 2}]
    set ic [expr {$id / ([dict get $bin I0] * 5e-6 / (2e-6 - $dl))}]
    lassign [substrate_factor $bin $UT [expr {2e-6 - $dl}] $ecrit $theta $ic 0] n iccrit icn
    set measured [expr {$sid / (4 * $boltzmann * $kelvin * $n * $gm)}]
    return [expr {($measured * (1 + $icn) - 0.5) / $icn}]
}

# Return the vectors of an ASCII raw file of one operating point
proc icsize::read_raw {path} {
    if {![file readable $path] || [file size $path] == 0} {
        error "$path: no simulation output"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set values {}
    set part ""
    foreach line $lines {
        if {[regexp {^Variables:} $line]} {
            set part variables
            continue
        }
        if {[regexp {^Values:} $line]} {
            set part values
            continue
        }
        if {$part eq "variables" && [llength $line] >= 3} {
            lappend names [string tolower [lindex $line 1]]
        } elseif {$part eq "values" && [llength $line] >= 1} {
            lappend values [lindex $line end]
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        error "$path: [llength $names] variables and [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Run a fixed-seed Monte Carlo of diode-connected pairs and return the
# sigma of their VGS difference, one for each case {type width length ID}
proc icsize::run_mismatch {folder name process vdd temp seed runs cases} {
    set lines [list "* icsize mismatch pairs" {*}[model_lines $process $temp 1] "Vdd vdd 0 $vdd"]
    set index 0
    foreach case $cases {
        lassign $case type width length id
        set w [format %.4gu [expr {$width * 1e6}]]
        set l [format %.4gu [expr {$length * 1e6}]]
        for {set k 0} {$k < $runs} {incr k} {
            foreach side {a b} {
                set node ${side}c${index}k$k
                if {$type eq "nmos"} {
                    lappend lines "I$node vdd $node $id" "X$node $node $node 0 0 sg13_lv_nmos w=$w l=$l ng=1"
                } else {
                    lappend lines "I$node $node 0 $id" "X$node $node $node vdd vdd sg13_lv_pmos w=$w l=$l ng=1"
                }
            }
        }
        incr index
    }
    lappend lines ".control" "set num_threads=1" "set filetype=ascii" "op" "write $name.raw" ".endc" ".end"
    ngspice $folder $name [join $lines \n] $seed
    set raw [read_raw [file join $folder $name.raw]]
    set result {}
    for {set index 0} {$index < [llength $cases]} {incr index} {
        set differences {}
        for {set k 0} {$k < $runs} {incr k} {
            foreach side {a b} {
                if {![dict exists $raw "v(${side}c${index}k$k)"]} {
                    error "$name.raw has no v(${side}c${index}k$k)"
                }
            }
            lappend differences [expr {[dict get $raw "v(ac${index}k$k)"] - [dict get $raw "v(bc${index}k$k)"]}]
        }
        lappend result [sigma $differences]
    }
    return $result
}

# Return the sample standard deviation of a list
proc icsize::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Fit AVT0 and AKP of one type: sigma^2 W L = AVT0^2 + (ID/gm)^2 AKP^2,
# with the drawn area; return {AVT0 AKP exponent notes}, where exponent is
# the fitted area law of sigma at the lowest IC, expected near -1/2, and
# notes says where AKP ended on its floor of zero
proc icsize::fit_mismatch {type samples dl} {
    set ics [lmap sample $samples {
        if {[lindex $sample 0] ne $type} continue
        lindex $sample 3
    }]
    if {![llength $ics]} {
        error "no mismatch samples of $type"
    }
    set lowest [tcl::mathfunc::min {*}$ics]
    set xs {}
    set ys {}
    set low {}
    foreach sample $samples {
        lassign $sample kind width length ic id_gm sigma
        if {$kind ne $type} continue
        lappend xs [expr {$id_gm ** 2}]
        lappend ys [expr {$sigma ** 2 * $width * ($length - $dl)}]
        if {$ic == $lowest} {
            lappend low [list [expr {$width * ($length - $dl)}] $sigma]
        }
    }
    set count [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    if {$sxx <= 0} {
        error "the mismatch samples of $type have one ID/gm, so AKP cannot be fitted"
    }
    set notes {}
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    if {$slope < 0} {
        set slope 0.0
        set intercept $my
        lappend notes "AKP ended on its floor of 0, because sigma^2 WL falls as (ID/gm)^2 rises"
    } elseif {$intercept <= 0} {
        set slope 0.0
        set intercept $my
        lappend notes "AKP was set to 0 and AVT0 taken from the mean of sigma^2 WL, because the fitted AVT0^2 was not above zero"
    }
    lassign [lindex $low 0] area0 sigma0
    lassign [lindex $low end] area1 sigma1
    set exponent [expr {log($sigma1 / $sigma0) / log($area1 / $area0)}]
    return [list [expr {sqrt($intercept)}] [expr {sqrt($slope)}] $exponent $notes]
}

# Extract the record of one corner and write it to tech/sg13g2_lv_CORNER.tcl,
# or to the folder given. Nothing is written unless every step succeeds and
# the record loads back.
proc icsize::extract {corner root {tech ""}} {
    variable bin_lengths
    variable vsb_steps
    variable mismatch_areas
    variable mismatch_ic
    variable mismatch_strong
    variable mismatch_runs
    variable extraction_seed
    set started [clock milliseconds]
    lassign [corners::get $corner] process vdd temp
    set folder [file join $root build extract $corner]
    file delete -force $folder
    set UT [thermal_voltage $temp]

    puts "icsize: extract $corner: sweeps of mos_$process at $vdd V, $temp C"
    lassign [run_nominal $folder $process $vdd $temp] sweep caps
    set record [dict create corner $corner temperature $temp]
    set bounds [dict create nmos {} pmos {}]
    foreach type {nmos pmos} {
        lassign [fit_type $type $sweep $UT] bins ecrit theta dl fit_notes
        lassign [fit_capacitance $type $caps $dl] cox cgso cap_notes
        dict lappend bounds $type {*}$fit_notes {*}$cap_notes
        set gamma [fit_gamma $folder $type [dict get $bins 2e-6] $dl $UT $temp $ecrit $theta]
        set reference [dict get $bins 0.5e-6]
        dict set record $type [dict create \
            I0 [dict get $reference I0] n0 [dict get $reference n0] VT0 [dict get $reference VT0] \
            AVT0 0 AKP 0 ECRIT $ecrit theta $theta DL $dl Cox $cox CGSO $cgso CGBO 0 gamma $gamma \
            VSB_max [lindex $vsb_steps end] \
            bins [lmap {length entry} $bins {
                dict create L $length {*}[concat {*}[lmap key {I0 n0 VT0 GAMMA PHI0 nx ICx} {list $key [dict get $entry $key]}]]
            }]]
    }

    puts "icsize: extract $corner: $mismatch_runs-run Monte Carlo of pairs in mos_${process}_mismatch"
    set cases {}
    set samples {}
    foreach type {nmos pmos} {
        set parameters [dict get $record $type]
        set pairs {}
        foreach area $mismatch_areas {
            foreach ic $mismatch_ic {
                lappend pairs [concat $area $ic]
            }
        }
        lappend pairs $mismatch_strong
        foreach pair $pairs {
            lassign $pair width length ic
            set bin [binned $record $type $length]
            set leff [expr {$length - [dict get $parameters DL]}]
            set id_gm [expr {1.0 / [model_gm_id $ic $bin $UT $leff \
                                        [dict get $parameters ECRIT] [dict get $parameters theta]]}]
            lappend cases [list $type $width $length [expr {$ic * [dict get $bin I0] * $width / $leff}]]
            lappend samples [list $type $width $length $ic $id_gm]
        }
    }
    set sigmas [run_mismatch $folder mismatch $process $vdd $temp $extraction_seed $mismatch_runs $cases]
    set samples [lmap sample $samples sigma $sigmas {linsert $sample end $sigma}]
    set notes {}
    foreach type {nmos pmos} {
        lassign [fit_mismatch $type $samples [dict get $record $type DL]] avt akp exponent mismatch_notes
        dict set record $type AVT0 $avt
        dict set record $type AKP $akp
        dict lappend bounds $type {*}$mismatch_notes
        lappend notes [format "%s sigma follows area to the power %.3f between 0.25 and 4 um2" $type $exponent]
    }

    # Say which fits ended on a bound of their range
    dict for {type lines} $bounds {
        foreach line $lines {
            puts "icsize: extract $corner: $type $line"
            lappend notes "$type $line"
        }
    }

    # Write to a scratch file, load it back, then put it in place
    if {$tech eq ""} {
        set tech [file join $root tech]
    }
    set target [file join $tech sg13g2_lv_$corner.tcl]
    set scratch [file join $folder record.tcl]
    set channel [open $scratch w]
    puts $channel "# Generated by icsize extract --corner $corner; remade with: bin/icsize extract --corner $corner"
    puts $channel "# SG13G2 low-voltage devices at $corner (mos_$process, $vdd V, $temp C), SI units."
    foreach note $notes {
        puts $channel "# $note"
    }
    puts $channel "# CGBO is not measured and is written as zero."
    puts $channel [format_record $record]
    close $channel
    load_record $scratch
    file mkdir [file dirname $target]
    file copy -force $scratch $target
    puts [format "icsize: extract %s: wrote %s in %.1f s" $corner $target \
              [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $target
}

# Return a record as text, one key a line
proc icsize::format_record {record} {
    set lines [list "corner [dict get $record corner]" "temperature [dict get $record temperature]"]
    foreach type {nmos pmos} {
        lappend lines "$type \{"
        dict for {key value} [dict get $record $type] {
            if {$key eq "bins"} {
                lappend lines "    bins \{"
                foreach bin $value {
                    lappend lines "        \{[join [lmap {k v} $bin {format "%s %.6g" $k $v}]]\}"
                }
                lappend lines "    \}"
            } else {
                lappend lines [format "    %s %.6g" $key $value]
            }
        }
        lappend lines "\}"
    }
    return [join $lines \n]
}
