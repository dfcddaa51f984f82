* pemgmc settling seen by the tester: test_out after a route change and after a trim write, and the tuning current after route_tune
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../benches/lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include ../benches/lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* the macro's route and trim pins are driven here in place of the fixture's static levels
xdut vdd 0 in out iref trim0 trim1 trim2 step_trim3 test_in test_out step_in step_out step_tune en pemgmc

* route_in and route_out at 20 us, code 7 to 15 at 60 us, route_tune alone at 100 us
vstep_in step_in 0 pwl(0 0 20u 0 20.002u {vdd} 100u {vdd} 100.002u 0)
vstep_out step_out 0 pwl(0 0 20u 0 20.002u {vdd} 100u {vdd} 100.002u 0)
vstep_tune step_tune 0 pwl(0 0 100u 0 100.002u {vdd})
vstep_trim3 step_trim3 0 pwl(0 0 60u 0 60.002u {vdd})

* the tester holds test_out at 0.9 V once route_tune is set
vhold tester_hold 0 0.9
vconnect tester_connect 0 pwl(0 0 100u 0 100.002u {vdd})
shold test_out tester_hold tester_connect 0 tester_switch
.model tester_switch sw vt={vdd/2} vh=0 ron=10 roff=1e13

.control
save v(test_out) v(out) i(vhold)
tran 20n 140u 0 50n
meas tran route_final find v(test_out) at=59.9u
let route_error = abs(v(test_out) - route_final)
meas tran route_settled when route_error=1m cross=last from=20u to=59.9u
meas tran trim_final find v(test_out) at=99.9u
let trim_error = abs(v(test_out) - trim_final)
meas tran trim_settled when trim_error=1m cross=last from=60u to=99.9u
meas tran tune_final find i(vhold) at=139.9u
let tune_error = abs(i(vhold)/tune_final - 1)
meas tran tune_settled when tune_error=0.01 cross=last from=100u to=139.9u
let route_settle_us = 1e6*(route_settled - 20u)
let trim_settle_us = 1e6*(trim_settled - 60u)
let tune_settle_us = 1e6*(tune_settled - 100u)
print route_settle_us trim_settle_us tune_settle_us
.endc
.end
