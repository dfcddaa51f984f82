* pemgmc output noise, 10 Hz to 1 MHz, sampler held in track
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1
.options sparse

vsig sig 0 dc 0.9 ac 1
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
op
let sampler_track = v(track)/v(vclk)
print sampler_track
noise v(out) vsig dec 20 10 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
