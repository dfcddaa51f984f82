# supply surge and out excursion of the wake bench's two records
source [file join [file dirname [info script]] .. lib measure.tcl]

set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
set window 100e-9
set sampler_period 5e-6

set worst {}
set low {}
set high {}
foreach mode {routes_off route_out} {
    set data [measure::read_wrdata [file join $folder wake_$mode.txt]]
    set times [dict get $data scale]
    set supply [lmap current [dict get $data i(vdd)] {expr {-$current}}]
    set en [dict get $data v(en)]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$en]}]
    set nap [measure::edge_time $times $en $half falling]
    set wake [measure::edge_time $times $en $half rising $nap]

    # settled over one sampler period just before en falls
    set settled [measure::window_mean $times $supply [expr {$nap - $sampler_period}] $nap]
    set peak [measure::peak_mean $times $supply $wake [lindex $times end] $window]
    set surge [expr {1e6 * ($peak - $settled)}]
    lassign [measure::extremes $times [dict get $data v(out)] $wake [lindex $times end]] out_low out_high

    puts [format "settled_%s_ua = %.3f" $mode [expr {1e6 * $settled}]]
    puts [format "surge_%s_ua = %.3f" $mode $surge]
    if {$worst eq "" || $surge > $worst} {
        set worst $surge
    }
    set low [expr {$low eq "" ? $out_low : min($low, $out_low)}]
    set high [expr {$high eq "" ? $out_high : max($high, $out_high)}]
}

puts [format "peak_idd_ua = %.3f" $worst]
puts [format "out_low_v = %.4f" $low]
puts [format "out_high_v = %.4f" $high]
