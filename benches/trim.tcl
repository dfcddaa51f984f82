# tester's trim search at 27 C and 1.8 V, then the normal path at the corner's own supply and temperature
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib trim.tcl]
source [file join $root lib bench.tcl]

set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)
set target_khz 100.0

# the tester searches for -90 degrees less the nominal lag of its own path (test buffer, pad switch
# and 10 pF), so that only the spread of that lag remains; 0.49 degrees is test_lag_deg at tt
set test_path_lag_deg 0.49

set header [bench::corner_header $env(SIGNOFF_HEADER)]
set top [bench::macro_lines $root]

set search_vdd 1.8
set deck [list "* pemgmc trim search" {*}$header \
    ".include \"$env(SIGNOFF_NETLIST)\"" {*}$top \
    ".include \"[file join $root benches lib adc_sampler.spice]\"" \
    ".param vdd=$search_vdd code=7 route_in=1 route_out=1 route_tune=0 track_state=1" \
    ".temp 27" \
    "vsig sig 0 dc 0.9 ac {1-route_in}" \
    "vtest test_sig 0 dc 0.9 ac {route_in}" \
    ".include \"[file join $root benches lib fixture.spice]\"" \
    "vdd vdd 0 {vdd}" \
    "vrefsup refsup 0 {vdd}" \
    "xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc" \
    ".control" "set wr_singlescale" "set wr_vecnames" ".endc" ".end"]

# each sweep is 40 points a decade on the grid of the former 10 kHz to 1 MHz sweep, six points
# either side of 100 kHz, around the crossings of every code at the three corners (75 to 132 kHz)
set sweep_start [expr {100e3 * 10 ** (-6 / 40.0)}]
set sweep_stop [expr {100e3 * 10 ** (6 / 40.0)}]
set sweep_points 13

# the vectors and phase target of each path
set paths [dict create \
    tester [dict create vectors {v(test_out) v(test_in) v(out)} numerator v(test_out) denominator v(test_in) \
        target_deg [expr {-90.0 - $test_path_lag_deg}]] \
    inout [dict create vectors {v(out) v(in)} numerator v(out) denominator v(in) target_deg -90.0]]

# frequencies and the response of one recorded vector over another
proc response {file numerator denominator} {
    set data [measure::read_wrdata [file join $::folder $file]]
    return [list [dict get $data scale] [measure::ratio [dict get $data $numerator] [dict get $data $denominator]]]
}

# one code's crossing on one path, in kHz
proc probe {session path code} {
    global folder paths search_vdd sweep_start sweep_stop sweep_points
    set file ${path}_$code.txt
    file delete [file join $folder $file]

    # the trim sources are altered in place, because alterparam needs a reset that reads the whole
    # deck again, about as long as the operating point itself
    set commands {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend commands "alter vtrim$bit dc=[expr {$search_vdd * (($code >> $bit) & 1)}]"
    }
    lappend commands [format "ac dec 40 %.10g %.10g" $sweep_start $sweep_stop] \
        "wrdata $file [dict get $paths $path vectors]"
    bench::step $session $commands

    lassign [response $file [dict get $paths $path numerator] [dict get $paths $path denominator]] freqs ratio
    if {[llength $freqs] != $sweep_points
            || abs([lindex $freqs 0] / $sweep_start - 1) > 1e-6
            || abs([lindex $freqs end] / $sweep_stop - 1) > 1e-6} {
        error "$file holds [llength $freqs] points from [lindex $freqs 0] to [lindex $freqs end] Hz,\
            not the sweep asked for"
    }
    set target_deg [dict get $paths $path target_deg]
    if {[catch {measure::crossing $freqs [measure::phase_deg $ratio] $target_deg} crossing]} {
        error [format "%s: no crossing of %.2f degrees from %.1f to %.1f kHz (%s)" \
            $file $target_deg [expr {$sweep_start / 1e3}] [expr {$sweep_stop / 1e3}] $crossing]
    }
    return [expr {$crossing / 1e3}]
}

# tester first, with route_in and route_out as the decoder sets them, then in to out in normal mode
# a mismatch sample is judged on its pass alone, so it leaves out the in/out search, which only the
# tester's agreement row at the corners reads
set sample [expr {$env(SIGNOFF_SEED) ne ""}]
proc search {session} {
    global target_khz sample
    set tester [trim::search [list probe $session tester] $target_khz]
    if {$sample} {
        return [list $tester {}]
    }
    bench::step $session {"alterparam route_in=0" "alterparam route_out=0" "reset"}
    set inout [trim::search [list probe $session inout] $target_khz]
    return [list $tester $inout]
}

set session [bench::start $folder search $deck]
if {[catch {search $session} found options]} {
    catch {bench::stop $session}
    return -options $options $found
}
bench::stop $session
lassign $found tester inout
set code [dict get $tester code]
set tester_f0_khz [dict get $tester crossings $code]

# this part's own test path lag at the chosen code
lassign [response tester_$code.txt v(test_out) v(out)] freqs path
set test_lag_deg [expr {-[measure::at $freqs [measure::phase_deg $path] 100e3]}]

# normal mode at the corner's supply and temperature, with the tester's code
set normal [lreplace $deck [lsearch -exact $deck ".control"] end]
set normal [lreplace $normal [lsearch -glob $normal ".param vdd=*"] [lsearch -glob $normal ".param vdd=*"] \
    ".param vdd=$corner_vdd code=$code route_in=0 route_out=0 route_tune=0 track_state=1"]
set normal [lreplace $normal [lsearch -exact $normal ".temp 27"] [lsearch -exact $normal ".temp 27"] ".temp $corner_temp"]
# the adc spends 1 us of every 5 us in track and the rest in hold, and the buffer's lag differs between them
lappend normal ".control" "set wr_singlescale" "set wr_vecnames" \
    "dc vsig 0.9 0.9 0.1" "wrdata normal_dc.txt v(out) v(in)" \
    "ac dec 40 1k 1meg" "wrdata normal_track.txt v(out) v(in)" \
    "alterparam track_state=0" "reset" \
    "ac dec 40 1k 1meg" "wrdata normal_hold.txt v(out) v(in)" ".endc" ".end"
bench::simulate $folder normal $normal

set dc [measure::read_wrdata [file join $folder normal_dc.txt]]
set offset_mv [expr {1e3 * ([lindex [dict get $dc v(out)] 0] - [lindex [dict get $dc v(in)] 0])}]

# f0 and q in each sampler state; q is |H(f0)| over |H| at 1 kHz
foreach state {track hold} {
    lassign [response normal_$state.txt v(out) v(in)] freqs ratio
    set f0 [measure::crossing $freqs [measure::phase_deg $ratio] -90.0]
    set magnitudes [measure::magnitude $ratio]
    set f0_${state}_khz [expr {$f0 / 1e3}]
    set q_$state [expr {[measure::at $freqs $magnitudes $f0] / [lindex $magnitudes 0]}]
    set gain_${state} [lindex $magnitudes 0]
}
set f0_khz [trim::farther $f0_track_khz $f0_hold_khz $target_khz]
set q [trim::farther $q_track $q_hold 0.71]
set dc_gain_error_pct [expr {100.0 * abs([trim::farther [expr {$gain_track - 1}] [expr {$gain_hold - 1}] 0.0])}]

set pass [expr {$f0_khz >= 96.0 && $f0_khz <= 104.0 && $q >= 0.62 && $q <= 0.80 && abs($offset_mv) <= 20.0}]

puts [format "code = %d" $code]
if {!$sample} {
    set code_inout [dict get $inout code]
    puts [format "code_inout = %d" $code_inout]
    puts [format "code_difference = %d" [expr {abs($code - $code_inout)}]]
}
puts [format "tester_f0_khz = %.3f" $tester_f0_khz]
puts [format "test_lag_deg = %.3f" $test_lag_deg]
puts [format "f0_track_khz = %.3f" $f0_track_khz]
puts [format "f0_hold_khz = %.3f" $f0_hold_khz]
puts [format "f0_khz = %.3f" $f0_khz]
puts [format "q_track = %.4f" $q_track]
puts [format "q_hold = %.4f" $q_hold]
puts [format "q = %.4f" $q]
puts [format "dc_gain_error_pct = %.3f" $dc_gain_error_pct]
puts [format "offset_mv = %.3f" $offset_mv]
puts [format "pass = %d" $pass]
