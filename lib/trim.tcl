namespace eval trim {}

# index of the crossing nearest the target; on a tie the lower code wins
proc trim::nearest {crossings target} {
    if {[llength $crossings] == 0} {
        error "no crossings to choose from"
    }
    set best {}
    set index 0
    foreach value $crossings {
        if {![string is double -strict $value]} {
            error "crossing $index is not a number: '$value'"
        }
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $index
            set best_distance $distance
        }
        incr index
    }
    return $best
}

# the reading farther from the centre of its window; on a tie the first one
proc trim::farther {first second centre} {
    foreach value [list $first $second] {
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "reading is not a number: '$value'"
        }
    }
    if {abs($second - $centre) > abs($first - $centre)} {
        return $second
    }
    return $first
}
