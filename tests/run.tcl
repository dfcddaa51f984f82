#!/usr/bin/env tclsh
# runs every tests/*_test.tcl and adds up their closing lines

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test [lsort [glob -directory $folder *_test.tcl]] {
    set name [file tail $test]
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    set counts [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $counts] != 3} {
        puts "FAIL $name: no closing count line"
        incr failed
        continue
    }
    incr passed [lindex $counts 1]
    incr failed [lindex $counts 2]
    if {$status && [lindex $counts 2] == 0} {
        puts "FAIL $name: exited with an error but counted no failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
