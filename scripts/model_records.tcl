#!/usr/bin/env tclsh
# usage: tclsh scripts/model_records.tcl thd|step|search

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]
source [file join $root lib records.tcl]

set work [file join $root build model_records]
set document [file join $root doc model_records.rst]
set code 7

# the fixture's ptat reference
proc reference_current {temp} {
    return [expr {1e-6 * ($temp + 273.15) / 300.15}]
}

# the generated lines between ".. NAME start" and ".. NAME end" are replaced, the rest is kept
proc replace_block {path name lines} {
    set text [bench::slurp $path]
    set start ".. $name start"
    set end ".. $name end"
    set kept {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {$line eq $start} {
            if {$found} {
                error "$path holds '$start' twice"
            }
            lappend kept $line "" {*}$lines ""
            set inside 1
            set found 1
        } elseif {$line eq $end} {
            if {!$inside} {
                error "$path holds '$end' before '$start'"
            }
            lappend kept $line
            set inside 0
        } elseif {!$inside} {
            lappend kept $line
        }
    }
    if {!$found || $inside} {
        error "$path lacks the lines '$start' and '$end'"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

proc list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return $lines
}

# parameter sets of the model bench at the other corners, two runs at once
proc corner_sets {corners} {
    global root work
    set channels [dict create]
    foreach corner $corners {
        set out [file join $work parameters_$corner]
        file delete -force $out
        dict set channels $corner [open |[list signoff sim [file join $root signoff pemgmc.toml] model \
            --corner $corner --samples 0 -j 1 --out $out 2>@1] r]
    }
    set sets [dict create]
    dict for {corner channel} $channels {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "the model bench failed at $corner: $message\n$output"
        }
        set folder [file join $work parameters_$corner spec model $corner]
        set header [bench::slurp [file join $folder header.spice]]
        if {![regexp -line {^\.temp\s+(\S+)\s*$} $header -> temp] ||
                ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $header -> vdd]} {
            error "the model bench's header at $corner gives no .temp or vdd"
        }
        dict set sets $corner [dict create vdd [measure::number $vdd "vdd of $corner"] \
            temp [measure::number $temp "temperature of $corner"] \
            parameters [records::parameter_set [file join $folder model_parameters.txt]]]
    }
    return $sets
}

proc thd_records {} {
    global root work document code
    set amplitudes_mvpp {50 100 200 300 500 700 1000}
    set frequency 20e3
    set limit_db -40.0

    # the model's own defaults are the tt set
    set sets [dict create tt [dict create vdd 1.8 temp 27 parameters {}]]
    set sets [dict merge $sets [corner_sets {ss_cold ff_hot}]]

    set results [dict create]
    set f0_row [list "model f0 at code $code (kHz)"]
    dict for {corner set} $sets {
        set folder [file join $work thd $corner]
        file delete -force $folder
        file mkdir $folder
        set iref [reference_current [dict get $set temp]]

        # the sets are untrimmed at code 7, and the first OTA's input swing grows as f/f0
        set f0 [lindex [model::sweep $root $folder ac_$code [dict get $set parameters] $code $iref [dict get $set vdd]] 0]
        lappend f0_row [format %.1f [expr {$f0 / 1e3}]]
        puts [format "model_f0_khz %s = %.3f" $corner [expr {$f0 / 1e3}]]

        foreach amplitude $amplitudes_mvpp {
            set name thd_$amplitude
            model::simulate $root $folder $name model_record_tb [dict get $set parameters] \
                [dict create CODE $code IREF $iref VDD [dict get $set vdd] FREQ $frequency \
                    AMPLITUDE_VPP [expr {$amplitude / 1e3}]]
            set data [measure::read_wrdata [file join $folder $name.txt]]
            set times [dict get $data scale]
            set levels [measure::harmonics $times [dict get $data out] $frequency 15 [lindex $times 0] [lindex $times end]]
            set source [measure::harmonics $times [dict get $data in] $frequency 15 [lindex $times 0] [lindex $times end]]

            # a tone that is not clean would be read as the model's distortion
            if {[measure::thd_db $source 2 15] > -100.0} {
                error "the input tone at $amplitude mVpp, $corner, is not clean"
            }
            dict set results $corner $amplitude [measure::thd_db $levels 2 15]
            puts [format "thd_db %s %d mVpp = %.2f" $corner $amplitude [dict get $results $corner $amplitude]]
        }
    }

    # the record that the plots read
    set channel [open [file join $work thd.txt] w]
    puts $channel "amplitude_mvpp [dict keys $results]"
    foreach amplitude $amplitudes_mvpp {
        set row [list $amplitude]
        foreach corner [dict keys $results] {
            lappend row [format %.3f [dict get $results $corner $amplitude]]
        }
        puts $channel [join $row " "]
    }
    close $channel

    set header [list "input (mVpp)"]
    foreach corner [dict keys $results] {
        lappend header "$corner (dB)"
    }
    set rows {}
    foreach amplitude $amplitudes_mvpp {
        set row [list $amplitude]
        foreach corner [dict keys $results] {
            lappend row [format %.1f [dict get $results $corner $amplitude]]
        }
        lappend rows $row
    }

    # where each corner crosses the specification's limit, found between the amplitudes on a log scale
    set crossing_row [list "amplitude at -40 dB (mVpp)"]
    set verdict_row [list "specification, -40 dB at 100 mVpp"]
    foreach corner [dict keys $results] {
        set values [lmap amplitude $amplitudes_mvpp {dict get $results $corner $amplitude}]
        if {[lindex $values 0] > $limit_db} {
            lappend crossing_row "below [lindex $amplitudes_mvpp 0]"
        } elseif {[catch {measure::crossing $amplitudes_mvpp $values $limit_db} crossing]} {
            lappend crossing_row "above [lindex $amplitudes_mvpp end]"
        } else {
            lappend crossing_row [format %.0f $crossing]
            puts [format "crossing_mvpp %s = %.1f" $corner $crossing]
        }
        lappend verdict_row [expr {[dict get $results $corner 100] <= $limit_db ? "met" : "missed"}]
    }
    lappend rows $crossing_row $verdict_row $f0_row
    replace_block $document "model_thd" [list_table $header $rows]
}

proc step_records {} {
    global root work document code
    set folder [file join $work step]
    file delete -force $folder
    file mkdir $folder
    set iref [reference_current 27]
    set step_us 100.0
    set before_us 10.0
    set after_us 80.0

    # the model's own f0 and q at the code, from its ac testbench
    lassign [model::sweep $root $folder ac_$code {} $code $iref 1.8] model_f0 model_q
    puts [format "model_f0_khz = %.3f" [expr {$model_f0 / 1e3}]]
    puts [format "model_q = %.4f" $model_q]

    set rows {}
    foreach step_mv {10 100 500} {
        set name step_$step_mv
        set log [model::simulate $root $folder $name model_record_tb {} \
            [dict create CODE $code IREF $iref VDD 1.8 STEP_INPUT 1 STEP_V [expr {$step_mv / 1e3}] \
                STEP_US $step_us START_US [expr {$step_us - $before_us}] \
                RECORD_US [expr {$before_us + $after_us}] SAMPLE_NS 5.0]]
        set start [dict get [bench::figures $log step_s] step_s]
        set data [measure::read_wrdata [file join $folder $name.txt]]
        set times [dict get $data scale]
        set out [dict get $data out]
        set initial [records::level $times $out [lindex $times 0] $start]
        set final [records::level $times $out [expr {[lindex $times end] - 20e-6}] [lindex $times end]]
        set rise [records::rise_time $times $out $start $initial $final]
        set overshoot [records::overshoot_pct $times $out $start $initial $final]
        set settling [records::settling_time $times $out $start $initial $final 0.01]
        puts [format "step %d mV: rise_us = %.3f, overshoot_pct = %.2f, settling_us = %.3f, gain = %.5f" \
            $step_mv [expr {1e6 * $rise}] $overshoot [expr {1e6 * $settling}] [expr {($final - $initial) / ($step_mv / 1e3)}]]
        lappend rows [list "model, $step_mv mV step" [format %.2f [expr {1e6 * $rise}]] [format %.2f $overshoot] \
            [format %.2f [expr {1e6 * $settling}]]]
        if {$step_mv == 10} {
            set small_overshoot $overshoot
        }
    }

    # the pole q that gives the small step's overshoot, exp(-pi*zeta/sqrt(1 - zeta^2))
    set decrement [expr {-log($small_overshoot / 100.0)}]
    set pole_q [expr {sqrt(acos(-1.0) ** 2 + $decrement ** 2) / (2.0 * $decrement)}]
    puts [format "pole_q = %.4f" $pole_q]

    # ideal sections on the small step's time grid
    foreach {what f0 q} [list "ideal section, 100 kHz, model's Q ([format %.3f $model_q])" 100e3 $model_q \
            "ideal Butterworth, 100 kHz, Q 0.707" 100e3 [expr {sqrt(0.5)}]] {
        set ideal [records::second_order_step $f0 $q $times $start]
        set rise [records::rise_time $times $ideal $start 0.0 1.0]
        set overshoot [records::overshoot_pct $times $ideal $start 0.0 1.0]
        set settling [records::settling_time $times $ideal $start 0.0 1.0 0.01]
        puts [format "%s: rise_us = %.3f, overshoot_pct = %.2f, settling_us = %.3f" \
            $what [expr {1e6 * $rise}] $overshoot [expr {1e6 * $settling}]]
        lappend rows [list $what [format %.2f [expr {1e6 * $rise}]] [format %.2f $overshoot] \
            [format %.2f [expr {1e6 * $settling}]]]
    }

    set lines [list_table [list response "rise 10 to 90% (us)" "overshoot (%)" "settling to 1% (us)"] $rows]
    lappend lines "" [format "The model's own f0 at code %d is %.2f kHz and its Q is %.3f (model testbench at tt, 27 C, 1.8 V)." \
        $code [expr {$model_f0 / 1e3}] $model_q] \
        [format "The 10 mV step's overshoot belongs to a pole Q of %.3f." $pole_q]
    replace_block $document "model_step" $lines
}

# the tester's -90 degree search with tones of growing amplitude on test_in, tt set
proc search_records {} {
    global root work document code
    set folder [file join $work search]
    file delete -force $folder
    file mkdir $folder
    set iref [reference_current 27]
    set rows {}
    foreach amplitude_mvpp {2 20 50 100 150 200} {
        set f0 [lindex [model::sweep $root $folder search_$amplitude_mvpp {} $code $iref 1.8 70e3 150e3 25 \
            [expr {$amplitude_mvpp / 2e3}]] 0]
        if {$amplitude_mvpp == 2} {
            set small $f0
        }
        set shift [expr {100.0 * ($f0 / $small - 1.0)}]
        puts [format "search %d mVpp: f0_khz = %.3f, shift_pct = %.3f" $amplitude_mvpp [expr {$f0 / 1e3}] $shift]
        lappend rows [list $amplitude_mvpp [format %.2f [expr {$f0 / 1e3}]] [format %.2f $shift]]
    }
    replace_block $document "model_search" \
        [list_table [list "tone (mVpp)" "crossing (kHz)" "shift from 2 mVpp (%)"] $rows]
}

switch -- [lindex $argv 0] {
    thd { thd_records }
    step { step_records }
    search { search_records }
    default { error "usage: model_records.tcl thd|step|search" }
}
