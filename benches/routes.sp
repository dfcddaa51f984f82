* pemgmc test routes set by key frames through the co-simulated decoder
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc_top.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1
.options reltol=1e-4

* filter input at the common mode, tester input stepped by 100 mv under route_in
vsig sig 0 0.9
vtest test_sig 0 pwl(0 0.9 7.2u 0.9 7.3u 1.0)

* the fixture's route sources drive nothing here, because the decoder inside pemgmc_top sets the routes
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_clk test_data test_load rst_n test_in test_out en pemgmc_top

* reset pulse, which must start high because d_cosim never passes Icarus an input that is already low at time 0
vrst rst_n 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0 0.3u 0 0.302u {vdd})

* 10 mhz test clock, 21 edges a frame, data changing 50 ns ahead of each rising edge
vclk_in_out test_clk clk_tune pulse(0 {vdd} 0.449u 2n 2n 48n 100n 21)
vclk_tune clk_tune 0 pulse(0 {vdd} 18.049u 2n 2n 48n 100n 21)

* key b62d, route field 0011 (route_in, route_out)
vdata_in_out test_data data_tune pwl(
+ 0n 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd}
+ 400n {vdd} 402n 0 500n 0 502n {vdd} 700n {vdd} 702n 0
+ 1000n 0 1002n {vdd} 1100n {vdd} 1102n 0
+ 1200n 0 1202n {vdd} 1400n {vdd} 1402n 0 1500n 0 1502n {vdd}
+ 1600n {vdd} 1602n 0 1800n 0 1802n {vdd}
+ 2000n {vdd} 2002n 0) td=0.4u

* key b62d, route field 0100 (route_tune)
vdata_tune data_tune 0 pwl(
+ 0n 0 2n {vdd} 100n {vdd} 102n 0 200n 0 202n {vdd}
+ 400n {vdd} 402n 0 500n 0 502n {vdd} 700n {vdd} 702n 0
+ 1000n 0 1002n {vdd} 1100n {vdd} 1102n 0
+ 1200n 0 1202n {vdd} 1400n {vdd} 1402n 0 1500n 0 1502n {vdd}
+ 1600n {vdd} 1602n 0 1700n 0 1702n {vdd} 1800n {vdd} 1802n 0) td=18u

* load over the 21st edge of each frame
vload test_load 0 pwl(0 0 2.4u 0 2.402u {vdd} 2.5u {vdd} 2.502u 0
+ 20u 0 20.002u {vdd} 20.1u {vdd} 20.102u 0)

* tester holds test_out at 0.9 v once route_tune is set
vhold tester_hold 0 0.9
vconnect tester_connect 0 pwl(0 0 20.1u 0 20.102u {vdd})
shold test_out tester_hold tester_connect 0 tester_switch
.model tester_switch sw vt={vdd/2} vh=0 ron=10 roff=1e13

.control
set num_threads=1
save v(in) v(out) v(test_in) v(test_out) i(vhold) i(vrefsup) i(vdd)
tran 10n 24u 0 20n

* normal mode, then route_in and route_out before and after the step, sampler in hold
* out rings for several microseconds after the routes switch, so its gain is taken against normal mode.
* test_out is read first 4.5 us after the load, because the test buffer slews its 10 pF down from the floating level.
meas tran in_normal find v(in) at=1.9u
meas tran out_normal find v(out) at=1.9u
meas tran out_before find v(out) at=6.9u
meas tran test_out_before find v(test_out) at=6.9u
meas tran test_in_after find v(test_in) at=19.9u
meas tran out_after find v(out) at=19.9u
meas tran test_out_after find v(test_out) at=19.9u

* route_tune, current into test_out averaged over one microsecond
meas tran hold_current avg i(vhold) from=22.9u to=23.9u
meas tran ref_current avg i(vrefsup) from=22.9u to=23.9u

* supply current in each mode, iref excluded
meas tran idd_normal avg i(vdd) from=1u to=1.9u
meas tran idd_in_out avg i(vdd) from=15u to=19.9u
meas tran idd_tune avg i(vdd) from=22.9u to=23.9u
let idd_normal_ua = -1e6*idd_normal
let idd_in_out_ua = -1e6*idd_in_out
let idd_tune_ua = -1e6*idd_tune
print idd_normal_ua idd_in_out_ua idd_tune_ua
let out_gain = (out_after - out_normal)/(test_in_after - in_normal)
let test_gain = (test_out_after - test_out_before)/(out_after - out_before)
let itune_ua = -1e6*hold_current
let iref_ua = -1e6*ref_current
let itune_ratio = itune_ua/iref_ua
print out_gain test_gain itune_ua iref_ua itune_ratio

* checks
* out follows the test_in step within 3 %, test_out follows out with a source follower's gain (0.8 to 1.0),
* and the sunk current is 0.43 of iref within 10 %
let failures = 0
if abs(out_gain - 1) gt 0.03
  let failures = failures + 1
end
if abs(test_gain - 0.9) gt 0.1
  let failures = failures + 1
end
if abs(itune_ratio - 0.43) gt 0.043
  let failures = failures + 1
end
echo "failures = $&failures"
.endc
.end
