* pemgmc whole macro: gain at 10 kHz and at 1 MHz into the clocked adc sampler, and at 3 and 10 MHz into the sampler in track
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1
.param amp_pass=0.05 amp_stop=0 level=0.9
.options reltol=1e-4

* 100 mVpp tones, one run each
vpass sig tone sin(0 {amp_pass} 10k)
vstop tone 0 dc {level} sin({level} {amp_stop} 1meg) ac 1
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
set wr_singlescale
set wr_vecnames

* stopband where the chip's switching ripple lies, sampler in track
ac lin 1 3meg 3meg
let stop_3mhz_db = db(v(out)/v(in))
print stop_3mhz_db
ac lin 1 10meg 10meg
let stop_10mhz_db = db(v(out)/v(in))
print stop_10mhz_db

tran 20n 300u 0 100n
wrdata top_pass.txt v(in) v(out)
alterparam amp_pass=0
alterparam amp_stop=0.05
reset
tran 2n 40u 0 10n
wrdata top_stop.txt v(in) v(out)

* sampler kick at the tone's crest: out held at 0.95 V, error at the end of the sixth track
alterparam amp_stop=0
alterparam level=0.95
reset
tran 20n 30u 0 20n
meas tran before_track find v(out) at=24.9u
meas tran end_of_track find v(out) at=26u
let kick_error_mv = 1e3*(end_of_track - before_track)
print kick_error_mv
.endc
.end
