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
