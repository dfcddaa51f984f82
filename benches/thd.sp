* pemgmc distortion of a 100 mVpp 20 kHz tone into the clocked adc sampler
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1
.options reltol=1e-4

vsig sig 0 dc 0.9 sin(0.9 0.05 20k)
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
set wr_singlescale
set wr_vecnames
tran 20n 200u 0 20n
wrdata thd.txt v(out)
.endc
.end
