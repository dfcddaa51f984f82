#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts spread.tcl]
source $script
set cases [file join $root tests cases spread_runs]

source [file join $root tests harness.tcl]

proc expect_statistics {result name expected tolerance} {
    set actual [dict get $result $name]
    expect [lindex $actual 0] [lindex $expected 0] "$name count"
    foreach index {1 2 3 4} what {mean sigma minimum maximum} {
        near [lindex $actual $index] [lindex $expected $index] $tolerance "$name $what"
    }
}

# statistics

case statistics_known {
    set result [spread::statistics {2.0 4.0 4.0 4.0 5.0 5.0 7.0 9.0}]
    expect [lindex $result 0] 8 count
    near [lindex $result 1] 5.0 1e-12 mean
    near [lindex $result 2] [expr {sqrt(32.0 / 7)}] 1e-12 sigma
    near [lindex $result 3] 2.0 0 minimum
    near [lindex $result 4] 9.0 0 maximum
}

case statistics_single_value {
    expect [spread::statistics {-3.5}] {1 -3.5 0.0 -3.5 -3.5} "one value"
}

case statistics_empty_fails {
    fails {spread::statistics {}} "*no values*"
}

# sample folders as signoff sim leaves them

case spread_known_answer {
    lassign [spread::collect [file join $cases known]] result passing total
    expect_statistics $result f0_khz [list 3 101.0 [expr {sqrt(7.0)}] 99.0 104.0] 1e-9
    expect_statistics $result q {3 0.70 0.04 0.66 0.74} 1e-9
    expect_statistics $result offset_mv [list 3 -1.0 [expr {sqrt(93.0)}] -12.0 6.0] 1e-9
    expect $passing 2 "passing samples"
    expect $total 3 "samples"
}

case spread_rising_values {
    lassign [spread::collect [file join $cases rising]] result passing total
    expect_statistics $result f0_khz [list 2 99.875 [expr {2.75 / sqrt(2)}] 98.5 101.25] 1e-9
    expect_statistics $result offset_mv [list 2 1.375 [expr {11.75 / sqrt(2)}] -4.5 7.25] 1e-9
    expect $passing 2 "passing samples"
}

case spread_falling_values {
    lassign [spread::collect [file join $cases falling]] result passing total
    expect_statistics $result f0_khz [list 2 99.875 [expr {2.75 / sqrt(2)}] 98.5 101.25] 1e-9
    expect_statistics $result offset_mv [list 2 1.375 [expr {11.75 / sqrt(2)}] -4.5 7.25] 1e-9
    expect $passing 2 "passing samples"
}

case spread_missing_folder {
    fails {spread::collect [file join $cases does_not_exist]} "*no such bench folder*"
}

case spread_no_samples {
    fails {spread::collect [file join $cases no_samples]} "*no sample folders*"
}

case spread_missing_log {
    fails {spread::collect [file join $cases missing_log]} "*no command.log in *_sample_2"
}

case spread_missing_column {
    fails {spread::collect [file join $cases missing_column]} "*_sample_2 has no figure q (see *command.log)"
}

case spread_garbled_number {
    fails {spread::collect [file join $cases garbled]} "*offset_mv of *_sample_2 is not a number: '-4.2O7'*"
}

case spread_pass_not_binary {
    fails {spread::collect [file join $cases pass_fraction]} "*pass of *_sample_1 is 0.5, not 0 or 1*"
}

case spread_two_points {
    fails {spread::collect [file join $cases two_points]} "*more than one point*"
}

# the script as make spread runs it

case spread_script_table {
    set output [exec tclsh $script [file join $cases known]]
    set lines [split $output \n]
    expect [llength $lines] 5 "table lines"
    expect [regexp -all -inline {\S+} [lindex $lines 1]] {f0_khz 3 101.0000 2.6458 99.0000 104.0000} "f0_khz row"
    expect [regexp -all -inline {\S+} [lindex $lines 2]] {q 3 0.7000 0.0400 0.6600 0.7400} "q row"
    expect [regexp -all -inline {\S+} [lindex $lines 3]] {offset_mv 3 -1.0000 9.6437 -12.0000 6.0000} "offset_mv row"
    expect [regexp -all -inline {\S+} [lindex $lines 4]] {pass 2 of 3 samples} "pass row"
}

case spread_script_fails_on_garbled_sample {
    fails {exec tclsh $script [file join $cases garbled]} "*not a number*"
}

case spread_script_usage {
    fails {exec tclsh $script} "*usage*"
}

finish
