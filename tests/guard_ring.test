# Tests of the guard-ring check

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file normalize [makeDirectory guard_ring_test]]
if {![info exists env(KLAYOUT_PATH)]} {
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set env(KLAYOUT_PATH) [file join $kit ihp-sg13g2 libs.tech klayout]
}

# Run the check on one GDS, returning its status and output
proc check {gds cell {kinds nmos,pmos}} {
    global root
    set status [catch {exec klayout -zz -r [file join $root scripts guard_ring.py] \
        -rd gds=$gds -rd cell=$cell -rd kinds=$kinds 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    puts "guard ring test: [file tail $gds]: [lindex [split $output \n] end]"
    return [list $status $output]
}

# Draw the small cases once
puts "guard ring test: drawing the cases in $folder"
set here [pwd]
cd $root
exec klayout -zz -r [file join $root tests cases guard_ring_cases.py] -rd out=$folder
cd $here

proc case {name} {
    global folder
    set kind [lindex [split $name _] 0]
    return [check [file join $folder $name.gds] case $kind]
}

test guard-1 {a closed P+ ring around an nMOS passes} -body {
    lassign [case nmos_closed] status output
    list $status [regexp {guard ring: PASS} $output] [regexp {encloses 1 of 1 islands} $output]
} -result {0 1 1}

test guard-2 {a closed N+ ring in the well around a pMOS passes} -body {
    lassign [case pmos_closed] status output
    list $status [regexp {guard ring: PASS} $output]
} -result {0 1}

test guard-3 {an nMOS without a ring fails} -body {
    lassign [case nmos_no_ring] status output
    list $status [regexp {1 of 1 nMOS islands are not inside a closed P\+ substrate tie ring} $output]
} -result {1 1}

test guard-4 {a P+ ring with one gap in its Activ fails} -body {
    lassign [case nmos_activ_gap] status output
    list $status [regexp {0 closed P\+ substrate tie rings, 1 P\+ substrate tie piece without a hole} $output]
} -result {1 1}

test guard-5 {an N+ ring with one gap in its Activ fails} -body {
    lassign [case pmos_activ_gap] status output
    list $status [regexp {0 closed N\+ well tie rings} $output]
} -result {1 1}

test guard-6 {a closed Activ ring whose Metal1 has one gap fails} -body {
    lassign [case nmos_metal_gap] status output
    list $status [regexp {has no closed Metal1 ring around its devices} $output]
} -result {1 1}

test guard-7 {a ring that holds one of two nMOS fails} -body {
    lassign [case nmos_partly_enclosed] status output
    list $status [regexp {encloses 1 of 2 islands} $output] [regexp {1 of 2 nMOS islands are not inside} $output]
} -result {1 1 1}

test guard-8 {an nMOS in a ring without pSD, an N+ ring, fails} -body {
    lassign [case nmos_without_implant] status output
    list $status [regexp {0 closed P\+ substrate tie rings} $output]
} -result {1 1}

test guard-9 {a contact gap of 0.98 um, just inside the 1 um the 0.5 um reach allows, passes} -body {
    lassign [case nmos_contact_gap_inside] status output
    list $status [regexp {every point within 0.5 um} $output]
} -result {0 1}

test guard-10 {a contact gap of 1.02 um, just past it, fails} -body {
    lassign [case nmos_contact_gap_past] status output
    list $status [regexp {has 1 stretch farther than 0.5 um from a contact} $output]
} -result {1 1}

test guard-11 {a missing GDS fails} -body {
    lassign [check [file join $folder none.gds] case] status output
    list $status [regexp {guard ring: FAIL: .*none.gds not found} $output]
} -result {1 1}

test guard-12 {an unreadable GDS fails} -body {
    set path [file join $folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [check $path case] status output
    list $status [regexp {guard ring: FAIL: .*is not a readable layout} $output]
} -result {1 1}

test guard-13 {a GDS without the named cell fails} -body {
    lassign [check [file join $folder nmos_closed.gds] sense_amp nmos] status output
    list $status [regexp {has no cell sense_amp} $output]
} -result {1 1}

test guard-14 {a kind asked for that has no devices fails} -body {
    lassign [check [file join $folder nmos_closed.gds] case] status output
    list $status [regexp {no pMOS devices found} $output]
} -result {1 1}

# Draw the sense amplifier from a fresh run of its sheet
proc draw_sense_amp {project gds} {
    global folder root
    set params [file join $folder params]
    puts "guard ring test: sizing the sense amplifier into $params"
    exec tclsh [file join $root bin icsize] sheet [file join $root sheets sense_amp.tcl] --corner tt --out $params
    puts "guard ring test: drawing the sense amplifier from $project"
    set here [pwd]
    cd $project
    set status [catch {exec klayout -zz -r layout/sense_amp.py -rd params=[file join $params sense_amp.tcl] \
        -rd out=$gds 2>@1} output]
    cd $here
    if {$status} {
        error "drawing failed: $output"
    }
}

test guard-15 {the sense amplifier as drawn passes} -body {
    set gds [file join $folder sense_amp.gds]
    draw_sense_amp $root $gds
    lassign [check $gds sense_amp] status output
    list $status [regexp {nMOS: ring 1, [^\n]*Metal1 closed, encloses (\d+) of \1 islands} $output] \
        [regexp {pMOS: ring 1, [^\n]*Metal1 closed, encloses (\d+) of \1 islands} $output]
} -result {0 1 1}

test guard-16 {the generator without its P+ ring, a planted bug, fails} -body {
    set copy [file join $folder copy]
    file delete -force $copy
    file mkdir [file join $copy cells]
    file copy [file join $root layout] [file join $copy layout]
    foreach file {sense_amp.py icsize_params.py} {
        file copy [file join $root cells $file] [file join $copy cells $file]
    }
    set patch [file join $root tests faults sense_amp_no_nmos_ring.patch]
    puts "guard ring test: applying [file tail $patch] to a copy in $copy"
    exec patch -p1 -d $copy -i $patch
    set gds [file join $folder no_nmos_ring.gds]
    draw_sense_amp $copy $gds
    lassign [check $gds sense_amp] status output
    list $status [regexp {nMOS: 0 closed P\+ substrate tie rings} $output] \
        [regexp {(\d+) of \1 nMOS islands are not inside a closed P\+ substrate tie ring} $output] \
        [regexp {pMOS: ring 1, [^\n]*Metal1 closed} $output]
} -result {1 1 1 1}

cleanupTests
