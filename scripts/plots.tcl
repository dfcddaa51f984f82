#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl ?RECORDS?
# RECORDS is a spec folder of a sign-off run, build/signoff/pemgmc/spec unless given

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]

set records [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff pemgmc spec]}]]
set work [file join $root build plots]
set plots [file join $root doc plots]
set corners {tt ss_cold ff_hot}
set netlist "extracted core, other cells schematic"

proc record {path {remedy "run the trim bench at every corner, or name its folder"}} {
    if {![file exists $path]} {
        error "missing record $path ($remedy)"
    }
    return $path
}

proc write_data {name lines} {
    set path [file join $::work $name.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# each png is drawn afresh and must come out with something in it
proc draw {name lines} {
    set png [file join $::plots $name.png]
    file delete $png
    set script [file join $::work $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font \"sans,9\""
    puts $channel "set output \"$png\""
    puts $channel "set termoption noenhanced"
    puts $channel "set grid"
    puts $channel "set key box opaque"
    puts $channel [join $lines \n]
    close $channel
    # a warning from gnuplot is taken as a failure, since a curve without valid points only warns
    if {[catch {exec gnuplot $script 2>@1} message] || [string match -nocase "*warning*" $message]} {
        error "gnuplot failed on $name: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot drew no $png"
    }
    puts "drew $png"
}

proc trim_code {corner} {
    set log [bench::slurp [record [file join $::records trim $corner command.log]]]
    return [expr {int([dict get [bench::figures $log code] code])}]
}

# every record is looked for before the first run, so that a missing one stops the script early
set thd_record [file join $root build model_records thd.txt]
foreach corner $corners {
    foreach name {command.log normal_track.txt search.sp} {
        record [file join $records trim $corner $name]
    }
}
set start_up [file dirname [record [file join [file dirname $records] spice .spiceinit]]]
record $thd_record "run make model_thd"

file mkdir $work $plots
set codes [dict create]
foreach corner $corners {
    dict set codes $corner [trim_code $corner]
}

# response after trim

set plot_lines {}
set phase_lines {}
foreach corner $corners {
    set data [measure::read_wrdata [record [file join $records trim $corner normal_track.txt]]]
    set response [measure::ratio [dict get $data v(out)] [dict get $data v(in)]]
    set lines {}
    foreach f [dict get $data scale] magnitude [measure::magnitude $response] phase [measure::phase_deg $response] {
        lappend lines [format "%.6e %.6f %.4f" $f [measure::db $magnitude] $phase]
    }
    set path [write_data response_$corner $lines]
    set key "$corner, code [dict get $codes $corner]"
    lappend plot_lines "\"$path\" using 1:2 with lines lw 2 title \"$key\""
    lappend phase_lines "\"$path\" using 1:3 with lines lw 2 title \"$key\""
}
draw response [list \
    "set multiplot layout 2,1 title \"Response out/in after trim, sampler in track (trim bench)\\n$netlist\"" \
    "set logscale x" "set format x \"\"" "set xrange \[1e3:1e6\]" "set ylabel \"magnitude (dB)\"" \
    "set yrange \[-60:5\]" "set key left bottom" "set lmargin 10" \
    "plot [join $plot_lines {, }]" \
    "set format x \"%.0s%c\"" "set xlabel \"frequency (Hz)\"" "set ylabel \"phase (deg)\"" \
    "set yrange \[-225:0\]" "set ytics 45" \
    "plot [join $phase_lines {, }]" \
    "unset multiplot"]

# f0 over temperature at each trimmed code, one tempco run a corner

set plot_lines {}
foreach corner $corners {
    set code [dict get $codes $corner]
    set out [file join $work tempco_$corner]
    if {[catch {exec signoff sim [file join $root signoff pemgmc.toml] tempco --corner $corner --samples 0 \
            -j 1 --at code=$code --out $out 2>@1} message]} {
        error "the tempco bench failed at $corner, code $code: $message"
    }
    set logs [glob -nocomplain [file join $out spec tempco * run.log]]
    if {[llength $logs] != 1} {
        error "the tempco run at $corner left [llength $logs] logs in place of one"
    }
    set figures [bench::figures [bench::slurp [lindex $logs 0]] {f0_0c_khz f0_27c_khz f0_70c_khz}]
    set lines {}
    foreach temp {0 27 70} {
        lappend lines [format "%d %.4f" $temp [dict get $figures f0_${temp}c_khz]]
    }
    set path [write_data f0_temperature_$corner $lines]
    lappend plot_lines "\"$path\" using 1:2 with linespoints lw 2 pt 7 title \"$corner, code $code\""
}
draw f0_temperature [list \
    "set title \"f0 over temperature at the trimmed code and the corner's supply (tempco bench)\\n$netlist\"" \
    "set xlabel \"temperature (C)\"" "set ylabel \"f0 (kHz)\"" "set xrange \[-5:75\]" "set yrange \[94:106\]" \
    "set key right bottom" \
    "plot [join $plot_lines {, }], 96 with lines dt 2 lc rgb \"gray40\" title \"specification 96 to 104 kHz\", 104 with lines dt 2 lc rgb \"gray40\" notitle"]

# f0 against trim code at 27 C and 1.8 V

# the trim bench's search visits only a few codes, so every code is swept here from its search deck,
# with the routes off as in its in/out search and under the start-up file of the same run
proc sweep_codes {corner} {
    set deck [split [string trimright [bench::slurp [file join $::records trim $corner search.sp]]] \n]
    set control [lsearch -exact $deck ".control"]
    if {$control < 0} {
        error "the trim bench's search deck at $corner has no control section"
    }
    set deck [lrange $deck 0 $control]
    lappend deck "set wr_singlescale" "set wr_vecnames" "alterparam route_in=0" "alterparam route_out=0"
    for {set code 0} {$code < 16} {incr code} {
        lappend deck "alterparam code=$code" "reset" "ac dec 40 10k 1meg" "wrdata inout_$code.txt v(out) v(in)"
    }
    lappend deck ".endc" ".end"
    set folder [file join $::work codes_$corner]
    file mkdir $folder
    bench::simulate $folder codes $deck
    return $folder
}

set env(SPICE_USERINIT_DIR) $start_up
set plot_lines {}
foreach corner $corners {
    set folder [sweep_codes $corner]
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        set data [measure::read_wrdata [file join $folder inout_$code.txt]]
        set phase [measure::phase_deg [measure::ratio [dict get $data v(out)] [dict get $data v(in)]]]
        set f0 [measure::crossing [dict get $data scale] $phase -90.0]
        lappend lines [format "%d %.4f" $code [expr {$f0 / 1e3}]]
    }
    set path [write_data f0_code_$corner $lines]
    lappend plot_lines "\"$path\" using 1:2 with linespoints lw 2 pt 7 title \"$corner, trimmed to [dict get $codes $corner]\""
}
draw f0_code [list \
    "set title \"f0 against trim code at 27 C and 1.8 V (trim bench)\\n$netlist\"" \
    "set xlabel \"trim code\"" "set ylabel \"f0 (kHz)\"" "set xrange \[-0.5:15.5\]" "set xtics 1" \
    "set key left top" \
    "plot [join $plot_lines {, }], 100 with lines dt 2 lc rgb \"gray40\" title \"100 kHz\""]

# thd against amplitude from the model

set path $thd_record
set lines [split [string trim [bench::slurp $path]] \n]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
if {[lindex $header 0] ne "amplitude_mvpp" || [llength $header] < 2 || [llength $lines] < 3} {
    error "$path is not a thd record of amplitudes against parameter sets"
}
set rows {}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header]} {
        error "$path has a row of [llength $fields] fields in place of [llength $header]: '$line'"
    }
    lappend rows [join [measure::numbers $fields "thd record row"] " "]
}
set data [write_data thd_amplitude $rows]
set plot_lines {}
set column 2
foreach corner [lrange $header 1 end] {
    lappend plot_lines "\"$data\" using 1:$column with linespoints lw 2 pt 7 title \"model, $corner set\""
    incr column
}
draw thd_amplitude [list \
    "set title \"THD of out at 20 kHz against input amplitude, code 7, model (make model_thd)\"" \
    "set logscale x" "set xlabel \"input amplitude (mVpp)\"" "set ylabel \"THD, harmonics 2 to 15 (dB)\"" \
    "set xrange \[40:1200\]" "set xtics (50, 100, 200, 300, 500, 700, 1000)" "set key right bottom" \
    "plot [join $plot_lines {, }], -40 with lines dt 2 lc rgb \"gray40\" title \"specification -40 dB (at 100 mVpp)\""]
