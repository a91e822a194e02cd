# Benches at the crossings

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]
source [file join $root scripts figures.tcl]
source [file join $root scripts sa_offset.tcl]

# Read the parts and the netlist choice
set parts {}
set schematic 0
foreach word $argv {
    switch -- $word {
        bitcell - sense_amp {lappend parts $word}
        --schematic {set schematic 1}
        default {
            puts stderr "crossings: unknown argument '$word'"
            exit 1
        }
    }
}
if {![llength $parts]} {
    set parts {bitcell sense_amp}
}

set names {read_current_ua read_margin_mv write_margin_mv hold_margin_mv}

# Run the bit cell bench on one netlist at one corner
proc bitcell_figures {root netlist corner names} {
    set body [spice::bench_body [file join $root benches bitcell.sp]]
    set text [spice::deck "bit cell bench at $corner" $corner [list $netlist] $body]
    set tag [file rootname [file tail $netlist]]
    set log [spice::run [file join $root build crossings $tag $corner] bench $text]
    return [lmap name $names {figures::log_figure $log $name}]
}

# Run the sense amplifier's offset bench at the crossings
proc sense_amp_offsets {root netlist label} {
    set seeds [lrange $sa_offset::seeds 0 29]
    puts [format "crossings: %-28s %-10s %9s %9s %9s" "sense_amp $label" corner "sigma mV" "mean mV" "3sigma"]
    foreach corner {ss_cold ff_hot_low sf_hot} {
        set samples [sa_offset::samples $root $corner $netlist $seeds crossings_$label]
        set sigma [sa_offset::sigma_of $samples]
        set mean [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
        set worst [expr {abs($mean) + 3 * $sigma}]
        puts [format "crossings: %-28s %-10s %9.3f %+9.3f %9.3f" "sense_amp $label" $corner \
                  [expr {1000 * $sigma}] [expr {1000 * $mean}] [expr {1000 * $worst}]]
    }
}

# Run the sense amplifier's resolution and reset benches at the crossings
proc sense_amp_timing {root netlist label} {
    puts [format "crossings: %-28s %-10s %12s %12s" "sense_amp $label" corner "to DOUT ps" "reset mV"]
    foreach corner {ss_cold ff_hot_low sf_hot} {
        set folder [file join $root build crossings sense_amp_$label $corner]
        set resolve [spice::run $folder resolve [sa_offset::bench_deck $root sa_resolve $netlist $corner]]
        set reset [spice::run $folder reset [sa_offset::bench_deck $root sa_reset $netlist $corner]]
        puts [format "crossings: %-28s %-10s %12.1f %12.2f" "sense_amp $label" $corner \
                  [figures::log_figure $resolve sae_to_dout_ps] [figures::log_figure $reset reset_mv]]
    }
}

if {"sense_amp" in $parts} {
    if {$schematic} {
        set netlist [file join $root cells sense_amp.spice]
        set label schematic
    } else {
        set netlist [file join $root build extracted sense_amp.spice]
        set label extracted
    }
    if {![file readable $netlist]} {
        puts stderr "crossings: $netlist not found; run make netlist first, or give --schematic"
        exit 1
    }
    if {[catch {sense_amp_timing $root $netlist $label; sense_amp_offsets $root $netlist $label} message]} {
        puts stderr "crossings: sense_amp: $message"
        exit 1
    }
}
if {"bitcell" ni $parts} {
    exit 0
}

# Check the extracted cell exists
set extracted [file join $root build extracted bitcell.spice]
if {![file readable $extracted]} {
    puts stderr "crossings: $extracted not found; run make netlist first"
    exit 1
}

# Print each netlist's figures at every corner
set netlists [list extracted $extracted \
                  "schematic, pull-ups 0.13 um" [file join $root tests cases bitcell_pullup_013.spice]]
puts [format "crossings: %-28s %-10s %9s %9s %9s %9s" netlist corner "read uA" "read mV" "write mV" "hold mV"]
foreach {label netlist} $netlists {
    foreach corner [corners::names all] {
        if {[catch {bitcell_figures $root $netlist $corner $names} values]} {
            puts stderr "crossings: $label at $corner: $values"
            exit 1
        }
        puts [format "crossings: %-28s %-10s %9.1f %9.0f %9.0f %9.0f" $label $corner {*}$values]
    }
}
