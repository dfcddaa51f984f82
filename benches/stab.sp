* pemgmc output buffer loop gain, broken at the buffer's inn, with the sampler in track and in hold, and the test buffer's loop
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* the macro as in pemgmc, with the buffer's feedback opened
xmux vdd 0 in test_in fin tbuf itune test_out route_in route_out route_tune en out_on tune_on pemgmc_test_mux
xcore vdd 0 fin fout mid tail1 tail2 vcp vcn en en_b pemgmc_core
xdac vdd 0 iref trim0 trim1 trim2 trim3 out_on tune_on tail1 tail2 btail ttail itune vcp vcn bcasc en en_b pemgmc_trim_dac
xbuf vdd 0 fout inn out btail bcasc en en_b pemgmc_buffer

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67
.nodeset v(tail1)=0.42 v(tail2)=0.42 v(mid)=0.9 v(fout)=0.9 v(xcore.xota1_d1)=1.33 v(xcore.xota1_d2)=1.33
.nodeset v(xcore.xota1_d3)=0.54 v(xcore.xota2_d1)=1.33 v(xcore.xota2_d2)=1.33 v(xcore.xota2_d3)=0.54
.nodeset v(btail)=0.44 v(bcasc)=0.98 v(xbuf.d1)=1.10 v(xbuf.vcb)=1.07
xtbuf vdd 0 out tbuf ttail out_on pemgmc_test_buffer

* closed for dc, open for ac
lbreak out inn 1g
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

.control
op
let sampler_track = v(track)/v(vclk)
print sampler_track
ac dec 40 1k 1g
let loop_gain = -v(out)/v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_track when loop_db=0
meas ac phase_track find loop_phase when loop_db=0
let pm_track_deg = 180 + phase_track
print pm_track_deg
set pm_track = $&pm_track_deg

alterparam track_state=0
reset
op
let sampler_track = v(track)/v(vclk)
print sampler_track
ac dec 40 1k 1g
let loop_gain = -v(out)/v(inn)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_hold when loop_db=0
meas ac phase_hold find loop_phase when loop_db=0
let pm_hold_deg = 180 + phase_hold
print pm_hold_deg

* worst of the two load states
let buffer_pm_deg = min(pm_hold_deg, $pm_track)
print buffer_pm_deg

* test buffer in test mode, into the pad switch and 10 pF
* the follower's loop cannot be opened at a port, so its gain is recovered from the closed-loop response as T = H/(1 - H)
alterparam track_state=1
alterparam route_out=1
reset
op
let sampler_track = v(track)/v(vclk)
print sampler_track
ac dec 40 10k 10g
let follower = v(tbuf)/v(out)
let follower_loop = follower/(1 - follower)
let follower_db = db(follower_loop)
let follower_phase = 180/pi*cph(follower_loop)
meas ac crossover_test when follower_db=0
meas ac phase_test find follower_phase when follower_db=0
let test_buffer_pm_deg = 180 + phase_test
print test_buffer_pm_deg
.endc
.end
