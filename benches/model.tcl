# model parameters from block runs at the corner, then the model's f0 against the transistors'
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]

set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)

# the parameters are taken at code 7, and the model is compared at both ends of the trim range too
set model_code 7
set compared_codes {0 7 15}
set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 100e3}]

# the fixture's ptat reference
set iref [expr {1e-6 * ($corner_temp + 273.15) / 300.15}]

set header [bench::corner_header $env(SIGNOFF_HEADER)]
set top [bench::macro_lines $root]
set common [list {*}$header ".include \"$env(SIGNOFF_NETLIST)\"" {*}$top \
    ".include \"[file join $root benches lib adc_sampler.spice]\"" \
    ".param vdd=$corner_vdd code=$model_code route_in=0 route_out=0 route_tune=0 track_state=1" \
    ".temp $corner_temp" \
    ".include \"[file join $root benches lib fixture.spice]\"" \
    "vdd vdd 0 {vdd}" \
    "vrefsup refsup 0 {vdd}" \
    "vtest test_sig 0 dc 0.9"]

# transistors: the whole macro in normal mode, sampler in track
set deck [list "* pemgmc transistors for the model" {*}$common \
    "vsig sig 0 dc 0.9 ac 1" \
    "xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc" \
    ".control" "set wr_singlescale" "set wr_vecnames"]
foreach code $compared_codes {
    lappend deck "alterparam code=$code" "reset" \
        "op" "let mid_v = v(xdut.mid)" "let fout_v = v(xdut.fout)" "let offset_v = v(out) - v(in)" \
        "echo \"mid_v_$code = \$&mid_v\"" "echo \"fout_v_$code = \$&fout_v\"" "echo \"offset_v_$code = \$&offset_v\"" \
        "ac dec 40 1k 1meg" "wrdata macro_$code.txt v(out) v(in)"
}
lappend deck ".endc" ".end"
set names {}
foreach code $compared_codes {
    lappend names mid_v_$code fout_v_$code offset_v_$code
}
set operating [bench::figures [bench::simulate $folder macro $deck] $names]

# blocks: the macro's cells with fin, mid and fout held at their operating points, so that each
# current into a holding source is one OTA's output or one node's admittance
set mid_v [dict get $operating mid_v_$model_code]
set fout_v [dict get $operating fout_v_$model_code]
set deck [list "* pemgmc blocks for the model" {*}$common \
    ".param drive_fin=0 drive_mid=0 drive_fout=0" \
    "vsig sig 0 dc 0.9" \
    "vtester tester 0 dc 0.9" \
    "rtester tester test_out 1k" \
    "vvss vss 0 dc 0" \
    "vfin fin 0 dc 0.9 ac {drive_fin}" \
    "vmid mid 0 dc $mid_v ac {drive_mid}" \
    "vfout fout 0 dc $fout_v ac {drive_fout}"]

# the cells as pemgmc joins them, with an ammeter in each tail on its way from the dac to the core
lappend deck "vtail1 core_tail1 tail1 dc 0" "vtail2 core_tail2 tail2 dc 0"
set core_found 0
foreach line [bench::macro_body $root] {
    if {[string tolower [lindex $line 0]] eq "xcore"} {
        set line [lmap token $line {expr {$token in {tail1 tail2} ? "core_$token" : $token}}]
        set core_found 1
    }
    lappend deck $line
}
if {!$core_found} {
    error "pemgmc has no instance xcore"
}
lappend deck ".control" "set wr_singlescale" "set wr_vecnames"
foreach node {fin mid fout} {
    lappend deck "alterparam drive_$node=1" "reset" "ac lin 1 100k 100k" \
        "wrdata drive_$node.txt i(vmid) i(vfout) v(out)" "alterparam drive_$node=0"
}
lappend deck "alterparam drive_fin=1" "reset" "ac lin 1 1meg 1meg" \
    "wrdata drive_fin_1meg.txt i(vmid) i(vfout) v(out)" "alterparam drive_fin=0"
set names {}
for {set code 0} {$code < 16} {incr code} {
    lappend deck "alterparam code=$code" "reset" "op" \
        "let tail1 = i(vtail1)" "let tail2 = i(vtail2)" \
        "echo \"tail1_$code = \$&tail1\"" "echo \"tail2_$code = \$&tail2\""
    lappend names tail1_$code tail2_$code
}
lappend deck "alterparam code=$model_code" "alterparam route_tune=1" "reset" "op" \
    "let itune = -i(vtester)" "echo \"itune = \$&itune\"" ".endc" ".end"
lappend names itune
set blocks [bench::figures [bench::simulate $folder blocks $deck] $names]

proc only_point {file vector} {
    set data [measure::read_wrdata [file join $::folder $file]]
    if {[llength [dict get $data scale]] != 1} {
        error "$file holds more than one frequency"
    }
    return [lindex [dict get $data $vector] 0]
}

# currents into a holding source: what the cells push into that node
set gm1 [only_point drive_fin.txt i(vmid)]
set y_mid [model::negate [only_point drive_mid.txt i(vmid)]]
set gm2 [only_point drive_mid.txt i(vfout)]
set y_fout [model::negate [only_point drive_fout.txt i(vfout)]]
set buffer [only_point drive_fout.txt v(out)]

# fin reaches fout through ota1's pair and tail, with mid and fout held
set bridge [only_point drive_fin.txt i(vfout)]
set bridge_1meg [only_point drive_fin_1meg.txt i(vfout)]
set c_bridge [model::bridge_capacitance $bridge $omega]

# ota2's output and its inverting input share fout, so its own gm is taken out of that admittance
set y_fout_load [model::subtract $y_fout $gm2]

set tail1 {}
set tail2 {}
for {set code 0} {$code < 16} {incr code} {
    lappend tail1 [dict get $blocks tail1_$code]
    lappend tail2 [dict get $blocks tail2_$code]
}
set ib1 [lindex $tail1 $model_code]
set ib2 [lindex $tail2 $model_code]

set parameters [dict create \
    TAIL1_UNIT [model::unit_fit $tail1 $iref] \
    TAIL2_UNIT [model::unit_fit $tail2 $iref] \
    TUNE_UNIT [expr {[dict get $blocks itune] / ($iref * (36 + $model_code))}] \
    GM_PER_AMP1 [expr {[model::pole_gain $gm1] / $ib1}] \
    GM_PER_AMP2 [expr {[model::pole_gain $gm2] / $ib2}] \
    LAG1_DEG [model::lag_deg $gm1] \
    LAG2_DEG [model::lag_deg $gm2] \
    GAIN1 [expr {[model::pole_gain $gm1] / [lindex $y_mid 0]}] \
    GAIN2 [expr {[model::pole_gain $gm2] / [lindex $y_fout_load 0]}] \
    C_MID [expr {[lindex $y_mid 1] / $omega}] \
    C_FOUT [expr {[lindex $y_fout_load 1] / $omega}] \
    BUFFER_GAIN [model::pole_gain $buffer] \
    BUFFER_LAG_DEG [model::lag_deg $buffer] \
    OFFSET [dict get $operating offset_v_$model_code] \
    C_BRIDGE $c_bridge \
    TAU_BRIDGE [model::bridge_time_constant $bridge_1meg $c_bridge]]

# the model at each compared code, against the transistors at the same code
set errors {}
foreach code $compared_codes {
    lassign [model::f0_and_q_of_model $root $folder model_$code $parameters $code $iref $corner_vdd] \
        model_f0 model_q model_offset_v

    set data [measure::read_wrdata [file join $folder macro_$code.txt]]
    set response [measure::ratio [dict get $data v(out)] [dict get $data v(in)]]
    set transistor_gain [lindex [measure::magnitude $response] 0]
    lassign [model::f0_and_q [dict get $data scale] $response $transistor_gain] transistor_f0 transistor_q

    set error_pct [expr {100.0 * ($model_f0 / $transistor_f0 - 1.0)}]
    lappend errors $error_pct
    puts [format "f0_khz_code_%d = %.3f" $code [expr {$model_f0 / 1e3}]]
    puts [format "transistor_f0_khz_code_%d = %.3f" $code [expr {$transistor_f0 / 1e3}]]
    puts [format "f0_error_pct_code_%d = %.3f" $code $error_pct]
    puts [format "q_code_%d = %.4f" $code $model_q]
    puts [format "transistor_q_code_%d = %.4f" $code $transistor_q]
    if {$code == $model_code} {
        set q $model_q
        set q_transistor $transistor_q
        set offset_model_mv [expr {1e3 * $model_offset_v}]
        set transistor_freqs [dict get $data scale]
        set transistor_response $response
    }
}

# out of band at code 7, as tones through the model against the transistors' sweep
set band_freqs {200e3 1e6}
set swept [model::run $root $folder band_$model_code $parameters $model_code $iref $corner_vdd \
    [lindex $band_freqs 0] [lindex $band_freqs end] [llength $band_freqs]]
lassign [model::response_of_record [file join $folder band_$model_code.txt] $swept] freqs response
foreach f $band_freqs name {200k 1meg} {
    set model_db [model::gain_db_at $freqs $response $f]
    set transistor_db [model::gain_db_at $transistor_freqs $transistor_response $f]
    puts [format "gain_%s_db = %.3f" $name $model_db]
    puts [format "transistor_gain_%s_db = %.3f" $name $transistor_db]
    puts [format "gain_error_%s_db = %.3f" $name [expr {abs($model_db - $transistor_db)}]]
}

set parameter_file [open [file join $folder model_parameters.txt] w]
dict for {name value} $parameters {
    puts $parameter_file [format ".%s(%.6e)" $name $value]
}
close $parameter_file

puts [format "gm1_us = %.4f" [expr {1e6 * [lindex [measure::magnitude [list $gm1]] 0]}]]
puts [format "gm2_us = %.4f" [expr {1e6 * [lindex [measure::magnitude [list $gm2]] 0]}]]
puts [format "gm1_lag_deg = %.4f" [dict get $parameters LAG1_DEG]]
puts [format "gm2_lag_deg = %.4f" [dict get $parameters LAG2_DEG]]
puts [format "gm_lag_deg = %.4f" [expr {max([dict get $parameters LAG1_DEG], [dict get $parameters LAG2_DEG])}]]
puts [format "ota1_gain = %.1f" [dict get $parameters GAIN1]]
puts [format "ota2_gain = %.1f" [dict get $parameters GAIN2]]
puts [format "c_mid_pf = %.4f" [expr {1e12 * [dict get $parameters C_MID]}]]
puts [format "c_fout_pf = %.4f" [expr {1e12 * [dict get $parameters C_FOUT]}]]
puts [format "c_bridge_ff = %.3f" [expr {1e15 * [dict get $parameters C_BRIDGE]}]]
puts [format "tau_bridge_ns = %.2f" [expr {1e9 * [dict get $parameters TAU_BRIDGE]}]]
puts [format "buffer_gain = %.5f" [dict get $parameters BUFFER_GAIN]]
puts [format "buffer_lag_deg = %.4f" [dict get $parameters BUFFER_LAG_DEG]]
puts [format "tail1_unit_na = %.4f" [expr {1e9 * $iref * [dict get $parameters TAIL1_UNIT]}]]
puts [format "tail2_unit_na = %.4f" [expr {1e9 * $iref * [dict get $parameters TAIL2_UNIT]}]]
puts [format "law_fit_err_pct = %.4f" [expr {max([model::unit_fit_error $tail1 $iref], [model::unit_fit_error $tail2 $iref])}]]
puts [format "offset_mv = %.3f" [expr {1e3 * [dict get $parameters OFFSET]}]]
puts [format "model_offset_mv = %.3f" $offset_model_mv]
puts [format "transistor_q = %.4f" $q_transistor]
puts [format "q = %.4f" $q]
puts [format "f0_error_pct = %.3f" [expr {abs([model::worst_error $errors])}]]
