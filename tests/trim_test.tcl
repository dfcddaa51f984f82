#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib trim.tcl]

source [file join $root tests harness.tcl]

# nearest

case nearest_rising_crossings {
    expect [trim::nearest {91.0 94.2 97.1 99.4 102.3 105.0} 100.0] 3 "rising"
}

case nearest_falling_crossings {
    expect [trim::nearest {105.0 102.3 99.4 97.1 94.2 91.0} 100.0] 2 "falling"
}

case nearest_above_beats_below {
    expect [trim::nearest {98.0 100.9} 100.0] 1 "closer above"
    expect [trim::nearest {100.9 98.0} 100.0] 0 "closer above, swapped"
}

case nearest_tie_takes_lower_code {
    expect [trim::nearest {99.0 101.0} 100.0] 0 "tie"
}

case nearest_single {
    expect [trim::nearest {150.0} 100.0] 0 "single"
}

case nearest_empty_fails {
    fails {trim::nearest {} 100.0} "*no crossings*"
}

case nearest_text_fails {
    fails {trim::nearest {99.0 abc 101.0} 100.0} "*crossing 1 is not a number*"
}

# search

# tester crossings of the tt corner in kHz, codes 0 to 15
set rising {84.714 86.924 89.140 91.338 93.540 95.735 97.923 100.116
    102.289 104.467 106.643 108.805 110.971 113.132 115.281 117.433}

# a crossing table that records the codes asked for
proc table {values code} {
    lappend ::visits $code
    return [lindex $values $code]
}

proc search_code {values target} {
    set ::visits {}
    return [dict get [trim::search [list table $values] $target] code]
}

case search_rising_targets {
    expect [search_code $::rising 100.0] 7 "100 kHz"
    expect $::visits {8 4 6 7} "codes visited for 100 kHz"
    expect [search_code $::rising 90.0] 2 "90 kHz"
    expect [search_code $::rising 105.0] 9 "105 kHz"
    expect [search_code $::rising 111.0] 12 "111 kHz"
}

case search_returns_visited_crossings {
    set found [trim::search [list table $::rising] 100.0]
    expect [dict keys [dict get $found crossings]] {8 4 6 7} "visited codes"
    expect [dict get $found crossings 7] 100.116 "crossing of the chosen code"
}

case search_agrees_with_nearest {
    set targets $::rising
    for {set step 0} {$step <= 800} {incr step} {
        lappend targets [expr {80.0 + 0.05 * $step}]
    }
    foreach low [lrange $::rising 0 end-1] high [lrange $::rising 1 end] {
        lappend targets [expr {($low + $high) / 2.0}]
    }
    foreach target $targets {
        expect [search_code $::rising $target] [trim::nearest $::rising $target] "code for $target kHz"
        if {[llength $::visits] > 5} {
            error "$target kHz visited [llength $::visits] codes: $::visits"
        }
    }
}

case search_target_below_all {
    expect [search_code $::rising 80.0] 0 "below code 0"
    expect $::visits {8 4 2 1 0} "codes visited"
}

case search_target_above_all {
    expect [search_code $::rising 120.0] 15 "above code 15"
    expect $::visits {8 12 14 15} "codes visited"
}

case search_end_codes {
    expect [search_code $::rising 85.5] 0 "nearer code 0"
    expect [search_code $::rising 86.0] 1 "nearer code 1"
    expect [search_code $::rising 116.0] 14 "nearer code 14"
    expect [search_code $::rising 117.0] 15 "nearer code 15"
}

case search_tie_takes_lower_code {
    set steps {}
    for {set code 0} {$code < 16} {incr code} {
        lappend steps [expr {90.0 + $code}]
    }
    expect [search_code $steps 97.5] 7 "tie between 7 and 8"
    expect [search_code $steps 90.5] 0 "tie between 0 and 1"
    expect [search_code $steps 104.5] 14 "tie between 14 and 15"
}

# the answer lies one above the last midpoint at or below the target
case search_takes_the_code_above_the_bracket {
    expect [search_code $::rising 102.2] 8 "just under code 8"
    expect [search_code $::rising 100.0] 7 "just under code 7"
    expect [search_code $::rising 104.467] 9 "on code 9"
    expect [search_code $::rising 84.714] 0 "on code 0"
}

case search_single_code {
    set ::visits {}
    expect [dict get [trim::search [list table {150.0}] 100.0 1] code] 0 "single"
    expect $::visits {0} "codes visited"
}

case search_falling_fails {
    fails {search_code [lreverse $::rising] 100.0} "*do not rise*"
}

case search_visited_fall_fails {
    set swapped [lreplace $::rising 7 8 102.289 100.116]
    fails {search_code $swapped 100.0} "*code 7 reads 102.289*"
}

# a fall between codes that are not visited is not seen, and the bracket is kept
case search_unseen_fall_keeps_bracket {
    set glitch [lreplace $::rising 12 12 100.05]
    expect [search_code $glitch 100.0] 7 "bracket of codes 6 and 7"
    expect [trim::nearest $glitch 100.0] 12 "nearest over all codes"
}

case search_missing_crossing_fails {
    fails {trim::search {error "values never cross -90.44"} 100.0} "*no crossing for code 8*never cross*"
}

case search_garbled_crossing_fails {
    fails {trim::search {apply {{code} {return abc}}} 100.0} "*code 8 is not a number*"
    fails {trim::search {apply {{code} {return ""}}} 100.0} "*code 8 is not a number*"
    fails {trim::search {apply {{code} {expr {$code == 4 ? "1e5 kHz" : 90.0 + $code}}}} 93.0} \
        "*code 4 is not a number*"
}

case search_bad_arguments_fail {
    fails {trim::search [list table $::rising] abc} "*target is not a number*"
    fails {trim::search [list table $::rising] 100.0 0} "*code count*"
}

# farther

case farther_above_centre {
    expect [trim::farther 100.3 101.0 100.0] 101.0 "second farther"
    expect [trim::farther 101.0 100.3 100.0] 101.0 "first farther"
}

case farther_either_side {
    expect [trim::farther 99.1 100.6 100.0] 99.1 "below farther"
    expect [trim::farther 100.6 99.1 100.0] 99.1 "below farther, swapped"
}

case farther_tie_takes_first {
    expect [trim::farther 0.70 0.72 0.71] 0.70 "tie"
}

case farther_text_fails {
    fails {trim::farther 100.0 nan 100.0} "*not a number*"
    fails {trim::farther {} 99.0 100.0} "*not a number*"
}

finish
