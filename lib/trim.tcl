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

# the code nearest the target by halving, for crossings that rise with code; crossing is a command
# prefix that takes a code and returns its crossing
# four halvings leave c(k) <= target < c(k+1) with both visited, and code 0 is visited fifth only
# when every midpoint lay above the target
# visited crossings that do not rise fail the search, but a fall among codes that are not visited
# goes unseen, and the result is then the nearer of two adjacent codes that bracket the target
proc trim::search {crossing target {count 16}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "code count must be a positive integer, got '$count'"
    }
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $target]} {
        error "target is not a number: '$target'"
    }
    set visited [dict create]

    set low 0
    set high [expr {$count - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[visit $crossing $middle visited] <= $target} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    if {![dict exists $visited $low]} {
        visit $crossing $low visited
    }

    set code $low
    set next [expr {$low + 1}]
    if {[dict exists $visited $next]} {
        set below [expr {abs([dict get $visited $low] - $target)}]
        set above [expr {abs([dict get $visited $next] - $target)}]
        if {$above < $below} {
            set code $next
        }
    }
    return [dict create code $code crossings $visited]
}

# one crossing of the search, checked against those already visited
proc trim::visit {crossing code visited_name} {
    upvar 1 $visited_name visited
    if {[catch {uplevel #0 [list {*}$crossing $code]} value]} {
        error "no crossing for code $code: $value"
    }
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
        error "crossing of code $code is not a number: '$value'"
    }
    dict for {other reading} $visited {
        if {($other < $code && $reading >= $value) || ($other > $code && $reading <= $value)} {
            error "crossings do not rise with code: code $other reads $reading and code $code reads $value"
        }
    }
    dict set visited $code $value
    return $value
}
