namespace eval records {}

# model parameter sets

# a set as the model bench writes it, one .NAME(value) a line
proc records::parameter_set {path} {
    if {![file exists $path]} {
        error "no such parameter set: $path"
    }
    set text [bench::slurp $path]
    set parameters [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*\.([A-Z][A-Z0-9_]*)\(([^()]*)\)\s*$} $line -> name value]} {
            error "parameter set $path line $line_number is not .NAME(value): '$line'"
        }
        if {[dict exists $parameters $name]} {
            error "parameter set $path sets $name twice"
        }
        dict set parameters $name [measure::number $value "$name in $path"]
    }
    if {[dict size $parameters] == 0} {
        error "parameter set $path is empty"
    }
    return $parameters
}

# step responses

proc records::checked_step {times values start initial final} {
    set times [measure::scale_checked $times $values "step record" 0]
    set values [measure::numbers $values "step value"]
    set start [measure::number $start "step time"]
    set initial [measure::number $initial "initial level"]
    set final [measure::number $final "final level"]
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "step time $start is outside the record [lindex $times 0] to [lindex $times end]"
    }
    if {$initial == $final} {
        error "step with equal initial and final levels ($initial)"
    }

    # the response as a share of the step from the step time on, so that a falling step reads as a rising one
    set span [expr {$final - $initial}]
    set points {}
    foreach t $times value $values {
        if {$t >= $start} {
            lappend points $t [expr {($value - $initial) / $span}]
        }
    }
    if {[llength $points] < 4} {
        error "step record holds fewer than two points after the step"
    }
    return $points
}

proc records::first_reach {points level} {
    lassign $points previous_t previous_u
    if {$previous_u >= $level} {
        error "the response is already past [format %g [expr {100.0 * $level}]]% of the step at the step time"
    }
    foreach {t u} [lrange $points 2 end] {
        if {$u >= $level} {
            return [expr {$previous_t + ($level - $previous_u) / ($u - $previous_u) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_u $u
    }
    error "the response never reaches [format %g [expr {100.0 * $level}]]% of the step"
}

proc records::rise_time {times values start initial final {low 0.1} {high 0.9}} {
    set points [checked_step $times $values $start $initial $final]
    if {!($low > 0 && $low < $high && $high < 1)} {
        error "rise levels must lie between 0 and 1 in order, got $low and $high"
    }
    return [expr {[first_reach $points $high] - [first_reach $points $low]}]
}

proc records::overshoot_pct {times values start initial final} {
    set points [checked_step $times $values $start $initial $final]
    set peak 0.0
    foreach {t u} $points {
        set peak [expr {max($peak, $u)}]
    }
    return [expr {100.0 * max(0.0, $peak - 1.0)}]
}

# time from the step to the last exit from the band about the final level
proc records::settling_time {times values start initial final {band 0.01}} {
    set points [checked_step $times $values $start $initial $final]
    set band [measure::number $band "settling band"]
    if {$band <= 0 || $band >= 1} {
        error "settling band must lie between 0 and 1, got $band"
    }
    set last_outside -1
    set index 0
    foreach {t u} $points {
        if {abs($u - 1.0) > $band} {
            set last_outside $index
        }
        incr index
    }
    set count [expr {[llength $points] / 2}]
    if {$last_outside == $count - 1} {
        error "the response does not settle within [format %g [expr {100.0 * $band}]]% by the end of the record"
    }
    if {$last_outside < 0} {
        return 0.0
    }
    lassign [lrange $points [expr {2 * $last_outside}] [expr {2 * $last_outside + 3}]] t1 u1 t2 u2
    set edge [expr {$u1 > 1.0 ? 1.0 + $band : 1.0 - $band}]
    return [expr {$t1 + ($edge - $u1) / ($u2 - $u1) * ($t2 - $t1) - $start}]
}

# mean over a window, with the record taken as straight segments between its points
proc records::level {times values from to} {
    set times [measure::scale_checked $times $values "level record" 0]
    set values [measure::numbers $values "level value"]
    set from [measure::number $from "window start"]
    set to [measure::number $to "window end"]
    if {$from >= $to} {
        error "window start $from is not before its end $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to is outside the record [lindex $times 0] to [lindex $times end]"
    }
    set area 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set low [expr {max($t1, $from)}]
        set high [expr {min($t2, $to)}]
        if {$high <= $low} {
            continue
        }
        set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
        set mean [expr {$v1 + $slope * (0.5 * ($low + $high) - $t1)}]
        set area [expr {$area + $mean * ($high - $low)}]
    }
    return [expr {$area / ($to - $from)}]
}

# unit step of w0^2/(s^2 + s*w0/q + w0^2) at each time, zero before the step
proc records::second_order_step {f0 q times start} {
    set f0 [measure::number $f0 "section f0"]
    set q [measure::number $q "section q"]
    set start [measure::number $start "step time"]
    if {$f0 <= 0} {
        error "section f0 must be positive, got $f0"
    }
    if {$q <= 0.5} {
        error "section q must be above 0.5 (underdamped), got $q"
    }
    set omega [expr {2.0 * acos(-1.0) * $f0}]
    set zeta [expr {0.5 / $q}]
    set root [expr {sqrt(1.0 - $zeta * $zeta)}]
    set omega_d [expr {$omega * $root}]
    set values {}
    foreach t [measure::numbers $times "section time"] {
        set elapsed [expr {$t - $start}]
        if {$elapsed <= 0} {
            lappend values 0.0
            continue
        }
        set decay [expr {exp(-$zeta * $omega * $elapsed)}]
        lappend values [expr {1.0 - $decay * (cos($omega_d * $elapsed) + $zeta / $root * sin($omega_d * $elapsed))}]
    }
    return $values
}
