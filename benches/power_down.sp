* pemgmc power-down: out and test_out leakage and supply current with en low, then wake-up from mid and fout at vss, then the supply current without a reference
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out_pin iref trim0 trim1 trim2 trim3 test_in test_out_pin route_in route_out route_tune en pemgmc
vout_meter out_pin out 0
vtest_meter test_out_pin test_out 0

* pins held by the tester for the leakage figures, open otherwise
vhold hold 0 0.5
rhold hold out 1e15
rhold_test hold test_out 1e15

* a long power-down leaves mid and fout at vss
.ic v(xdut.mid)=0 v(xdut.fout)=0

.control
* leakage with en low, routes as the decoder may have left them
alterparam enable=0
alterparam route_out=1
reset
alter rhold = 1
alter rhold_test = 1
let out_leak = 0
let test_leak = 0
foreach level 0.5 1.3
  alter vhold dc = $level
  op
  let out_leak = max(out_leak, abs(i(vout_meter)))
  let test_leak = max(test_leak, abs(i(vtest_meter)))
end
let out_leak_na = 1e9*out_leak
let test_out_leak_na = 1e9*test_leak
print out_leak_na test_out_leak_na

* 250 us off, then en rises
alter rhold = 1e15
alter rhold_test = 1e15
alterparam route_out=0
alterparam wake=250u
reset
tran 50n 450u
meas tran idd_off avg i(vdd) from=200u to=250u
meas tran iref_v_off avg v(iref) from=200u to=250u
meas tran out_final avg v(out) from=445u to=450u
meas tran iref_v_on avg v(iref) from=445u to=450u
let idd_off_na = -1e9*idd_off
let error = abs(v(out) - out_final)
meas tran settled when error=1m cross=last
let wake_us = 1e6*(settled - 250u)
print idd_off_na iref_v_off iref_v_on wake_us

* en high with the reference off
alterparam enable=1
alterparam wake=1
reset
alter vrefsup dc = 0
tran 100n 100u
meas tran idd_noref avg i(vdd) from=50u to=100u
meas tran iref_v_noref avg v(iref) from=50u to=100u
let idd_noref_na = -1e9*idd_noref
print idd_noref_na iref_v_noref
.endc
.end
