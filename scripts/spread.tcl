#!/usr/bin/env tclsh
# mismatch spread of the trim bench from the sample folders that signoff sim leaves

namespace eval spread {
    variable figures {f0_khz q offset_mv}
}

proc spread::number {text what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "$what is not a finite number: '$text'"
    }
    return $value
}

# sample folders in order of their number, all from one corner and point
proc spread::sample_folders {folder} {
    if {![file isdirectory $folder]} {
        error "no such bench folder: $folder"
    }
    set numbered {}
    set points {}
    foreach path [glob -nocomplain -types d -directory $folder *] {
        if {[regexp {^(.*)_sample_([0-9]+)$} [file tail $path] -> point sample]} {
            lappend numbered [list [scan $sample %d] $path]
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    if {[llength $numbered] == 0} {
        error "no sample folders in $folder"
    }
    if {[llength $points] > 1} {
        error "samples of more than one point in $folder: [lsort $points]"
    }
    set result {}
    foreach entry [lsort -integer -index 0 $numbered] {
        lappend result [lindex $entry 1]
    }
    return $result
}

# figures by name from one sample's log, ignoring every name not asked for
proc spread::read_sample {folder names} {
    set path [file join $folder command.log]
    if {![file exists $path]} {
        error "no command.log in [file tail $folder]"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "[file tail $folder] prints $name twice"
        }
        dict set values $name [number $value "$name of [file tail $folder]"]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "[file tail $folder] has no figure $name (see $path)"
        }
    }
    return $values
}

# count, mean, sample standard deviation, minimum and maximum
proc spread::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set sorted [lsort -real $values]
    return [list $count $mean $sigma [lindex $sorted 0] [lindex $sorted end]]
}

# statistics of each figure, then the passing samples and their total
proc spread::collect {folder} {
    variable figures
    set columns [dict create]
    set passed 0
    set folders [sample_folders $folder]
    foreach sample $folders {
        set values [read_sample $sample [list {*}$figures pass]]
        foreach name $figures {
            dict lappend columns $name [dict get $values $name]
        }
        set pass [dict get $values pass]
        if {$pass != 0 && $pass != 1} {
            error "pass of [file tail $sample] is $pass, not 0 or 1"
        }
        incr passed [expr {int($pass)}]
    }
    set result [dict create]
    foreach name $figures {
        dict set result $name [statistics [dict get $columns $name]]
    }
    return [list $result $passed [llength $folders]]
}

proc spread::table {folder} {
    variable figures
    lassign [collect $folder] result passed total
    set lines [list [format "%-10s %6s %10s %10s %10s %10s" figure count mean sigma min max]]
    foreach name $figures {
        lassign [dict get $result $name] count mean sigma least greatest
        lappend lines [format "%-10s %6d %10.4f %10.4f %10.4f %10.4f" $name $count $mean $sigma $least $greatest]
    }
    lappend lines [format "%-10s %6d of %d samples" pass $passed $total]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/spread.tcl BENCH_FOLDER (build/spread/spec/trim)"
        exit 2
    }
    if {[catch {spread::table [lindex $argv 0]} message]} {
        puts stderr "spread: $message"
        exit 1
    }
    puts $message
}
