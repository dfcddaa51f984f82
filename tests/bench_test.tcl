#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]
source [file join $root tests harness.tcl]

set scratch [scratch_folder bench_test]

# figures printed as name = number

set log "Circuit: pemgmc\ntail1_7 = 4.33e-07\n  tail2_7 = 4.31e-07  \nitune = -1.5e-9\nnote: tail1_70 = 3\n"

case figures_known_values {
    set figures [bench::figures $log {tail1_7 tail2_7 itune}]
    near [dict get $figures tail1_7] 4.33e-07 1e-20 tail1_7
    near [dict get $figures tail2_7] 4.31e-07 1e-20 "tail2_7 with spaces about it"
    near [dict get $figures itune] -1.5e-9 1e-22 "negative itune"
}

case figures_name_is_whole {
    # tail1_70 stands in a longer line, and tail1_ is only a prefix of tail1_7
    fails {bench::figures $log {tail1_70}} "*0 times*"
    fails {bench::figures $log {tail1_}} "*0 times*"
}

case figures_missing_twice_or_garbled_fail {
    fails {bench::figures $log {tail3_7}} "*0 times, expected once*"
    fails {bench::figures "a = 1\na = 2\n" {a}} "*2 times, expected once*"
    fails {bench::figures "a = nan\n" {a}} "*not a number*"
    fails {bench::figures "a = 1.2.3\n" {a}} "*not a number*"
}

case figures_dot_is_literal {
    expect [bench::figures "axb = 2\na.b = 1\n" {a.b}] {a.b 1.0} "a.b against axb"
}

# decks built from the corner header and the macro

case corner_header_drops_temperature_and_supply {
    set path [file join $scratch header.spice]
    write_file $path "* tt\n.include models.spice\n.temp 27\n.param vdd=1.8\n.param vddio=3.3\n.option seed=1\n"
    expect [bench::corner_header $path] [list "* tt" ".include models.spice" ".param vddio=3.3" ".option seed=1" ""] header
}

case macro_body_of_the_project {
    set body [bench::macro_body $root]
    if {[lsearch -regexp $body {^xcore\s}] < 0} {
        error "the body of pemgmc has no xcore line: $body"
    }
    if {[lsearch -regexp $body {^\s*(\*|\.(subckt|ends|include)\M)}] >= 0} {
        error "the body keeps a comment, its own .subckt or .ends, or an include"
    }
    if {[lsearch -regexp $body {^\.nodeset\s}] < 0} {
        error "the body lost the first guesses of its operating points"
    }
}

# the start-up bench runs with uic, which would start every guessed node from its guess
case startup_zeroes_every_first_guess {
    set guessed {}
    foreach line [bench::macro_body $root] {
        if {[regexp {^\.nodeset\s} $line]} {
            lappend guessed {*}[regexp -all -inline -- {v\(([^)]+)\)} $line]
        }
    }
    set startup [bench::slurp [file join $root benches startup.sp]]
    set zeroed [regexp -all -inline -- {v\(([^)]+)\)=0} [string map {"\n+" " "} $startup]]
    foreach {- node} $guessed {
        set name [expr {$node in {iref out} ? $node : "xdut.$node"}]
        if {"v($name)=0" ni $zeroed} {
            error "startup.sp starts $name from its first guess"
        }
    }
    if {![llength $guessed]} {
        error "no first guess found in the macro body"
    }
}

case macro_body_missing_fails {
    file mkdir [file join $scratch empty spice]
    write_file [file join $scratch empty spice pemgmc.spice] "* no subcircuit here\n"
    fails {bench::macro_body [file join $scratch empty]} "*no body of pemgmc*"
}

file delete -force $scratch
finish
