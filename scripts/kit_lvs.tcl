# Kit KLayout LVS step

namespace eval kit_lvs {
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Return the logical lines of a SPICE file, continuations joined
proc kit_lvs::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Return a CDL text of a schematic, with the kit's devices as M elements
proc kit_lvs::cdl {text} {
    variable devices
    set out {}
    set renamed 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            # The model is the last word before the first parameter
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set model $word
            }
            if {[lsearch -exact $devices [string tolower $model]] >= 0} {
                set line "M[string range [string trimleft $line] 1 end]"
                incr renamed
            }
        }
        lappend out $line
    }
    if {$renamed == 0} {
        error "kit LVS: the schematic calls none of the kit's devices ([join $devices {, }])"
    }
    return [join $out \n]
}

# Return {pass detail} or {fail reason} from the text run_lvs.py printed
proc kit_lvs::verdict {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {[regexp {\|\s*(Status|Mode|Outcome|Errors|Warnings)\s*\|\s*(.*?)\s*\|\s*$} $line -> key value]} {
            dict set rows $key $value
        }
    }
    if {![regexp {Important Summary} $text] || [dict size $rows] == 0} {
        return [list fail "no summary table in the LVS output"]
    }
    foreach key {Status Outcome Errors} {
        if {![dict exists $rows $key]} {
            return [list fail "the summary has no $key row"]
        }
    }
    set status [dict get $rows Status]
    set outcome [dict get $rows Outcome]
    set errors [dict get $rows Errors]
    if {![string is integer -strict $errors]} {
        return [list fail "the summary's Errors row reads '$errors'"]
    }
    if {[regexp {Netlists don't match} $text]} {
        return [list fail "Netlists don't match; $outcome"]
    }
    if {$status ne "PASS" || ![string match "Comparison mode: PASS*" $outcome] || $errors != 0} {
        return [list fail "Status $status, $outcome, $errors errors"]
    }
    return [list pass "$outcome, $errors errors"]
}

proc kit_lvs::read_file {path} {
    if {![file isfile $path]} {
        error "kit LVS: $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_lvs::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        error "usage: tclsh scripts/kit_lvs.tcl CELL \[--gds PATH\] \[--schematic PATH\] \[--run FOLDER\]
  Runs the kit's KLayout LVS deck on CELL in deep mode and passes on its summary's
  Status PASS, Comparison mode: PASS and 0 errors. The defaults are build/gds/CELL.gds,
  cells/CELL.spice and build/kit_lvs/CELL."
    }
    set cell [lindex $argv 0]
    set options [dict create --gds build/gds/$cell.gds --schematic cells/$cell.spice --run build/kit_lvs/$cell]
    foreach {key value} [lrange $argv 1 end] {
        if {![dict exists $options $key]} {
            error "kit LVS: unknown option $key"
        }
        dict set options $key $value
    }
    set gds [file normalize [dict get $options --gds]]
    set run [file normalize [dict get $options --run]]
    if {![file isfile $gds]} {
        error "kit LVS: $gds not found"
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set deck [file join $kit ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    if {![file isfile $deck]} {
        error "kit LVS: $deck not found"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

    # Start from an empty run folder, because the deck's summary also lists
    # the errors of older logs that it finds there
    file delete -force $run
    file mkdir $run

    # Write the schematic as CDL, which the deck reads
    set cdl [file join $run $cell.cdl]
    set channel [open $cdl w]
    puts $channel [cdl [read_file [dict get $options --schematic]]]
    close $channel
    puts "kit LVS: $cell, [dict get $options --gds] against [dict get $options --schematic] as $cdl"

    # Run the deck and keep what it prints
    set log [file join $run kit_lvs.out]
    set status [catch {exec $python $deck --layout=$gds --netlist=$cdl --topcell=$cell \
        --run_dir=$run --run_mode=deep >& $log} message]
    set text [expr {[file isfile $log] ? [read_file $log] : ""}]
    if {$status} {
        error "kit LVS: run_lvs.py failed ($message); see $log"
    }

    # Judge by the summary, since run_lvs.py exits 0 when the netlists differ
    lassign [verdict $text] result detail
    puts "kit LVS: $cell: $result, $detail; log in $log"
    if {$result ne "pass"} {
        error "kit LVS: $cell FAILED"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_lvs::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
