# known misses by name, each with its reason, are printed but not counted
set known_misses [dict create]

set passed 0
set failed 0

proc case {name body} {
    global passed failed known_misses
    if {[catch {uplevel #0 $body} message]} {
        if {[dict exists $known_misses $name]} {
            puts "known miss $name: $message ([dict get $known_misses $name])"
        } else {
            puts "FAIL $name: $message"
            incr failed
        }
    } else {
        puts "ok $name"
        incr passed
    }
}

# checks

proc near {actual expected tolerance what} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc expect {actual expected what} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

proc relative {actual expected fraction what} {
    near $actual $expected [expr {abs($expected) * $fraction}] $what
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error matching '$pattern', got result '$message'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# files for the cases

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a new empty folder under the temporary directory
proc scratch_folder {prefix} {
    set channel [file tempfile path $prefix]
    close $channel
    file delete $path
    file mkdir $path
    return $path
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
