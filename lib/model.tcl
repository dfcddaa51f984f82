namespace eval model {}

# complex numbers as {re im}

proc model::negate {z} {
    lassign [measure::complex_parts $z "value"] re im
    return [list [expr {-$re}] [expr {-$im}]]
}

proc model::subtract {a b} {
    lassign [measure::complex_parts $a "minuend"] a_re a_im
    lassign [measure::complex_parts $b "subtrahend"] b_re b_im
    return [list [expr {$a_re - $b_re}] [expr {$a_im - $b_im}]]
}

proc model::lag_deg {z} {
    lassign [measure::complex_parts $z "value"] re im
    if {$re <= 0} {
        error "a lag is read only from a value with a positive real part, got {$re $im}"
    }
    return [expr {-atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# the low-frequency gain of a single pole that gives z at the frequency where z was taken
proc model::pole_gain {z} {
    lassign [measure::complex_parts $z "value"] re im
    if {$re <= 0} {
        error "a pole's gain is read only from a value with a positive real part, got {$re $im}"
    }
    return [expr {hypot($re, $im) * hypot($re, $im) / $re}]
}

# capacitance of a transadmittance taken at angular frequency omega, from its imaginary part
proc model::bridge_capacitance {admittance omega} {
    lassign [measure::complex_parts $admittance "admittance"] re im
    set omega [measure::number $omega "angular frequency"]
    if {$omega <= 0} {
        error "angular frequency must be positive, got $omega"
    }
    if {$im < 0} {
        error "the bridge reads as a negative capacitance, admittance {$re $im}"
    }
    return [expr {$im / $omega}]
}

# time constant of a bridge that is a capacitance in series with a resistance, from its
# transadmittance at angular frequency omega: tau = R*C with R = Re(1/Y)
proc model::bridge_time_constant {admittance capacitance} {
    lassign [measure::complex_parts $admittance "admittance"] re im
    set capacitance [measure::number $capacitance "bridge capacitance"]
    if {$re == 0 && $im == 0} {
        error "the bridge has no admittance"
    }
    set resistance [expr {$re / ($re * $re + $im * $im)}]
    if {$resistance < 0} {
        error "the bridge reads as a negative series resistance, admittance {$re $im}"
    }
    return [expr {$resistance * $capacitance}]
}

# |response| in dB at f, interpolated on a logarithmic frequency grid
proc model::gain_db_at {freqs response f} {
    set decibels [lmap value [measure::magnitude $response] {measure::db $value}]
    return [measure::at $freqs $decibels $f]
}

# trim law Ib = Iu*(36 + code): least-squares unit over all sixteen codes, per ampere of iref
proc model::unit_fit {currents iref} {
    if {[llength $currents] != 16} {
        error "the trim law needs 16 currents, got [llength $currents]"
    }
    set iref [measure::number $iref "reference current"]
    if {$iref <= 0} {
        error "reference current must be positive, got $iref"
    }
    set currents [measure::numbers $currents "tail current"]
    set top 0.0
    set bottom 0.0
    set code 0
    foreach current $currents {
        set units [expr {36.0 + $code}]
        set top [expr {$top + $current * $units}]
        set bottom [expr {$bottom + $units * $units}]
        incr code
    }
    set unit [expr {$top / ($bottom * $iref)}]
    if {$unit <= 0} {
        error "the fitted unit is not positive: $unit"
    }
    return $unit
}

proc model::unit_fit_error {currents iref} {
    set unit [unit_fit $currents $iref]
    set worst 0.0
    set code 0
    foreach current $currents {
        set law [expr {$unit * $iref * (36.0 + $code)}]
        set worst [expr {max($worst, abs($current / $law - 1.0))}]
        incr code
    }
    return [expr {100.0 * $worst}]
}

# the error farthest from zero, with its sign
proc model::worst_error {errors} {
    set errors [measure::numbers $errors "error"]
    if {[llength $errors] == 0} {
        error "no errors to choose from"
    }
    set worst [lindex $errors 0]
    foreach value $errors {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# -90 degree crossing and |H(f0)| over the low-frequency gain
proc model::f0_and_q {freqs response low_gain} {
    set low_gain [measure::number $low_gain "low-frequency gain"]
    if {$low_gain <= 0} {
        error "low-frequency gain must be positive, got $low_gain"
    }
    set f0 [measure::crossing $freqs [measure::phase_deg $response] -90.0]
    set q [expr {[measure::at $freqs [measure::magnitude $response] $f0] / $low_gain}]
    return [list $f0 $q]
}

# a testbench around the model, compiled and run in the folder, which keeps its record as NAME.txt
proc model::simulate {root folder name top parameters overrides} {
    set macro {}
    dict for {parameter value} $parameters {
        lappend macro [format ".%s(%.9e)" $parameter [measure::number $value $parameter]]
    }
    set options {}
    dict for {parameter value} $overrides {
        lappend options -P$top.$parameter=$value
    }
    set image [file join $folder $name.vvp]
    set log_path [file join $folder $name.log]
    set sources [list [file join $root benches $top.sv] [file join $root model pemgmc_model.sv] \
        [file join $root rtl pemgmc_test_decoder.sv]]
    file mkdir $folder
    if {[catch {exec iverilog -g2012 -s $top -o $image -DMODEL_PARAMETERS=[join $macro ,] \
            {*}$options {*}$sources >& $log_path} message]} {
        error "iverilog failed on $name: $message (see $log_path)"
    }

    # the testbench writes its record into the folder that it runs in
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $image >>& $log_path} message]
    cd $here
    if {$failed} {
        error "vvp failed on $name: $message (see $log_path)"
    }
    set record [file join $folder $top.txt]
    if {![file exists $record]} {
        error "$name wrote no record (see $log_path)"
    }
    file rename -force $record [file join $folder $name.txt]
    return [bench::slurp $log_path]
}

# the model's testbench at one code, in a folder of the run, over tones from low to high
proc model::run {root folder name parameters code iref vdd {low 70e3} {high 150e3} {points 25} {amplitude 1e-3}} {
    foreach value [list $low $high] what {"lowest tone" "highest tone"} {
        measure::number $value $what
    }
    if {$low <= 0 || $high <= $low} {
        error "tones must run upwards from a positive frequency, got $low to $high"
    }
    if {![string is integer -strict $points] || $points < 2} {
        error "the model needs at least two tones, got '$points'"
    }
    # three periods of the lowest tone
    set record_us [expr {3e6 / $low}]
    set log [simulate $root $folder $name model_tb $parameters [dict create CODE $code IREF $iref VDD $vdd \
        F_LOW $low F_HIGH $high POINTS $points RECORD_US $record_us \
        AMPLITUDE [measure::number $amplitude "tone amplitude"]]]
    set count [llength [regexp -all -inline -line {^freq_\d+ = } $log]]
    if {$count != $points} {
        error "the model's testbench printed $count frequencies in place of $points (see [file join $folder $name.log])"
    }
    set names [list settle_s dc_gain dc_offset_v]
    for {set k 0} {$k < $count} {incr k} {
        lappend names freq_$k
    }
    set figures [bench::figures $log $names]
    set freqs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend freqs [dict get $figures freq_$k]
    }
    return [dict create freqs $freqs dc_gain [dict get $figures dc_gain] \
        dc_offset_v [dict get $figures dc_offset_v]]
}

# f0, q and the dc offset of one run of the model's testbench over its tones (arguments of run)
proc model::sweep {root folder name parameters code iref vdd args} {
    set swept [run $root $folder $name $parameters $code $iref $vdd {*}$args]
    lassign [response_of_record [file join $folder $name.txt] $swept] freqs response
    return [list {*}[f0_and_q $freqs $response [dict get $swept dc_gain]] [dict get $swept dc_offset_v]]
}

# the crossing from a coarse sweep, then from a fine one about it
proc model::f0_and_q_of_model {root folder name parameters code iref vdd} {
    set estimate [lindex [sweep $root $folder ${name}_coarse $parameters $code $iref $vdd 25e3 400e3 9] 0]
    return [sweep $root $folder $name $parameters $code $iref $vdd [expr {0.85 * $estimate}] [expr {1.15 * $estimate}] 17]
}

# out over in at each tone, over the most whole periods that the record holds
proc model::response_of_record {path run} {
    set data [measure::read_wrdata $path]
    set times [dict get $data scale]
    set start [lindex $times 0]
    set length [expr {[lindex $times end] - $start}]
    set freqs [dict get $run freqs]
    set response {}
    set k 0
    foreach freq $freqs {
        foreach vector [list in_$k out_$k] {
            if {![dict exists $data $vector]} {
                error "record $path has no vector $vector"
            }
        }
        set periods [expr {floor($length * $freq * (1.0 + 1e-9))}]
        if {$periods < 2} {
            error "record $path holds fewer than two periods of $freq Hz"
        }
        set stop [expr {min($start + $periods / $freq, [lindex $times end])}]
        set out [measure::tone_phasor $times [dict get $data out_$k] $freq $start $stop]
        set in [measure::tone_phasor $times [dict get $data in_$k] $freq $start $stop]
        lappend response [lindex [measure::ratio [list $out] [list $in]] 0]
        incr k
    }
    return [list $freqs $response]
}
