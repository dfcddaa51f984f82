#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib records.tcl]

source [file join $root tests harness.tcl]

# first-order step, tau 1 us, at 1 us, sampled every 1 ns for 20 us
proc exponential_step {initial final} {
    set times {}
    set values {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        if {$t <= 1e-6} {
            lappend values $initial
        } else {
            lappend values [expr {$final + ($initial - $final) * exp(-($t - 1e-6) / 1e-6)}]
        }
    }
    return [list $times $values]
}

proc butterworth_step {initial final} {
    set times {}
    for {set k 0} {$k <= 40000} {incr k} {
        lappend times [expr {$k * 1e-9}]
    }
    set values {}
    foreach u [records::second_order_step 100e3 [expr {sqrt(0.5)}] $times 1e-6] {
        lappend values [expr {$initial + ($final - $initial) * $u}]
    }
    return [list $times $values]
}

set written {}

proc written_file {text} {
    set channel [file tempfile path records_test]
    puts -nonewline $channel $text
    close $channel
    lappend ::written $path
    return $path
}

lassign [exponential_step 0.2 0.7] rising_times rising_values
lassign [exponential_step 0.7 0.2] falling_times falling_values
lassign [butterworth_step 0.85 0.95] section_times section_rising
lassign [butterworth_step 0.95 0.85] section_times section_falling

# rise time, tau*ln(9) for one pole

case rise_time_rising {
    relative [records::rise_time $rising_times $rising_values 1e-6 0.2 0.7] [expr {1e-6 * log(9.0)}] 1e-3 "rise time"
}

case rise_time_falling {
    relative [records::rise_time $falling_times $falling_values 1e-6 0.7 0.2] [expr {1e-6 * log(9.0)}] 1e-3 "rise time"
}

case rise_time_own_levels {
    relative [records::rise_time $rising_times $rising_values 1e-6 0.2 0.7 0.2 0.8] [expr {1e-6 * log(4.0)}] 1e-3 "20 to 80% rise time"
}

case rise_time_swapped_levels {
    fails {records::rise_time $rising_times $rising_values 1e-6 0.7 0.2} "*already past*"
}

case rise_time_never_reaches {
    fails {records::rise_time [lrange $rising_times 0 2000] [lrange $rising_values 0 2000] 1e-6 0.2 0.7} "*never reaches 90%*"
}

case rise_time_levels_out_of_order {
    fails {records::rise_time $rising_times $rising_values 1e-6 0.2 0.7 0.9 0.1} "*between 0 and 1 in order*"
}

# overshoot, 100*exp(-pi) for butterworth

case overshoot_exponential {
    near [records::overshoot_pct $rising_times $rising_values 1e-6 0.2 0.7] 0.0 1e-9 overshoot
}

case overshoot_butterworth_rising {
    near [records::overshoot_pct $section_times $section_rising 1e-6 0.85 0.95] [expr {100.0 * exp(-acos(-1.0))}] 2e-3 overshoot
}

case overshoot_butterworth_falling {
    near [records::overshoot_pct $section_times $section_falling 1e-6 0.95 0.85] [expr {100.0 * exp(-acos(-1.0))}] 2e-3 overshoot
}

# settling, tau*ln(100) for one pole to 1%

case settling_rising {
    relative [records::settling_time $rising_times $rising_values 1e-6 0.2 0.7] [expr {1e-6 * log(100.0)}] 1e-3 "settling time"
}

case settling_falling {
    relative [records::settling_time $falling_times $falling_values 1e-6 0.7 0.2 0.02] [expr {1e-6 * log(50.0)}] 1e-3 "2% settling time"
}

# butterworth falls back through 101% once, between its peak at pi/wd and the next extreme
case settling_butterworth {
    set pi [expr {acos(-1.0)}]
    set omega_d [expr {2.0 * $pi * 100e3 * sqrt(0.5)}]
    set low [expr {$pi / $omega_d}]
    set high [expr {2.0 * $pi / $omega_d}]
    for {set k 0} {$k < 60} {incr k} {
        set t [expr {0.5 * ($low + $high)}]
        set u [expr {1.0 - exp(-$omega_d * $t) * (cos($omega_d * $t) + sin($omega_d * $t))}]
        if {$u > 1.01} {
            set low $t
        } else {
            set high $t
        }
    }
    relative [records::settling_time $section_times $section_rising 1e-6 0.85 0.95] $low 1e-3 "settling time"
}

case settling_never {
    fails {records::settling_time [lrange $rising_times 0 4000] [lrange $rising_values 0 4000] 1e-6 0.2 0.7} "*does not settle*"
}

# level

case level_of_ramp {
    near [records::level {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12 level
}

case level_of_step_record {
    near [records::level $rising_times $rising_values 0 1e-6] 0.2 1e-12 level
}

case level_outside_record {
    fails {records::level {0 1 2} {0 1 2} 0.5 3} "*outside the record*"
}

# garbled or missing records

case step_garbled_value {
    fails {records::rise_time {0 1 2 3} {0 0.5x 1 1} 0.5 0 1} "*not a finite number*"
}

case step_unequal_lengths {
    fails {records::overshoot_pct {0 1 2 3} {0 1 1} 0.5 0 1} "*4 scale points but 3 values*"
}

case step_empty_record {
    fails {records::settling_time {} {} 0 0 1} "*at least two points*"
}

case step_time_not_increasing {
    fails {records::rise_time {0 2 1 3} {0 0 1 1} 0.5 0 1} "*not strictly increasing*"
}

case step_equal_levels {
    fails {records::rise_time $rising_times $rising_values 1e-6 0.5 0.5} "*equal initial and final*"
}

case step_time_outside_record {
    fails {records::overshoot_pct $rising_times $rising_values 25e-6 0.2 0.7} "*outside the record*"
}

# ideal section

case section_final_value {
    near [lindex $section_rising end] 0.95 1e-6 "final value"
}

case section_overdamped {
    fails {records::second_order_step 100e3 0.5 {0 1e-6} 0} "*above 0.5*"
}

# parameter sets

case parameter_set_read {
    set path [written_file ".C_MID(1.206900e-11)\n.GAIN2(-4.814419e+03)\n\n"]
    set parameters [records::parameter_set $path]
    expect [dict keys $parameters] {C_MID GAIN2} names
    near [dict get $parameters C_MID] 1.2069e-11 1e-20 C_MID
    near [dict get $parameters GAIN2] -4814.419 1e-9 GAIN2
}

case parameter_set_garbled {
    set path [written_file ".C_MID(1.206900e-11)\nC_FOUT 5e-12\n"]
    fails {records::parameter_set $path} "*line 2 is not .NAME(value)*"
}

case parameter_set_bad_number {
    set path [written_file ".C_MID(1.2o6e-11)\n"]
    fails {records::parameter_set $path} "*not a finite number*"
}

case parameter_set_twice {
    set path [written_file ".C_MID(1e-11)\n.C_MID(2e-11)\n"]
    fails {records::parameter_set $path} "*sets C_MID twice*"
}

case parameter_set_empty {
    set path [written_file ""]
    fails {records::parameter_set $path} "*empty*"
}

case parameter_set_missing {
    set path [written_file ""]
    file delete $path
    fails {records::parameter_set $path} "*no such parameter set*"
}

file delete {*}$written
finish
