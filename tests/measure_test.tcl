#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
set cases [file join $root tests cases]

source [file join $root tests harness.tcl]

proc near_db {actual expected tolerance_db what} {
    set actual_db [expr {20.0 * log10($actual)}]
    set expected_db [expr {20.0 * log10($expected)}]
    if {abs($actual_db - $expected_db) > $tolerance_db} {
        error "$what is [format %.3f $actual_db] dB, expected [format %.3f $expected_db] dB within $tolerance_db dB"
    }
}

proc same_list {actual expected tolerance what} {
    if {[llength $actual] != [llength $expected]} {
        error "$what has [llength $actual] items, expected [llength $expected]"
    }
    foreach a $actual e $expected {
        near $a $e $tolerance $what
    }
}

set pi [expr {acos(-1.0)}]

# read_wrdata

case read_wrdata_ac_example {
    set data [measure::read_wrdata [file join $cases measure_ac_example.txt]]
    if {[lsort [dict keys $data]] ne [lsort {scale v(out) v(in)}]} {
        error "keys are [dict keys $data]"
    }
    same_list [dict get $data scale] {10.0 31.6227766} 1e-9 scale
    same_list [lindex [dict get $data v(out)] 0] {0.996067682 -0.0625847783} 1e-12 "v(out) point 0"
    same_list [lindex [dict get $data v(out)] 1] {0.962020936 -0.191145638} 1e-12 "v(out) point 1"
    same_list [lindex [dict get $data v(in)] 1] {1.0 0.0} 1e-12 "v(in) point 1"
}

case read_wrdata_real_vectors {
    set data [measure::read_wrdata [file join $cases measure_tran_real.txt]]
    same_list [dict get $data scale] {0 1e-9 3e-9} 1e-18 scale
    same_list [dict get $data v(out)] {0.9 0.91 0.93} 1e-12 v(out)
    same_list [dict get $data i(vdd)] {-1.2e-5 -1.25e-5 -1.3e-5} 1e-15 i(vdd)
}

case read_wrdata_missing_file {
    fails {measure::read_wrdata [file join $cases measure_does_not_exist.txt]} "*no such*"
}

case read_wrdata_empty_file {
    fails {measure::read_wrdata [file join $cases measure_empty.txt]} "*empty*"
}

case read_wrdata_header_only {
    fails {measure::read_wrdata [file join $cases measure_header_only.txt]} "*no data rows*"
}

case read_wrdata_no_header {
    fails {measure::read_wrdata [file join $cases measure_no_header.txt]} "*header*"
}

case read_wrdata_short_row {
    fails {measure::read_wrdata [file join $cases measure_short_row.txt]} "*line 3 has 4 fields, expected 5*"
}

case read_wrdata_long_row {
    fails {measure::read_wrdata [file join $cases measure_long_row.txt]} "*line 2 has 6 fields, expected 5*"
}

case read_wrdata_text_field {
    fails {measure::read_wrdata [file join $cases measure_text_field.txt]} "*not a finite number: 'overflow'*"
}

case read_wrdata_nan_field {
    fails {measure::read_wrdata [file join $cases measure_nan_field.txt]} "*not a finite number: '-nan'*"
}

case read_wrdata_scale_not_increasing {
    fails {measure::read_wrdata [file join $cases measure_scale_order.txt]} "*not strictly increasing at line 4*"
}

# complex vectors

case ratio_known_quotient {
    set forward [measure::ratio {{1 2} {0 -3}} {{3 4} {2 0}}]
    same_list [lindex $forward 0] {0.44 0.08} 1e-12 "(1+2j)/(3+4j)"
    same_list [lindex $forward 1] {0 -1.5} 1e-12 "-3j/2"
    set backward [measure::ratio {{3 4}} {{1 2}}]
    same_list [lindex $backward 0] {2.2 -0.4} 1e-12 "(3+4j)/(1+2j)"
}

case ratio_length_mismatch {
    fails {measure::ratio {{1 0} {2 0}} {{1 0}}} "*unequal length*"
}

case ratio_zero_denominator {
    fails {measure::ratio {{1 0} {2 0}} {{1 0} {0 0}}} "*zero denominator at point 1*"
}

case magnitude_known {
    same_list [measure::magnitude {{3 4} {-5 12} {0 -2}}] {5 13 2} 1e-12 magnitude
}

case phase_deg_principal_start {
    set phase [measure::phase_deg {{-1 -0.001} {-1 0.001}}]
    near [lindex $phase 0] [expr {-180.0 + 0.001 * 180 / $pi}] 1e-6 "first point"
    near [lindex $phase 1] [expr {-180.0 - 0.001 * 180 / $pi}] 1e-6 "second point"
}

case phase_deg_unwrap_falling {
    set points {}
    set expected {}
    for {set degrees 20} {$degrees >= -400} {incr degrees -15} {
        set angle [expr {$degrees * $pi / 180}]
        lappend points [list [expr {2 * cos($angle)}] [expr {2 * sin($angle)}]]
        lappend expected $degrees
    }
    same_list [measure::phase_deg $points] $expected 1e-9 phase
}

case phase_deg_unwrap_rising {
    set points {}
    set expected {}
    for {set degrees -135} {$degrees <= 300} {incr degrees 15} {
        set angle [expr {$degrees * $pi / 180}]
        lappend points [list [expr {cos($angle)}] [expr {sin($angle)}]]
        lappend expected $degrees
    }
    same_list [measure::phase_deg $points] $expected 1e-9 phase
}

# crossing and at

case crossing_log_interpolation {
    near [measure::crossing {100 1000} {0 10} 5] [expr {sqrt(1e5)}] 1e-9 crossing
}

case crossing_first_falling_then_rising {
    set freqs {1 10 100 1000}
    near [measure::crossing $freqs {0 -2 -2 0} -1] [expr {sqrt(10)}] 1e-9 "falling first"
    near [measure::crossing $freqs {-2 -2 0 -2} -1] [expr {sqrt(1e3)}] 1e-9 "rising first"
}

case crossing_first_rising_then_falling {
    set freqs {1 10 100 1000}
    near [measure::crossing $freqs {-2 0 0 -2} -1] [expr {sqrt(10)}] 1e-9 "rising first"
    near [measure::crossing $freqs {0 0 -2 0} -1] [expr {sqrt(1e3)}] 1e-9 "falling first"
}

case crossing_none {
    fails {measure::crossing {1 10 100} {0 -10 -50} -90} "*never cross*"
}

case at_log_interpolation {
    near [measure::at {10 1000 1e5} {0 2 -2} 100] 1.0 1e-12 "rising segment"
    near [measure::at {10 1000 1e5} {0 2 -2} 1e4] 0.0 1e-12 "falling segment"
    near [measure::at {10 1000 1e5} {0 2 -2} 1e5] -2.0 1e-12 "last point"
}

case at_outside_range {
    fails {measure::at {10 1000} {0 2} 5} "*outside*"
    fails {measure::at {10 1000} {0 2} 2000} "*outside*"
}

case db_known {
    near [measure::db 10] 20.0 1e-12 "db 10"
    near [measure::db 0.5] -6.020599913 1e-9 "db 0.5"
}

case db_not_positive {
    fails {measure::db 0} "*not positive*"
    fails {measure::db -1} "*not positive*"
}

# analytic second-order low-pass through read_wrdata

proc lowpass_file {path f0 q} {
    set text " frequency       v(out)          v(out)          v(in)           v(in)\n"
    set source [list [expr {0.5 * cos($::pi / 6)}] [expr {0.5 * sin($::pi / 6)}]]
    for {set index 0} {$index <= 120} {incr index} {
        set f [expr {10.0 * 10.0 ** ($index / 20.0)}]
        set x [expr {$f / $f0}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {$x / $q}]
        set norm [expr {$re * $re + $im * $im}]
        set h [list [expr {$re / $norm}] [expr {-$im / $norm}]]
        lassign $source a b
        lassign $h c d
        set out [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
        append text [format " %.8e  % .8e  % .8e  % .8e  % .8e\n" $f {*}$out {*}$source]
    }
    write_file $path $text
}

set lowpass_f0 97.3e3
set lowpass_q 0.72

case lowpass_phase_crossing_at_f0 {
    set channel [file tempfile path measure_lowpass]
    close $channel
    lowpass_file $path $lowpass_f0 $lowpass_q
    set data [measure::read_wrdata $path]
    file delete $path
    set h [measure::ratio [dict get $data v(out)] [dict get $data v(in)]]
    set phase [measure::phase_deg $h]
    relative [measure::crossing [dict get $data scale] $phase -90] $lowpass_f0 0.001 "-90 degree crossing"
}

case lowpass_peak_ratio_is_q {
    set channel [file tempfile path measure_lowpass]
    close $channel
    lowpass_file $path $lowpass_f0 $lowpass_q
    set data [measure::read_wrdata $path]
    file delete $path
    set gain [measure::magnitude [measure::ratio [dict get $data v(out)] [dict get $data v(in)]]]
    set ratio [expr {[measure::at [dict get $data scale] $gain $lowpass_f0] / [lindex $gain 0]}]
    relative $ratio $lowpass_q 0.005 "|H(f0)|/|H(0)|"
}

# transient records with uneven steps

set tone_f 20e3
set tone_period [expr {1.0 / $tone_f}]
set tone_harmonics {1 1.0 0.3 2 0.02 1.1 3 0.005 2.0 5 0.002 -0.7}

proc uneven_record {periods amplitude_of} {
    global tone_f tone_period pi
    set times {}
    set values {}
    set t 0.0
    set index 0
    set stop [expr {$periods * $tone_period}]
    while {$t < $stop} {
        lappend times $t
        lappend values [{*}$amplitude_of $t]
        set fraction [expr {fmod($index * 0.6180339887, 1.0)}]
        set t [expr {$t + $tone_period / 1000.0 * (0.5 + $fraction)}]
        incr index
    }

    # end exactly at the stop time, as a transient record does
    if {$stop - [lindex $times end] < $tone_period / 4000.0} {
        set times [lrange $times 0 end-1]
        set values [lrange $values 0 end-1]
    }
    lappend times $stop
    lappend values [{*}$amplitude_of $stop]
    return [list $times $values]
}

proc distorted {t} {
    global tone_f tone_harmonics pi
    set value 0.9
    foreach {order amplitude phase} $tone_harmonics {
        set value [expr {$value + $amplitude * sin(2 * $pi * $order * $tone_f * $t + $phase)}]
    }
    return $value
}

proc stepped {t} {
    global tone_f tone_period pi
    set amplitude [expr {$t < 5 * $tone_period ? 1.0 : 2.0}]
    return [expr {0.9 + $amplitude * sin(2 * $pi * $tone_f * $t)}]
}

lassign [uneven_record 6 distorted] distorted_times distorted_values
lassign [uneven_record 10 stepped] stepped_times stepped_values

case tone_amplitude_uneven_steps {
    set from $tone_period
    set to [expr {6 * $tone_period}]
    near_db [measure::tone $distorted_times $distorted_values $tone_f $from $to] 1.0 0.1 fundamental
    near_db [measure::tone $distorted_times $distorted_values [expr {2 * $tone_f}] $from $to] 0.02 0.1 "second harmonic"
}

case tone_window_selects_segment {
    set middle [expr {5 * $tone_period}]
    set end [expr {10 * $tone_period}]
    near_db [measure::tone $stepped_times $stepped_values $tone_f 0 $middle] 1.0 0.1 "first half"
    near_db [measure::tone $stepped_times $stepped_values $tone_f $middle $end] 2.0 0.1 "second half"
}

case tone_window_within_tolerance {
    set to [expr {5.004 * $tone_period}]
    near_db [measure::tone $stepped_times $stepped_values $tone_f 0 $to] 1.0 0.1 fundamental
}

case tone_partial_period_fails {
    fails {measure::tone $stepped_times $stepped_values $tone_f 0 [expr {2.5 * $tone_period}]} "*not a whole number*"
    fails {measure::tone $stepped_times $stepped_values $tone_f 0 [expr {5.3 * $tone_period}]} "*not a whole number*"
}

case tone_window_outside_record {
    fails {measure::tone $stepped_times $stepped_values $tone_f [expr {-$tone_period}] $tone_period} "*outside the record*"
    fails {measure::tone $stepped_times $stepped_values $tone_f $tone_period 0} "*not before*"
}

case harmonics_amplitudes {
    set amplitudes [measure::harmonics $distorted_times $distorted_values $tone_f 5 $tone_period [expr {6 * $tone_period}]]
    if {[llength $amplitudes] != 5} {
        error "got [llength $amplitudes] amplitudes"
    }
    foreach order {1 2 3 5} expected {1.0 0.02 0.005 0.002} {
        near_db [lindex $amplitudes $order-1] $expected 0.1 "harmonic $order"
    }
    near [lindex $amplitudes 3] 0.0 1e-4 "harmonic 4"
}

case harmonics_thd {
    set amplitudes [measure::harmonics $distorted_times $distorted_values $tone_f 5 $tone_period [expr {6 * $tone_period}]]
    set expected [expr {20 * log10(sqrt(0.02 ** 2 + 0.005 ** 2 + 0.002 ** 2))}]
    near [measure::thd_db $amplitudes] $expected 0.1 thd_db
}

# phasors, whose phase the model bench reads

proc shifted {phase_deg t} {
    global tone_f pi
    return [expr {0.9 + 0.5 * cos(2 * $pi * $tone_f * $t + $phase_deg * $pi / 180.0)}]
}

proc phasor_phase_deg {phasor} {
    lassign $phasor re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

lassign [uneven_record 4 {shifted 30.0}] leading_times leading_values
lassign [uneven_record 4 {shifted -120.0}] lagging_times lagging_values

case tone_phasor_of_shifted_cosine {
    set to [expr {4 * $tone_period}]
    set phasor [measure::tone_phasor $leading_times $leading_values $tone_f 0 $to]
    near [phasor_phase_deg $phasor] 30.0 0.05 "phase of a cosine leading by 30 degrees"
    near_db [lindex [measure::magnitude [list $phasor]] 0] 0.5 0.05 amplitude
}

case tone_phasor_of_sine {
    set to [expr {5 * $tone_period}]
    near [phasor_phase_deg [measure::tone_phasor $stepped_times $stepped_values $tone_f 0 $to]] -90.0 0.05 "phase of a sine"
}

case tone_phasor_ratio_in_both_orders {
    set to [expr {4 * $tone_period}]
    set lead [measure::tone_phasor $leading_times $leading_values $tone_f 0 $to]
    set lag [measure::tone_phasor $lagging_times $lagging_values $tone_f 0 $to]
    near [lindex [measure::phase_deg [measure::ratio [list $lag] [list $lead]]] 0] -150.0 0.05 "lagging over leading"
    near [lindex [measure::phase_deg [measure::ratio [list $lead] [list $lag]]] 0] 150.0 0.05 "leading over lagging"
}

case tone_phasor_window_start_is_time_zero {
    set from $tone_period
    set to [expr {3.25 * $tone_period}]
    fails {measure::tone_phasor $leading_times $leading_values $tone_f $from $to} "*not a whole number*"
    set quarter [expr {0.25 * $tone_period}]
    set to [expr {$quarter + 3 * $tone_period}]
    near [phasor_phase_deg [measure::tone_phasor $leading_times $leading_values $tone_f $quarter $to]] 120.0 0.05 \
        "phase seen from a quarter period later"
}

case tone_phasor_garbled_record_fails {
    set values [lreplace $leading_values 10 10 nan]
    fails {measure::tone_phasor $leading_times $values $tone_f 0 [expr {4 * $tone_period}]} "*not a finite number*"
    fails {measure::tone_phasor [lrange $leading_times 1 end] $leading_values $tone_f 0 [expr {4 * $tone_period}]} "*scale points*"
}

case harmonics_partial_period_fails {
    fails {measure::harmonics $distorted_times $distorted_values $tone_f 5 0 [expr {3.5 * $tone_period}]} "*not a whole number*"
}

# harmonics above the ninth

set high_harmonics {1 1.0 0.3 2 0.01 1.1 3 0.005 2.0 11 0.02 -0.4 15 0.008 0.9 16 0.05 0.2}

proc high_distorted {t} {
    global tone_f high_harmonics pi
    set value 0.9
    foreach {order amplitude phase} $high_harmonics {
        set value [expr {$value + $amplitude * sin(2 * $pi * $order * $tone_f * $t + $phase)}]
    }
    return $value
}

lassign [uneven_record 3 high_distorted] high_times high_values

case harmonics_thd_above_ninth {
    set amplitudes [measure::harmonics $high_times $high_values $tone_f 16 $tone_period [expr {3 * $tone_period}]]
    set through_ninth [expr {20 * log10(hypot(0.01, 0.005))}]
    set through_fifteenth [expr {20 * log10(sqrt(0.01 ** 2 + 0.005 ** 2 + 0.02 ** 2 + 0.008 ** 2))}]
    near [measure::thd_db $amplitudes 2 9] $through_ninth 0.1 "thd, harmonics 2 to 9"
    near [measure::thd_db $amplitudes 2 15] $through_fifteenth 0.1 "thd, harmonics 2 to 15"
    near_db [lindex $amplitudes 10] 0.02 0.1 "harmonic 11"
    near_db [lindex $amplitudes 14] 0.008 0.1 "harmonic 15"
}

# a 20 kHz tone at the thd bench's level, tones near the sampler's clock, and a 10 ns triangular kick
# every 5 us, written on a 20 ns grid with the kick's corners between its points

set kick_tones {1 0.05 0.3 2 1e-4 1.1 3 7e-5 2.0 9 1.25e-4 -0.7 11 1.4e-4 0.5 15 1.5e-4 -1.2 16 1e-3 0.8}
set kick_height 0.1
set kick_half_width 5e-9
set kick_period 5e-6

# one-sided amplitude of the kick train at 200 kHz, the tenth harmonic
set kick_h10 [expr {2.0 * $kick_height * $kick_half_width / $kick_period}]

proc kicked_record {stop_ns} {
    global kick_height
    set times {}
    set values {}
    for {set ns 0} {$ns <= $stop_ns} {incr ns 20} {
        lappend times [expr {$ns * 1e-9}]
        lappend values [kicked_value [lindex $times end] 0.0]
        if {$ns % 5000 == 1000} {
            foreach offset {5 10 15} height [list 0.0 $kick_height 0.0] {
                lappend times [expr {($ns + $offset) * 1e-9}]
                lappend values [kicked_value [lindex $times end] $height]
            }
        }
    }
    return [list $times $values]
}

proc kicked_value {t kick} {
    global kick_tones tone_f pi
    set value [expr {0.9 + $kick}]
    foreach {order amplitude phase} $kick_tones {
        set value [expr {$value + $amplitude * sin(2 * $pi * $order * $tone_f * $t + $phase)}]
    }
    return $value
}

proc kicked_file {path stop_ns} {
    lassign [kicked_record $stop_ns] times values
    set text " time              v(out)\n"
    foreach t $times value $values {
        append text [format " %.10e  %.10e\n" $t $value]
    }
    write_file $path $text
}

lassign [kicked_record 200000] kicked_times kicked_values

case harmonics_narrow_kicks {
    set amplitudes [measure::harmonics $kicked_times $kicked_values $tone_f 15 100e-6 200e-6]
    near_db [lindex $amplitudes 0] 0.05 0.01 fundamental
    near_db [lindex $amplitudes 9] $kick_h10 0.1 "harmonic 10, the kick"
    foreach {order expected} {2 1e-4 9 1.25e-4 11 1.4e-4 15 1.5e-4} {
        near_db [lindex $amplitudes $order-1] $expected 0.1 "harmonic $order"
    }
    foreach order {4 5 6 7 8 12 13 14} {
        near [lindex $amplitudes $order-1] 0.0 1e-6 "harmonic $order"
    }
}

# the thd bench's own post-processing

proc tone_post_thd {folder} {
    global root
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches tone_post.tcl] thd 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

case tone_post_thd_counts_to_fifteen {
    set folder [scratch_folder measure_thd]
    kicked_file [file join $folder thd.txt] 200000
    set figures [tone_post_thd $folder]
    file delete -force $folder
    if {[lsort [dict keys $figures]] ne {h11_db h9_db thd_db}} {
        error "figures are [dict keys $figures]"
    }
    set sum [expr {$kick_h10 ** 2}]
    foreach {order amplitude phase} [lrange $kick_tones 3 end-3] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    near [dict get $figures thd_db] [expr {20 * log10(sqrt($sum) / 0.05)}] 0.05 thd_db
    near [dict get $figures h9_db] [expr {20 * log10(1.25e-4 / 0.05)}] 0.05 h9_db
    near [dict get $figures h11_db] [expr {20 * log10(1.4e-4 / 0.05)}] 0.05 h11_db
}

# tone_post.tcl on a folder that must fail with the pattern; the folder is removed either way
proc tone_post_thd_fails {folder pattern what} {
    set status [catch {tone_post_thd $folder} message]
    file delete -force $folder
    if {!$status || ![string match $pattern $message]} {
        error "expected $what to fail, got '$message'"
    }
}

case tone_post_thd_missing_record {
    set folder [scratch_folder measure_thd]
    tone_post_thd_fails $folder "*no such wrdata file*" "a missing record"
}

case tone_post_thd_garbled_record {
    set folder [scratch_folder measure_thd]
    set path [file join $folder thd.txt]
    kicked_file $path 200000
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 7000 [regsub {\S+$} [lindex $lines 7000] "-nan"]
    write_file $path [join $lines \n]
    tone_post_thd_fails $folder "*line 7001 field 2 is not a finite number: '-nan'*" "a garbled record"
}

case tone_post_thd_short_record {
    set folder [scratch_folder measure_thd]
    kicked_file [file join $folder thd.txt] 150000
    tone_post_thd_fails $folder "*outside the record*" "a record that stops at 150 us"
}

# thd_db

case thd_db_known {
    near [measure::thd_db {1 0.1}] -20.0 1e-9 "one harmonic"
    near [measure::thd_db {2 0.06 0.08}] -26.020599913 1e-9 "two harmonics"
}

case thd_db_range {
    near [measure::thd_db {1 0.03 0.04} 3] -27.958800173 1e-9 "third only"
    near [measure::thd_db {1 0.03 0.04} 2 2] -30.457574906 1e-9 "second only"
}

case thd_db_fundamental_first {
    near [measure::thd_db {0.1 1}] 20.0 1e-9 "small fundamental"
}

case thd_db_zero_fundamental {
    fails {measure::thd_db {0 0.1 0.2}} "*zero fundamental*"
}

# windows of transient records

# 14 uA with a rectangular pulse of the given height and width starting at 1 us, 1 ns edges
proc pulse_record {height width} {
    set base 14e-6
    set times {0 1e-6 1.001e-6}
    set values [list $base $base [expr {$base + $height}]]
    lappend times [expr {1.001e-6 + $width}] [expr {1.002e-6 + $width}] 5e-6
    lappend values [expr {$base + $height}] $base $base
    return [list $times $values]
}

case edge_time_rising_and_falling {
    set times {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 0}
    near [measure::edge_time $times $values 0.9 rising] 1.5 1e-12 "rising"
    near [measure::edge_time $times $values 0.9 falling] 3.5 1e-12 "falling"
    near [measure::edge_time $times $values 0.45 rising] 1.25 1e-12 "rising at a quarter"
}

case edge_time_after_start {
    set times {0 1 2 3 4 5 6}
    set values {0 1.8 0 0 1.8 1.8 0}
    near [measure::edge_time $times $values 0.9 rising] 0.5 1e-12 "first rising"
    near [measure::edge_time $times $values 0.9 rising 1.0] 3.5 1e-12 "rising after 1"
    near [measure::edge_time $times $values 0.9 falling 2.0] 5.5 1e-12 "falling after 2"
}

case edge_time_missing_fails {
    fails {measure::edge_time {0 1 2} {0 0.5 0.8} 0.9 rising} "*never goes rising*"
    fails {measure::edge_time {0 1 2} {0 1.8 1.8} 0.9 falling} "*never goes falling*"
    fails {measure::edge_time {0 1 2} {0 1.8 1.8} 0.9 up} "*rising or falling*"
    fails {measure::edge_time {0 1 2} {0 x 1.8} 0.9 rising} "*not a finite number*"
}

case window_mean_ramp {
    near [measure::window_mean {0 2} {0 4} 0 2] 2.0 1e-12 "whole ramp"
    near [measure::window_mean {0 2} {0 4} 1 2] 3.0 1e-12 "upper half"
    near [measure::window_mean {0 1 3} {0 2 2} 0 3] [expr {5.0 / 3}] 1e-12 "ramp then flat"
}

case window_mean_outside_fails {
    fails {measure::window_mean {0 2} {0 4} -1 1} "*outside the record*"
    fails {measure::window_mean {0 2} {0 4} 1 1} "*empty*"
}

case peak_mean_wide_pulse {
    lassign [pulse_record 200e-6 600e-9] times values
    near [measure::peak_mean $times $values 0 5e-6 100e-9] 214e-6 1e-12 "full height"
}

case peak_mean_narrow_pulse {
    lassign [pulse_record 200e-6 50e-9] times values
    near [measure::peak_mean $times $values 0 5e-6 100e-9] [expr {14e-6 + 200e-6 * 51e-9 / 100e-9}] 1e-11 "half of the window"
}

case peak_mean_triangle {
    # a 2 us triangle of 1 at its apex: the best 1 us window is centred, mean 0.75
    set times {0 1 2 3 4}
    set values {0 0 1 0 0}
    near [measure::peak_mean $times $values 0 4 1] 0.75 1e-12 "centred window"
}

case peak_mean_picks_the_higher_pulse {
    set times {0 1 1.1 1.2 1.3 3 3.1 3.2 3.3 5}
    set low {0 0 2 2 0 0 5 5 0 0}
    set high {0 0 5 5 0 0 2 2 0 0}
    near [measure::peak_mean $times $low 0 5 0.1] 5.0 1e-12 "higher second"
    near [measure::peak_mean $times $high 0 5 0.1] 5.0 1e-12 "higher first"
}

case peak_mean_keeps_to_its_window {
    set times {0 1 1.1 1.2 1.3 3 3.1 3.2 3.3 5}
    set values {0 0 5 5 0 0 2 2 0 0}
    near [measure::peak_mean $times $values 2 5 0.1] 2.0 1e-12 "first pulse left out"
}

case peak_mean_negative_record {
    # a sink that draws less is the higher reading
    set times {0 1 2 3}
    set values {-3 -3 -1 -1}
    near [measure::peak_mean $times $values 0 3 0.5] -1.0 1e-12 "least negative"
}

case peak_mean_bad_window_fails {
    fails {measure::peak_mean {0 1 2} {1 2 3} 0 2 0} "*must be positive*"
    fails {measure::peak_mean {0 1 2} {1 2 3} 0 2 3} "*does not fit*"
    fails {measure::peak_mean {0 1 2} {1 2 3} 0 4 1} "*outside the record*"
    fails {measure::peak_mean {0 2 1} {1 2 3} 0 2 0.5} "*not strictly increasing*"
    fails {measure::peak_mean {0 1 2} {1 nan 3} 0 2 0.5} "*not a finite number*"
}

case extremes_known {
    set times {0 1 2 3 4}
    set values {0.9 0.62 1.05 0.9 0.9}
    same_list [measure::extremes $times $values 0 4] {0.62 1.05} 1e-12 "whole record"
    same_list [measure::extremes $times $values 1.5 4] {0.835 1.05} 1e-12 "from 1.5"
    same_list [measure::extremes $times $values 2.5 4] {0.9 0.975} 1e-12 "from 2.5"
}

case extremes_outside_fails {
    fails {measure::extremes {0 1} {0 1} 0 2} "*outside the record*"
}

finish
