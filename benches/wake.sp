* pemgmc wake-up out of normal operation: supply current and out after en falls for 50 us and rises, routes off, then route_out set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
set wr_singlescale
set wr_vecnames

* en low from 10 us to 60 us
alterparam nap=10u
alterparam wake=60u
reset
tran 10n 120u 0 10n
wrdata wake_routes_off.txt i(vdd) v(en) v(out)

alterparam route_out=1
reset
tran 10n 120u 0 10n
wrdata wake_route_out.txt i(vdd) v(en) v(out)
.endc
.end
