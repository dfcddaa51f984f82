# tclsh runs the flow from the project root, and this same file then runs in openroad once for
# each corner, so that a session never holds more than one corner's Liberty

set root [pwd]
set results_tail results/sky130hd/pemgmc_test_decoder/base

# timing at one corner, inside openroad
if {[info commands ord::get_db] ne ""} {
    set corner $::env(FLOW_CORNER)
    set results $::env(FLOW_RESULTS)

    read_liberty $::env(FLOW_LIBERTY)
    read_db $results/6_final.odb
    read_sdc $root/flow/pemgmc_test_decoder.sdc
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
    write_spef $::env(FLOW_SPEF)
    read_spef $::env(FLOW_SPEF)

    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_checks -path_delay min -format full_clock_expanded -digits 3
    set antennas [check_antennas]
    puts [format "corner %s setup %.4f hold %.4f antennas %d" $corner \
        [worst_slack -max] [worst_slack -min] $antennas]
    exit 0
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# work folders
if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set work [file normalize $::env(SIGNOFF_DIR)/orfs]
file delete -force $work
file mkdir $work
set results $work/$results_tail
set reports $work/[string map {results/ reports/} $results_tail]

# cores, capped because the machine is shared
set cores [expr {min([exec nproc], 4)}]

# stock flow
set ::env(TMPDIR) /tmp
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set make_log $work/make.log
set started [clock seconds]
if {[catch {
    exec make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
        WORK_HOME=$work NUM_CORES=$cores >& $make_log
}]} {
    puts [exec tail -n 30 $make_log]
    fail "the flow stopped, see $make_log"
}
puts "flow: [expr {[clock seconds] - $started}] s on $cores cores"

# routing violations
set markers [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
set route_metrics [read_text $work/[string map {results/ logs/} $results_tail]/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $route_metrics -> route_violations]} {
    fail "no count of routing violations in 5_2_route.json"
}
set route_violations [expr {max($route_violations, $markers)}]

# timing, one corner a session
# the slow corner takes the maximum RC rules and the fast corner the minimum ones
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners [list \
    slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib $rules_dir/rules.openrcx.sky130A.max.calibre \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib $rules_dir/rules.openrcx.sky130A.min.calibre]
set setup_slack Inf
set hold_slack Inf
set antennas 0
foreach {corner liberty rules} $corners {
    set ::env(FLOW_CORNER) $corner
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_LIBERTY) $liberty
    set ::env(FLOW_RC_RULES) $rules
    set ::env(FLOW_SPEF) $work/6_final_$corner.spef
    set log $work/timing_$corner.log
    if {[catch {
        exec openroad -no_init -no_splash -exit -threads $cores [info script] >& $log
    }]} {
        puts [exec tail -n 30 $log]
        fail "timing at the $corner corner stopped, see $log"
    }
    set pattern {^corner \S+ setup (\S+) hold (\S+) antennas (\d+)$}
    if {![regexp -line $pattern [read_text $log] -> setup hold count]
        || ![string is double -strict $setup] || ![string is double -strict $hold]
        || abs($setup) > 1e6 || abs($hold) > 1e6} {
        fail "no slack read from $log"
    }
    puts "flow: $corner corner setup $setup ns, hold $hold ns"
    set setup_slack [expr {min($setup_slack, $setup)}]
    set hold_slack [expr {min($hold_slack, $hold)}]
    set antennas [expr {max($antennas, $count)}]
}

# figures
# violations counts the final route's DRC markers and the nets that break the antenna rule
puts "flow: $route_violations routing violations, $antennas antenna violations"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts "violations = [expr {$route_violations + $antennas}]"
