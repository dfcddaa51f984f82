#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]
set scratch [scratch_folder model_test]

# complex helpers

case bridge_time_constant_of_a_series_rc {
    # 50 fF in series with 2.27 Mohm, read at 1 MHz: tau = R*C = 113.5 ns
    set omega [expr {2 * acos(-1.0) * 1e6}]
    set capacitance 50e-15
    set resistance 2.27e6
    set reactance [expr {-1.0 / ($omega * $capacitance)}]
    set magnitude [expr {$resistance * $resistance + $reactance * $reactance}]
    set admittance [list [expr {$resistance / $magnitude}] [expr {-$reactance / $magnitude}]]
    near [model::bridge_time_constant $admittance $capacitance] 113.5e-9 1e-12 "tau"
    near [model::bridge_time_constant [list 0.0 [expr {$omega * $capacitance}]] $capacitance] 0.0 1e-18 "a bare capacitor"
    fails {model::bridge_time_constant [list [expr {-$resistance / $magnitude}] [expr {-$reactance / $magnitude}]] $capacitance} "*negative series resistance*"
    fails {model::bridge_time_constant {0 0} $capacitance} "*no admittance*"
    fails {model::bridge_time_constant {1e-9 x} $capacitance} "*not a finite number*"
}

case bridge_capacitance_of_a_transadmittance {
    set omega [expr {2 * $pi * 100e3}]
    near [model::bridge_capacitance [list 2e-10 [expr {$omega * 50e-15}]] $omega] 50e-15 1e-19 "bridge"
    near [model::bridge_capacitance [list -2e-10 [expr {$omega * 20e-15}]] $omega] 20e-15 1e-19 "bridge with a negative real part"
    fails {model::bridge_capacitance {1e-10 -3e-8} $omega} "*negative capacitance*"
    fails {model::bridge_capacitance {1e-10 3e-8} 0} "*must be positive*"
    near [model::bridge_capacitance {1e-10} $omega] 0.0 1e-30 "a real admittance has no bridge"
    fails {model::bridge_capacitance {1e-10 3e-8 1.0} $omega} "*not a complex pair*"
    fails {model::bridge_capacitance {1e-10 x} $omega} "*not a finite number*"
}

case gain_db_at_of_a_single_pole {
    set freqs {}
    set response {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 40.0)}]
        set x [expr {$f / 1e5}]
        lappend freqs $f
        lappend response [list [expr {1.0 / (1.0 + $x * $x)}] [expr {-$x / (1.0 + $x * $x)}]]
    }
    near [model::gain_db_at $freqs $response 1e5] [expr {-10 * log10(2.0)}] 1e-9 "gain at the pole"
    near [model::gain_db_at $freqs $response 1e6] [expr {-10 * log10(101.0)}] 1e-9 "gain at the last point"
    near [model::gain_db_at $freqs $response 2e5] [expr {-10 * log10(5.0)}] 0.01 "gain between points"
    fails {model::gain_db_at $freqs $response 2e6} "*outside*"
    fails {model::gain_db_at $freqs [lreplace $response 3 3 {0.0 0.0}] 2e5} "*not positive*"
    fails {model::gain_db_at [lreverse $freqs] $response 2e5} "*not strictly increasing*"
}

case lag_of_a_lagging_value {
    set z [list [expr {cos(1.5 * $pi / 180)}] [expr {-sin(1.5 * $pi / 180)}]]
    near [model::lag_deg $z] 1.5 1e-9 "lag of 1.5 degrees"
    near [model::lag_deg [list 1.0 0.05]] [expr {-atan(0.05) * 180 / $pi}] 1e-9 "a lead reads as a negative lag"
}

case pole_gain_of_a_single_pole {
    # 2/(1 + j*0.3)
    set z [list [expr {2.0 / 1.09}] [expr {-0.6 / 1.09}]]
    near [model::pole_gain $z] 2.0 1e-9 "pole gain"
}

case lag_of_an_inverted_value_fails {
    fails {model::lag_deg {-1.0 0.01}} "*positive real part*"
    fails {model::pole_gain {-0.5 -0.01}} "*positive real part*"
    fails {model::lag_deg {abc 0.1}} "*not a finite number*"
}

case negate_and_subtract {
    expect [model::negate {1.5 -2.0}] {-1.5 2.0} negate
    expect [model::subtract {1.0 2.0} {0.25 3.0}] {0.75 -1.0} "a minus b"
    expect [model::subtract {0.25 3.0} {1.0 2.0}] {-0.75 1.0} "b minus a"
}

# trim law fit

proc law_currents {unit iref {bend 0.0}} {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        set units [expr {36.0 + $code}]
        lappend currents [expr {$unit * $iref * $units * (1.0 + $bend * ($code - 7.5))}]
    }
    return $currents
}

case unit_fit_exact_law {
    near [model::unit_fit [law_currents [expr {1.0 / 99}] 1.1e-6] 1.1e-6] [expr {1.0 / 99}] 1e-12 unit
    near [model::unit_fit_error [law_currents [expr {1.0 / 99}] 1.1e-6] 1.1e-6] 0.0 1e-9 "fit error"
}

case unit_fit_error_of_a_bent_law {
    # 0.1% per code about the middle gives at most about 0.75% at the ends
    set error [model::unit_fit_error [law_currents 0.01 1e-6 0.001] 1e-6]
    if {$error < 0.6 || $error > 0.9} {
        error "fit error of a bent law is $error%, expected about 0.75%"
    }
}

case unit_fit_bad_input_fails {
    fails {model::unit_fit [lrange [law_currents 0.01 1e-6] 0 14] 1e-6} "*16 currents*"
    fails {model::unit_fit [lreplace [law_currents 0.01 1e-6] 3 3 nan] 1e-6} "*not a finite number*"
    fails {model::unit_fit [law_currents 0.01 1e-6] 0} "*must be positive*"
}

# worst error

case worst_error_in_both_orders {
    expect [model::worst_error {0.2 -0.7 0.5}] -0.7 "negative worst"
    expect [model::worst_error {0.7 -0.2 0.5}] 0.7 "positive worst"
    expect [model::worst_error {0.5 -0.2 0.7}] 0.7 "worst last"
    fails {model::worst_error {}} "*no errors*"
    fails {model::worst_error {0.1 x}} "*not a finite number*"
}

# second-order response with a known corner and q

proc lowpass {f0 q freqs} {
    set response {}
    foreach f $freqs {
        set x [expr {$f / $f0}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {$x / $q}]
        set d [expr {$re * $re + $im * $im}]
        lappend response [list [expr {$re / $d}] [expr {-$im / $d}]]
    }
    return $response
}

set grid {}
for {set k 0} {$k <= 120} {incr k} {
    lappend grid [expr {1e3 * 10 ** ($k / 40.0)}]
}

case f0_and_q_of_a_lowpass {
    lassign [model::f0_and_q $grid [lowpass 93e3 0.62 $grid] 1.0] f0 q
    near [expr {$f0 / 93e3}] 1.0 0.002 "f0 over 93 kHz"
    near $q 0.62 0.003 q
    lassign [model::f0_and_q $grid [lowpass 107e3 0.80 $grid] 1.0] f0 q
    near [expr {$f0 / 107e3}] 1.0 0.002 "f0 over 107 kHz"
    near $q 0.80 0.004 q
}

case f0_and_q_low_gain_scales_q {
    set response [lmap z [lowpass 100e3 0.7 $grid] {lmap part $z {expr {0.5 * $part}}}]
    lassign [model::f0_and_q $grid $response 0.5] f0 q
    near $q 0.7 0.003 "q against a gain of 0.5"
    fails {model::f0_and_q $grid $response 0} "*must be positive*"
}

# a record of two tones with a known phase between them

proc tone_record {path freqs lags_deg {periods 4}} {
    global pi
    set length [expr {$periods / [lindex $freqs 0]}]
    set header "time"
    set k 0
    foreach freq $freqs {
        append header " in_$k out_$k"
        incr k
    }
    set lines [list $header]
    set steps 4000
    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {1e-4 + $length * $n / $steps}]
        set line [format %.12e $t]
        foreach freq $freqs lag $lags_deg {
            set angle [expr {2 * $pi * $freq * $t}]
            append line [format " %.12e %.12e" [expr {0.9 + 1e-3 * sin($angle)}] \
                [expr {0.9 + 0.7e-3 * sin($angle - $lag * $pi / 180)}]]
        }
        lappend lines $line
    }
    write_file $path "[join $lines \n]\n"
}

case response_of_record_reads_each_tone {
    set path [file join $scratch tones.txt]
    tone_record $path {90e3 110e3} {60.0 120.0}
    lassign [model::response_of_record $path [dict create freqs {90e3 110e3}]] freqs response
    set phases [measure::phase_deg $response]
    near [lindex $phases 0] -60.0 0.05 "phase at 90 kHz"
    near [lindex $phases 1] -120.0 0.05 "phase at 110 kHz"
    near [lindex [measure::magnitude $response] 1] 0.7 0.001 "gain at 110 kHz"
}

case response_of_record_bad_input_fails {
    set path [file join $scratch tones.txt]
    tone_record $path {90e3 110e3} {60.0 120.0}
    fails {model::response_of_record $path [dict create freqs {90e3 110e3 130e3}]} "*no vector in_2*"
    tone_record $path {90e3} {60.0} 1
    fails {model::response_of_record $path [dict create freqs {90e3}]} "*fewer than two periods*"
    fails {model::response_of_record [file join $scratch missing.txt] [dict create freqs {90e3}]} "*no such wrdata file*"
}

# the model itself: an ideal Butterworth, then 2 degrees of excess phase in each OTA, which must lower
# the -90 degree crossing by 2.3% (a factor of 2 in the lag would show 4.6%)

set ideal [dict create TAIL1_UNIT [expr {1.0 / 99}] TAIL2_UNIT [expr {1.0 / 99}] \
    GM_PER_AMP1 13.0 GM_PER_AMP2 13.0 LAG1_DEG 0.0 LAG2_DEG 0.0 GAIN1 1e12 GAIN2 1e12 \
    BUFFER_GAIN 1.0 BUFFER_LAG_DEG 0.0 OFFSET 0.0 C_BRIDGE 0.0 TAU_BRIDGE 0.0]
set gm [expr {13.0 * 43.0 / 99 * 1e-6}]
set geometric [expr {$gm / (2 * $pi * 100e3)}]
dict set ideal C_MID [expr {$geometric * sqrt(2.0)}]
dict set ideal C_FOUT [expr {$geometric / sqrt(2.0)}]

proc model_f0_and_q {name parameters} {
    global root scratch
    return [lrange [model::f0_and_q_of_model $root $scratch $name $parameters 7 1e-6 1.8] 0 1]
}

case model_ideal_butterworth {
    lassign [model_f0_and_q ideal $ideal] f0 q
    near [expr {$f0 / 100e3}] 1.0 0.003 "f0 over 100 kHz"
    near $q [expr {sqrt(0.5)}] 0.004 q
}

case model_excess_phase_moves_the_crossing {
    lassign [model_f0_and_q ideal $ideal] f0_ideal
    set lagging $ideal
    dict set lagging LAG1_DEG 2.0
    dict set lagging LAG2_DEG 2.0
    lassign [model_f0_and_q lagging $lagging] f0_lagging
    near [expr {100.0 * (1.0 - $f0_lagging / $f0_ideal)}] 2.31 0.15 "crossing shift in percent"
}

case model_bridge_sets_the_floor {
    # H = (1 + s^2*tau1*tau2*C_BRIDGE/C_FOUT) / (1 + s*tau1 + s^2*tau1*tau2), so a bridge of C_FOUT/100
    # puts a notch at 1 MHz and the gain at 3 MHz near -41.0 dB, against -59.1 dB without it
    set bridged $ideal
    dict set bridged C_BRIDGE [expr {[dict get $ideal C_FOUT] / 100}]
    foreach parameters [list $ideal $bridged] ratio {0.0 0.01} {
        set swept [model::run $root $scratch band $parameters 7 1e-6 1.8 2e6 3e6 2]
        lassign [model::response_of_record [file join $scratch band.txt] $swept] freqs response
        set x 30.0
        set expected [expr {20 * log10(abs(1.0 - $x * $x * $ratio) / hypot(1.0 - $x * $x, $x * sqrt(2.0)))}]
        near [model::gain_db_at $freqs $response 3e6] $expected 0.3 "gain at 3 MHz with a bridge of C_FOUT*$ratio"
    }
}

case model_bridge_pole_lifts_the_floor {
    # the bridge through a pole at 1 MHz: C_BRIDGE/C_FOUT becomes ratio/(1 + j*f/1 MHz) above, so the
    # gain at 3 MHz is -47.5 dB, between the bare bridge's -41.0 dB and the ideal -59.1 dB
    set bridged $ideal
    dict set bridged C_BRIDGE [expr {[dict get $ideal C_FOUT] / 100}]
    dict set bridged TAU_BRIDGE [expr {1.0 / (2 * $pi * 1e6)}]
    set swept [model::run $root $scratch band_pole $bridged 7 1e-6 1.8 2e6 3e6 2]
    lassign [model::response_of_record [file join $scratch band_pole.txt] $swept] freqs response
    set x 30.0
    set ratio 0.01
    set pole 3.0
    # numerator 1 - x^2*ratio/(1 + j*pole), denominator 1 - x^2 + j*x*sqrt(2)
    set k [expr {$x * $x * $ratio / (1.0 + $pole * $pole)}]
    set numerator [expr {hypot(1.0 - $k, $k * $pole)}]
    set expected [expr {20 * log10($numerator / hypot(1.0 - $x * $x, $x * sqrt(2.0)))}]
    near [model::gain_db_at $freqs $response 3e6] $expected 0.3 "gain at 3 MHz with the bridge's pole"
}

case model_garbled_parameter_fails {
    set broken $ideal
    dict set broken C_MID nan
    fails {model::run $root $scratch broken $broken 7 1e-6 1.8} "*not a finite number*"
    fails {model::run $root $scratch broken $ideal 7 1e-6 1.8 150e3 70e3} "*run upwards*"
    fails {model::run $root $scratch broken $ideal 7 1e-6 1.8 70e3 150e3 1} "*at least two tones*"
}

case model_far_corner_is_found {
    # half of the ideal capacitance puts the corner at 200 kHz, far outside the fine sweep about 100 kHz
    set small $ideal
    dict set small C_MID [expr {[dict get $ideal C_MID] / 2}]
    dict set small C_FOUT [expr {[dict get $ideal C_FOUT] / 2}]
    lassign [model_f0_and_q small $small] f0
    near [expr {$f0 / 200e3}] 1.0 0.005 "f0 over 200 kHz"
}

file delete -force $scratch
finish
