# Unit test runner

# Runs every tests/*.test file in its own tclsh and closes with one line
# "N passed, N failed". A file that crashes or prints no summary fails.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "tests: running $name"
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "tests: $name printed no summary"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "tests: $name skipped $skip tests, counted as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$status && $fail == 0} {
        puts "tests: $name exited with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
