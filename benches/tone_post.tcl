# figures from the transient records of the top and thd benches
source [file join [file dirname [info script]] .. lib measure.tcl]

proc record {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [measure::read_wrdata [file join $folder $name]]
}

proc gain_db {data freq from to} {
    set times [dict get $data scale]
    set output [measure::tone $times [dict get $data v(out)] $freq $from $to]
    set input [measure::tone $times [dict get $data v(in)] $freq $from $to]
    return [measure::db [expr {$output / $input}]]
}

switch -- [lindex $argv 0] {
    top {
        puts [format "pass_db = %.4f" [gain_db [record top_pass.txt] 10e3 100e-6 300e-6]]
        puts [format "stop_db = %.3f" [gain_db [record top_stop.txt] 1e6 20e-6 40e-6]]
    }
    thd {
        set data [record thd.txt]
        set levels [measure::harmonics [dict get $data scale] [dict get $data v(out)] 20e3 15 100e-6 200e-6]
        puts [format "thd_db = %.2f" [measure::thd_db $levels 2 15]]

        # the sampler's kick at 200 kS/s lands on harmonics 9 and 11
        foreach order {9 11} {
            puts [format "h%d_db = %.2f" $order [measure::db [expr {[lindex $levels $order-1] / [lindex $levels 0]}]]]
        }
    }
    default {
        error "usage: tone_post.tcl top|thd"
    }
}
