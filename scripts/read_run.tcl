# Read bench runner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        error "read_run: $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc usage {} {
    puts stderr [join {
        "usage: tclsh scripts/read_run.tcl CORNER FOLDER ?options?"
        "Runs the read bench on the schematic read path and prints its figures"
        "and the run's time."
        "  --standin          take the stand-in sense amplifier of tests/cases"
        "  --sense-amp PATH   take the sense_amp subcircuit of another netlist"
        "  --no-start-delay   drive the array's wordline drivers from the reset"
        "                     gate through one inverter instead of start_delay"
        "  --held-off N       write the replica column with N held-off cells"
        "  --active K         write the replica column with K active cells"
        "  --param NAME=VALUE set a parameter of the bench"
        "  --deck PATH        run another deck than benches/read.sp"
    } \n]
    exit 2
}

if {[llength $argv] < 2} usage
lassign $argv corner folder
set standin 0
set sense_amp ""
set bypass 0
set held_off ""
set active ""
set params {}
set deck [file join $root benches read.sp]
# Return the value of the option at i, or stop with the usage
proc value {i} {
    global argv
    if {$i >= [llength $argv]} usage
    return [lindex $argv $i]
}

for {set i 2} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --standin {set standin 1}
        --sense-amp {set sense_amp [file normalize [value [incr i]]]}
        --no-start-delay {set bypass 1}
        --held-off {set held_off [value [incr i]]}
        --active {set active [value [incr i]]}
        --param {lappend params [value [incr i]]}
        --deck {set deck [file normalize [value [incr i]]]}
        default usage
    }
}

# Gather the cells
set cells {}
foreach name {bitcell bitcell_replica precharge column_mux write_driver wl_driver detector start_delay} {
    append cells [read_text [file join $root cells $name.spice]] \n
}
if {$held_off ne "" || $active ne ""} {
    if {$held_off eq "" || $active eq ""} {
        error "read_run: give --active and --held-off together"
    }
    append cells [exec python3 [file join $root cells read_path.py] replica_column $active $held_off] \n
} else {
    append cells [read_text [file join $root cells replica_column.spice]] \n
}
set block [read_text [file join $root cells read_path.spice]]
if {$bypass} {
    # One inverter keeps the polarity of start_delay, and the bench's
    # probe COPYDET sits on its output
    set count [regsub {XSTART WLGB WLD VDD VSS start_delay} $block {XSTART WLGB WLD VDD VSS start_bypass} block]
    if {$count != 1} {
        error "read_run: no start_delay instance in the read path"
    }
    append cells [join {
        ".subckt start_bypass IN OUT VDD VSS"
        "XP OUT IN VDD VDD sg13_lv_pmos w=4.16u l=0.13u ng=1"
        "XN OUT IN VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1"
        "VCOPY OUT COPYDET 0"
        ".ends start_bypass"
    } \n] \n
}
append cells $block \n
if {$standin && $sense_amp ne ""} {
    error "read_run: give --standin or --sense-amp, not both"
}
if {$standin} {
    set sense_amp [file join $root tests cases sense_amp_standin.spice]
} elseif {$sense_amp eq ""} {
    set sense_amp [file join $root cells sense_amp.spice]
}
set text [read_text $sense_amp]
if {![regexp -nocase -line {^\.subckt sense_amp INP INN SAE DOUT DOUTB VDD VSS\s*$} $text]} {
    error "read_run: $sense_amp has no subcircuit sense_amp with the ports INP INN SAE DOUT DOUTB VDD VSS"
}
append cells $text \n

# Write the deck with the bench's parameters set
set body [spice::bench_body $deck]
set body [string map [list {$ROOT} $root] $body]
foreach pair $params {
    if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
        error "read_run: parameter '$pair' is not NAME=VALUE"
    }
    set count [regsub -line "^(\\.param .*\\m$name=)\\S+" $body "\\1$value" body]
    if {$count != 1} {
        error "read_run: parameter $name is not set in $deck"
    }
}
set cells_path [file join [file normalize $folder] cells.spice]
file mkdir $folder
set channel [open $cells_path w]
puts $channel $cells
close $channel
set text [spice::deck "read bench, $corner" $corner [list $cells_path] $body]

# Run and report
puts "read_run: $corner in $folder"
set start [clock milliseconds]
set log [spice::run $folder read $text]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
foreach line [split $log \n] {
    if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
        puts "$name = $value"
    }
}
if {[regexp {Total analysis time \(seconds\) = (\S+)} $log -> analysis]} {
    puts "analysis_s = $analysis"
}
puts "wall_s = $seconds"
