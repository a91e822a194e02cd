# Sense amplifier variants

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sa_offset.tcl]

# Variants: name and the device lines' new shapes, as device names and w l ng
set variants {
    "this design" {}
    "tail 0.4/0.5 um" {MT {0.4u 0.5u 1}}
    "tail 0.5/0.5 um" {MT {0.5u 0.5u 1}}
    "tail 0.8/0.5 um" {MT {0.8u 0.5u 1}}
    "M3 12/0.5 um in 3 fingers" {M3 {12u 0.5u 3} M4 {12u 0.5u 3}}
    "M3 8/0.5 um in 2 fingers" {M3 {8u 0.5u 2} M4 {8u 0.5u 2}}
    "M3 4/1 um, M5 4/0.25 um" {M3 {4u 1u 1} M4 {4u 1u 1} M5 {4u 0.25u 1} M6 {4u 0.25u 1}}
    "M5 2/0.13 um" {M5 {2u 0.13u 1} M6 {2u 0.13u 1}}
    "pair 5.68/0.5 um" {M1 {5.68u 0.5u 8} M2 {5.68u 0.5u 8}}
    "pair 1.42/2 um" {M1 {1.42u 2u 2} M2 {1.42u 2u 2}}
}

# Return the schematic with some devices reshaped
proc reshape {text shapes} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) } $line -> name] && [dict exists $shapes $name]} {
            lassign [dict get $shapes $name] width length fingers
            if {![regsub {w=\S+ l=\S+ ng=\S+} $line "w=$width l=$length ng=$fingers" line]} {
                error "sa_variants: no shape on the line of X$name"
            }
            dict unset shapes $name
        }
        lappend lines $line
    }
    if {[dict size $shapes]} {
        error "sa_variants: no device [join [dict keys $shapes] {, }] in the schematic"
    }
    return [join $lines \n]
}

# Return {resolve_ps sae_to_dout_ps} of a netlist at a corner
proc resolution {root netlist corner tag} {
    lassign [corners::get $corner] process vdd temp
    set text [join [list "* sense_amp resolution at $corner" ".lib cornerMOSlv.lib mos_$process" ".temp $temp" \
                        ".param vdd=$vdd" ".include [file normalize $netlist]" \
                        [spice::bench_body [file join $root benches sa_resolve.sp]] ".end"] \n]
    set log [icsize::ngspice [file join $root build sa_variants $tag $corner] resolve $text]
    return [list [figures::log_figure $log resolve_ps] [figures::log_figure $log sae_to_dout_ps]]
}

proc run {root variants} {
    set started [clock milliseconds]
    set channel [open [file join $root cells sense_amp.spice]]
    set schematic [read $channel]
    close $channel
    set seeds [lrange $sa_offset::seeds 0 15]
    puts [format "sa_variants: %-28s %10s %10s %12s %12s" variant "tt mV" "fs_hot mV" "ss_hot ps" "to DOUT ps"]
    set index 0
    foreach {name shapes} $variants {
        set tag variant$index
        set netlist [file join $root build sa_variants $tag.spice]
        file mkdir [file dirname $netlist]
        set channel [open $netlist w]
        puts $channel [reshape $schematic $shapes]
        close $channel
        set sigmas {}
        foreach corner {tt fs_hot} {
            lappend sigmas [expr {1000 * [sa_offset::sigma_of [sa_offset::samples $root $corner $netlist $seeds $tag]]}]
        }
        lassign [resolution $root $netlist ss_hot $tag] resolve dout
        puts [format "sa_variants: %-28s %10.2f %10.2f %12.0f %12.0f" $name {*}$sigmas $resolve $dout]
        incr index
    }
    puts [format "sa_variants: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[catch {run $root $variants} message]} {
    puts stderr "sa_variants: $message"
    exit 1
}
