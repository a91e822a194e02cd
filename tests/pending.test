# Tests of the listed-miss judge

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pending.tcl]
set folder [makeDirectory pending_test]
set path [file join $folder pending]
set channel [open $path w]
puts $channel "# comment\n\nsizing:paper:x   a listed miss\nother:row reason"
close $channel

test judge-1 {a passing case that is not listed passes} -body {
    pending::judge $path sizing:paper:y 1
} -result pass

test judge-2 {a failing case that is listed is a listed miss} -body {
    pending::judge $path sizing:paper:x 0
} -result {listed miss}

test judge-3 {a failing case that is not listed fails} -body {
    pending::judge $path sizing:paper:y 0
} -match glob -result {fail: * not listed*}

test judge-4 {a listed case that passes now fails, so its row goes} -body {
    pending::judge $path sizing:paper:x 1
} -match glob -result {fail: * met now*}

test keys-1 {a missing list fails} -body {
    pending::keys [file join $folder none]
} -returnCodes error -match glob -result {*not found}

cleanupTests
