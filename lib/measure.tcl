namespace eval measure {
    namespace export read_wrdata ratio phase_deg magnitude crossing at db tone tone_phasor harmonics thd_db edge_time window_mean peak_mean extremes
}

# number checks

proc measure::is_finite {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    set value [expr {double($text)}]
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

proc measure::number {text what} {
    if {![is_finite $text]} {
        error "$what is not a finite number: '$text'"
    }
    return [expr {double($text)}]
}

proc measure::complex_parts {point what} {
    set parts [regexp -all -inline {\S+} $point]
    switch [llength $parts] {
        1 { return [list [number [lindex $parts 0] $what] 0.0] }
        2 { return [list [number [lindex $parts 0] $what] [number [lindex $parts 1] $what]] }
    }
    error "$what is not a complex pair {re im}: '$point'"
}

proc measure::numbers {values what} {
    set result {}
    set index 0
    foreach value $values {
        lappend result [number $value "$what point $index"]
        incr index
    }
    return $result
}

# frequencies or times for interpolation, positive where a logarithm is taken
proc measure::scale_checked {scale values what positive} {
    if {[llength $scale] != [llength $values]} {
        error "$what has [llength $scale] scale points but [llength $values] values"
    }
    if {[llength $scale] < 2} {
        error "$what needs at least two points"
    }
    set scale [numbers $scale "$what scale"]
    set previous {}
    foreach point $scale {
        if {$positive && $point <= 0} {
            error "$what scale must be positive, got $point"
        }
        if {$previous ne "" && $point <= $previous} {
            error "$what scale is not strictly increasing at $point"
        }
        set previous $point
    }
    return $scale
}

# reading ngspice wrdata output

proc measure::read_wrdata {path} {
    if {![file exists $path]} {
        error "no such wrdata file: $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open wrdata file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend lines $line_number $line
        }
    }
    if {[llength $lines] == 0} {
        error "wrdata file is empty: $path"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[is_finite [lindex $names 0]]} {
        error "wrdata file $path has no header line of vector names"
    }

    # adjacent equal names are the real and imaginary columns of one vector
    set vectors {}
    set column 1
    while {$column < [llength $names]} {
        set name [lindex $names $column]
        if {$name eq "scale" || [dict exists $vectors $name]} {
            error "wrdata file $path names vector '$name' twice"
        }
        if {[lindex $names $column+1] eq $name} {
            dict set vectors $name [list $column complex]
            incr column 2
        } else {
            dict set vectors $name [list $column real]
            incr column
        }
    }

    set width [llength $names]
    set rows {}
    foreach {line_number line} [lrange $lines 2 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wrdata file $path line $line_number has [llength $fields] fields, expected $width"
        }
        set row {}
        set field_number 1
        foreach field $fields {
            lappend row [number $field "wrdata file $path line $line_number field $field_number"]
            incr field_number
        }
        lappend rows $line_number $row
    }
    if {[llength $rows] == 0} {
        error "wrdata file $path has no data rows"
    }

    set scale {}
    foreach {line_number row} $rows {
        set point [lindex $row 0]
        if {[llength $scale] > 0 && $point <= [lindex $scale end]} {
            error "wrdata file $path scale is not strictly increasing at line $line_number"
        }
        lappend scale $point
    }

    set result [dict create scale $scale]
    dict for {name layout} $vectors {
        lassign $layout column kind
        set data {}
        foreach {line_number row} $rows {
            if {$kind eq "complex"} {
                lappend data [lrange $row $column $column+1]
            } else {
                lappend data [lindex $row $column]
            }
        }
        dict set result $name $data
    }
    return $result
}

# complex vectors

proc measure::ratio {numerator denominator} {
    if {[llength $numerator] != [llength $denominator]} {
        error "ratio of vectors of unequal length ([llength $numerator] and [llength $denominator])"
    }
    set result {}
    set index 0
    foreach top $numerator bottom $denominator {
        lassign [complex_parts $top "numerator point $index"] a b
        lassign [complex_parts $bottom "denominator point $index"] c d
        if {$c == 0 && $d == 0} {
            error "ratio has a zero denominator at point $index"
        }
        # scaled division keeps c*c + d*d from overflowing
        if {abs($c) >= abs($d)} {
            set r [expr {$d / $c}]
            set s [expr {$c + $d * $r}]
            lappend result [list [expr {($a + $b * $r) / $s}] [expr {($b - $a * $r) / $s}]]
        } else {
            set r [expr {$c / $d}]
            set s [expr {$c * $r + $d}]
            lappend result [list [expr {($a * $r + $b) / $s}] [expr {($b * $r - $a) / $s}]]
        }
        incr index
    }
    return $result
}

proc measure::magnitude {complexlist} {
    set result {}
    set index 0
    foreach point $complexlist {
        lassign [complex_parts $point "point $index"] re im
        lappend result [expr {hypot($re, $im)}]
        incr index
    }
    return $result
}

proc measure::phase_deg {complexlist} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set result {}
    set previous {}
    set index 0
    foreach point $complexlist {
        lassign [complex_parts $point "point $index"] re im
        if {$re == 0 && $im == 0} {
            error "phase of a zero at point $index is undefined"
        }
        set phase [expr {atan2($im, $re) * $degrees}]
        if {$previous ne ""} {
            set phase [expr {$phase + 360.0 * round(($previous - $phase) / 360.0)}]
        }
        lappend result $phase
        set previous $phase
        incr index
    }
    return $result
}

# reading curves against frequency

proc measure::crossing {freqs values target} {
    set freqs [scale_checked $freqs $values crossing 1]
    set values [numbers $values "crossing value"]
    set target [number $target "crossing target"]

    set previous {}
    foreach f $freqs value $values {
        set offset [expr {$value - $target}]
        if {$offset == 0} {
            return $f
        }
        if {$previous ne "" && $previous_offset * $offset < 0} {
            set low [expr {log10($previous)}]
            set fraction [expr {$previous_offset / ($previous_offset - $offset)}]
            return [expr {10.0 ** ($low + (log10($f) - $low) * $fraction)}]
        }
        set previous $f
        set previous_offset $offset
    }
    error "values never cross $target"
}

proc measure::at {freqs values f} {
    set freqs [scale_checked $freqs $values at 1]
    set values [numbers $values "at value"]
    set f [number $f "at frequency"]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "frequency $f is outside [lindex $freqs 0] to [lindex $freqs end]"
    }

    set last [expr {[llength $freqs] - 1}]
    for {set index 1} {$index < $last && [lindex $freqs $index] < $f} {incr index} {}
    set f1 [lindex $freqs $index-1]
    set f2 [lindex $freqs $index]
    set v1 [lindex $values $index-1]
    set v2 [lindex $values $index]
    set fraction [expr {log10($f / $f1) / log10($f2 / $f1)}]
    return [expr {$v1 + ($v2 - $v1) * $fraction}]
}

proc measure::db {x} {
    set x [number $x "db argument"]
    if {$x <= 0} {
        error "db of a value that is not positive: $x"
    }
    return [expr {20.0 * log10($x)}]
}

# spectra of transient records

# each phasor is the complex amplitude of a cosine with the window's start as time zero, and
# each is taken at its exact bin of the window rather than at freq,
# so a window that is off by up to 1% of a period leaks nothing from the dc level
proc measure::window_phasors {times values freq count from to} {
    set times [scale_checked $times $values "transient record" 0]
    set values [numbers $values "transient value"]
    set freq [number $freq "frequency"]
    if {$freq <= 0} {
        error "frequency must be positive, got $freq"
    }
    if {$from eq ""} {
        set from [lindex $times 0]
    }
    if {$to eq ""} {
        set to [lindex $times end]
    }
    set from [number $from "window start"]
    set to [number $to "window end"]
    if {$from >= $to} {
        error "window start $from is not before its end $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is outside the record [lindex $times 0] to [lindex $times end]"
    }

    set length [expr {$to - $from}]
    set periods [expr {$length * $freq}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 0.01} {
        error "window holds [format %.4g $periods] periods of $freq Hz, not a whole number"
    }

    # the window's points, with its ends interpolated
    set last [expr {[llength $times] - 1}]
    set index 0
    while {$index < $last - 1 && [lindex $times $index+1] <= $from} {
        incr index
    }
    set offsets {}
    set samples {}
    set t $from
    while {1} {
        set t1 [lindex $times $index]
        set t2 [lindex $times $index+1]
        set v1 [lindex $values $index]
        set v2 [lindex $values $index+1]
        lappend offsets [expr {$t - $from}]
        lappend samples [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
        if {$t2 >= $to} {
            break
        }
        set t $t2
        incr index
    }
    lappend offsets $length
    lappend samples [expr {$v1 + ($v2 - $v1) * ($to - $t1) / ($t2 - $t1)}]

    # the record is integrated as straight segments between its points, since resampling it on a
    # uniform grid aliases the sampler's nanosecond kicks onto the low harmonics
    # by parts, each segment adds dv*e(t)*(e(-j*theta) - 1)/theta, which keeps its precision as theta goes to zero
    set turn [expr {2.0 * acos(-1.0) / $length}]
    set phasors {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set omega [expr {$turn * $harmonic * $whole}]
        set re 0.0
        set im 0.0
        set previous_offset {}
        foreach offset $offsets sample $samples {
            set angle [expr {$omega * $offset}]
            set c [expr {cos($angle)}]
            set s [expr {-sin($angle)}]
            if {$previous_offset ne ""} {
                set theta [expr {$omega * ($offset - $previous_offset)}]
                if {$theta > 0} {
                    set half [expr {sin(0.5 * $theta)}]
                    set a [expr {-2.0 * $half * $half / $theta}]
                    set b [expr {-sin($theta) / $theta}]
                    set dv [expr {$sample - $previous_sample}]
                    set re [expr {$re + $dv * ($previous_c * $a - $previous_s * $b)}]
                    set im [expr {$im + $dv * ($previous_c * $b + $previous_s * $a)}]
                }
            } else {
                set first_c $c
                set first_s $s
                set first_sample $sample
            }
            set previous_offset $offset
            set previous_sample $sample
            set previous_c $c
            set previous_s $s
        }

        # the integral is (j*(v(end)*e(end) - v(start)*e(start)) + sum) / omega
        set re [expr {$re - ($sample * $s - $first_sample * $first_s)}]
        set im [expr {$im + ($sample * $c - $first_sample * $first_c)}]
        set scale [expr {2.0 / ($omega * $length)}]
        lappend phasors [list [expr {$scale * $re}] [expr {$scale * $im}]]
    }
    return $phasors
}

proc measure::window_spectrum {times values freq count from to} {
    return [magnitude [window_phasors $times $values $freq $count $from $to]]
}

proc measure::tone {times values freq {from {}} {to {}}} {
    return [lindex [window_spectrum $times $values $freq 1 $from $to] 0]
}

proc measure::tone_phasor {times values freq {from {}} {to {}}} {
    return [lindex [window_phasors $times $values $freq 1 $from $to] 0]
}

proc measure::harmonics {times values f0 n {from {}} {to {}}} {
    if {![string is integer -strict $n] || $n < 1} {
        error "harmonic count must be a positive integer, got '$n'"
    }
    return [window_spectrum $times $values $f0 $n $from $to]
}

proc measure::thd_db {amplitudes {first 2} {last {}}} {
    set amplitudes [numbers $amplitudes amplitude]
    if {$last eq ""} {
        set last [llength $amplitudes]
    }
    foreach bound [list $first $last] {
        if {![string is integer -strict $bound]} {
            error "harmonic range bound is not an integer: '$bound'"
        }
    }
    if {$first < 1 || $first > $last || $last > [llength $amplitudes]} {
        error "harmonic range $first to $last is outside 1 to [llength $amplitudes]"
    }
    set fundamental [expr {abs([lindex $amplitudes 0])}]
    if {$fundamental == 0} {
        error "thd with a zero fundamental"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes $first-1 $last-1] {
        set sum [expr {$sum + $amplitude * $amplitude}]
    }
    if {$sum == 0} {
        error "thd of harmonics that are all zero"
    }
    return [expr {20.0 * log10(sqrt($sum) / $fundamental)}]
}

# windows of transient records

# time at which a record is first level past from, crossing in the given direction, interpolated
proc measure::edge_time {times values level direction {from {}}} {
    set times [scale_checked $times $values "edge record" 0]
    set values [numbers $values "edge value"]
    set level [number $level "edge level"]
    if {$direction ni {rising falling}} {
        error "edge direction must be rising or falling, got '$direction'"
    }
    set sign [expr {$direction eq "rising" ? 1 : -1}]
    set from [expr {$from eq "" ? [lindex $times 0] : [number $from "edge start"]}]

    set previous {}
    foreach t $times value $values {
        set offset [expr {$sign * ($value - $level)}]
        if {$previous ne "" && $t > $from && $previous_offset < 0 && $offset >= 0} {
            set start [expr {max($previous, $from)}]
            set crossing [expr {$previous + ($t - $previous) * $previous_offset / ($previous_offset - $offset)}]
            if {$crossing >= $start} {
                return $crossing
            }
        }
        set previous $t
        set previous_offset $offset
    }
    error "record never goes $direction through $level after $from"
}

# running integral at each point of a record, trapezoidal
proc measure::cumulative {times values} {
    set result [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend result $total
    }
    return $result
}

# index of the last point at or before t, and never the last point
proc measure::segment {times t} {
    set low 0
    set high [expr {[llength $times] - 2}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# integral from the record's start to t, exact for a record that is linear between points
proc measure::integral_to {times values integrals t} {
    set k [segment $times $t]
    set t0 [lindex $times $k]
    set v0 [lindex $values $k]
    set slope [expr {([lindex $values $k+1] - $v0) / ([lindex $times $k+1] - $t0)}]
    set dt [expr {$t - $t0}]
    return [expr {[lindex $integrals $k] + $v0 * $dt + 0.5 * $slope * $dt * $dt}]
}

proc measure::value_at {times values t} {
    set k [segment $times $t]
    set t0 [lindex $times $k]
    set v0 [lindex $values $k]
    return [expr {$v0 + ([lindex $values $k+1] - $v0) * ($t - $t0) / ([lindex $times $k+1] - $t0)}]
}

# a record and a window inside it, checked and read as numbers
proc measure::window_record {times values from to what} {
    set times [scale_checked $times $values "$what record" 0]
    set values [numbers $values "$what value"]
    set from [number $from "$what start"]
    set to [number $to "$what end"]
    if {$from >= $to} {
        error "$what window from $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "$what window $from to $to lies outside the record, [lindex $times 0] to [lindex $times end]"
    }
    return [list $times $values $from $to]
}

# mean of a record from one time to another
proc measure::window_mean {times values from to} {
    lassign [window_record $times $values $from $to mean] times values from to
    set integrals [cumulative $times $values]
    set area [expr {[integral_to $times $values $integrals $to] - [integral_to $times $values $integrals $from]}]
    return [expr {$area / ($to - $from)}]
}

# largest mean over a sliding window of the given width that lies wholly between from and to
# between the points of the record and those points less the width, the mean is a quadratic in the
# window's start, so its largest value is at one of those points or where the slope is zero
proc measure::peak_mean {times values from to width} {
    lassign [window_record $times $values $from $to peak] times values from to
    set width [number $width "peak width"]
    if {$width <= 0} {
        error "peak window width must be positive, got $width"
    }
    set last_start [expr {$to - $width}]
    if {$last_start < $from} {
        error "peak window of $width does not fit between $from and $to"
    }
    set integrals [cumulative $times $values]

    set starts [list $from $last_start]
    foreach t $times {
        foreach start [list $t [expr {$t - $width}]] {
            if {$start > $from && $start < $last_start} {
                lappend starts $start
            }
        }
    }
    set starts [lsort -real -unique $starts]

    set best {}
    set previous {}
    foreach start $starts {
        set candidates [list $start]
        if {$previous ne ""} {
            # the slope is v(t + width) - v(t), linear across the interval, so it is zero at most once
            set slope_before [expr {[value_at $times $values [expr {$previous + $width}]] - [value_at $times $values $previous]}]
            set slope_after [expr {[value_at $times $values [expr {$start + $width}]] - [value_at $times $values $start]}]
            if {$slope_before > 0 && $slope_after < 0} {
                lappend candidates [expr {$previous + ($start - $previous) * $slope_before / ($slope_before - $slope_after)}]
            }
        }
        foreach t $candidates {
            set mean [expr {([integral_to $times $values $integrals [expr {$t + $width}]] \
                - [integral_to $times $values $integrals $t]) / $width}]
            if {$best eq "" || $mean > $best} {
                set best $mean
            }
        }
        set previous $start
    }
    return $best
}

# lowest and highest value from one time to another, the ends interpolated
proc measure::extremes {times values from to} {
    lassign [window_record $times $values $from $to extremes] times values from to
    set low [value_at $times $values $from]
    set high $low
    foreach value [list [value_at $times $values $to] {*}$values] t [list $to {*}$times] {
        if {$t >= $from && $t <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $low $high]
}
