set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set sources [list [file join $root rtl pemgmc_test_decoder.sv] [file join $root model pemgmc_model.sv]]

# compile and run one testbench, returning its figure
proc simulate {bench figure} {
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

    set values {}
    foreach line $lines {
        if {[regexp {^(failed|unknown): } $line]} {
            puts $line
        } elseif {[regexp "^$figure\\s*=" $line]} {
            if {![regexp "^$figure = (\\d+)\$" $line -> value]} {
                puts stderr "$bench printed a garbled $figure line: $line"
                exit 1
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        puts stderr "$bench printed [llength $values] $figure lines in place of one (see $log)"
        exit 1
    }
    return [lindex $values 0]
}

set failures [simulate decoder_tb failures]
set unknown_outputs [simulate decoder_reset_tb unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
