namespace eval bench {}

proc bench::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the corner's models and mismatch sample, less the temperature and supply that each deck sets
proc bench::corner_header {path} {
    set header {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line] || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend header $line
    }
    return $header
}

# the macro's own level, since the cells come from the netlist that signoff hands over
proc bench::macro_lines {root} {
    set top {}
    foreach line [split [slurp [file join $root spice pemgmc.spice]] \n] {
        if {![regexp -nocase {^\s*\.include\M} $line]} {
            lappend top $line
        }
    }
    return $top
}

proc bench::write_deck {folder name lines} {
    set deck_path [file join $folder $name.sp]
    set channel [open $deck_path w]
    puts $channel [join $lines \n]
    close $channel
    return $deck_path
}

proc bench::simulate {folder name lines} {
    set deck_path [write_deck $folder $name $lines]
    set log_path [file join $folder $name.log]
    # ngspice writes its records into the folder that it runs in
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck_path >& $log_path} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message (see $log_path)"
    }
    set log [slurp $log_path]
    check_log $name $log $log_path
    return $log
}

proc bench::check_log {name log log_path {faults {^\s*(Error|ERROR)\M|simulation\(s\) aborted|Timestep too small}}} {
    foreach line [split $log \n] {
        if {[regexp $faults $line]} {
            error "ngspice reported on $name: $line (see $log_path)"
        }
    }
    if {[string match "*Transient op finished*" $log]} {
        error "the operating point of $name converged only by the transient fallback (see $log_path)"
    }
}

# ngspice in pipe mode, for searches whose next run depends on the last one's result
proc bench::start {folder name lines} {
    variable sessions
    set deck_path [write_deck $folder $name $lines]
    set log_path [file join $folder $name.log]
    set log [open $log_path w]

    # stdbuf keeps ngspice from holding the step markers in a full pipe buffer
    set here [pwd]
    cd $folder
    set failed [catch {open |[list stdbuf -oL ngspice -p $deck_path 2>@1] r+} channel]
    cd $here
    if {$failed} {
        close $log
        error "ngspice failed to start on $name: $channel"
    }
    fconfigure $channel -buffering line
    set sessions($channel) [dict create name $name log $log log_path $log_path steps 0]
    if {[catch {step $channel {}} message options]} {
        catch {stop $channel}
        return -options $options $message
    }
    return $channel
}

# commands in order, then everything that ngspice printed for them once it echoes the step's marker
proc bench::step {session commands} {
    variable sessions
    set state $sessions($session)
    set name [dict get $state name]
    set log_path [dict get $state log_path]
    set number [expr {[dict get $state steps] + 1}]
    dict set sessions($session) steps $number
    set marker "bench step $number done"

    foreach command [list {*}$commands "echo $marker"] {
        puts $session $command
    }
    set output {}
    while {1} {
        if {[gets $session line] < 0} {
            error "ngspice ended during step $number of $name (see $log_path)"
        }
        puts [dict get $state log] $line
        if {$line eq $marker} {
            break
        }
        lappend output $line
    }
    set output [join $output \n]

    # an unknown command and an analysis that falls back to defaults print no error line
    check_log $name $output $log_path \
        {^\s*(Error|ERROR)\M|simulation\(s\) aborted|Timestep too small|no such command|assumes default parameter}
    return $output
}

proc bench::stop {session} {
    variable sessions
    set state $sessions($session)
    unset sessions($session)
    set log [dict get $state log]
    catch {puts $session quit}
    catch {puts -nonewline $log [read $session]}
    set failed [catch {close $session} message]
    close $log
    if {$failed} {
        error "ngspice ended badly on [dict get $state name]: $message (see [dict get $state log_path])"
    }
}

# figures that a log prints as "name = number", each of which must be there exactly once
proc bench::figures {log names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "the log prints '$name' [expr {[llength $found] / 2}] times, expected once"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "'$name' is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# the cells and nets inside pemgmc, for decks that reach its inner nodes with their own sources
proc bench::macro_body {root} {
    set body {}
    set inside 0
    foreach line [split [slurp [file join $root spice pemgmc.spice]] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+pemgmc\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        } elseif {$inside && ![regexp {^\s*(\*|$)} $line]} {
            lappend body $line
        }
    }
    if {[llength $body] == 0} {
        error "spice/pemgmc.spice holds no body of pemgmc"
    }
    return $body
}
