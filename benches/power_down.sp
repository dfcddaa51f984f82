* pemgmc power-down: out and test_out leakage and supply current with en low, then wake-up with mid and fout at vss and at vdd, then the supply current without a reference
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1 rail=0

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

* a long power-down leaves mid and fout at either rail
.ic v(xdut.mid)={rail*vdd} v(xdut.fout)={rail*vdd}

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

* 250 us off, then en rises, from mid and fout at vss and then at vdd
alter rhold = 1e15
alter rhold_test = 1e15
alterparam route_out=0
alterparam nap=100u
alterparam wake=250u
foreach level 0 1
  alterparam rail=$level
  reset
  tran 50n 450u
  meas tran idd_off avg i(vdd) from=200u to=250u
  meas tran iref_v_off avg v(iref) from=200u to=250u
  meas tran out_final avg v(out) from=445u to=450u
  meas tran iref_v_on avg v(iref) from=445u to=450u
  let error = abs(v(out) - out_final)
  meas tran settled when error=1m cross=last
  if $level = 0
    let idd_off_na = -1e9*idd_off
    let wake_low_us = 1e6*(settled - 250u)
    print idd_off_na iref_v_off iref_v_on wake_low_us
    set wake_low = "$&wake_low_us"
  else
    let wake_high_us = 1e6*(settled - 250u)
    let wake_low_us = $wake_low
    let wake_us = wake_high_us
    if wake_low_us > wake_high_us
      let wake_us = wake_low_us
    end
    print wake_high_us wake_us
  end
end

* en high with the reference off
alterparam enable=1
alterparam nap=0.5
alterparam wake=1
alterparam rail=0
reset
alter vrefsup dc = 0
tran 100n 100u
meas tran idd_noref avg i(vdd) from=50u to=100u
meas tran iref_v_noref avg v(iref) from=50u to=100u
let idd_noref_na = -1e9*idd_noref
print idd_noref_na iref_v_noref
.endc
.end
