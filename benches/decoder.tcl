set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set sources [list [file join $root rtl pemgmc_test_decoder.sv] [file join $root model pemgmc_model.sv]]

# compile and run one testbench, returning its figures by name
proc simulate {bench figures} {
    set binary [file join $::folder $bench.vvp]
    set compile_log [file join $::folder $bench.compile.log]
    set log [file join $::folder $bench.log]
    if {[catch {exec iverilog -g2012 -o $binary -s $bench [file join $::root benches $bench.sv] {*}$::sources >& $compile_log}]} {
        puts stderr "iverilog failed on $bench (see $compile_log)"
        exit 1
    }
    if {[catch {exec vvp -n $binary >& $log}]} {
        puts stderr "vvp failed on $bench (see $log)"
        exit 1
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    foreach line $lines {
        if {[regexp {^(failed|unknown): } $line]} {
            puts $line
            continue
        }
        foreach {figure pattern} $figures {
            if {[regexp "^$figure\\s*=" $line]} {
                if {![regexp "^$figure = ($pattern)\$" $line -> value]} {
                    puts stderr "$bench printed a garbled $figure line: $line"
                    exit 1
                }
                dict lappend found $figure $value
            }
        }
    }
    set values {}
    foreach {figure pattern} $figures {
        set count [expr {[dict exists $found $figure] ? [llength [dict get $found $figure]] : 0}]
        if {$count != 1} {
            puts stderr "$bench printed $count $figure lines in place of one (see $log)"
            exit 1
        }
        dict set values $figure [dict get $found $figure]
    }
    return $values
}

set count {\d+}
set decimal {\d+\.\d+}
set figures [simulate decoder_tb [list failures $count model_wake_us $decimal]]
dict for {figure value} [simulate decoder_reset_tb [list unknown_outputs $count]] {
    dict set figures $figure $value
}

dict for {figure value} $figures {
    puts "$figure = $value"
}
