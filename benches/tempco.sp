* pemgmc corner frequency at code 7 over 0, 27 and 70 C at the corner's supply, then over 1.62 to 1.98 V at 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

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
* f0 over temperature with the ptat reference, then with a flat one
foreach flat 0 1
  if $flat = 1
    alterparam ptat=0
    reset
  end
  option temp=0
  ac dec 40 10k 1meg
  let phase = 180/pi*cph(v(out)/v(in))
  meas ac f0_cold when phase=-90
  set cold = $&f0_cold
  option temp=27
  ac dec 40 10k 1meg
  let phase = 180/pi*cph(v(out)/v(in))
  meas ac f0_room when phase=-90
  set room = $&f0_room
  option temp=70
  ac dec 40 10k 1meg
  let phase = 180/pi*cph(v(out)/v(in))
  meas ac f0_hot when phase=-90
  set hot = $&f0_hot
  let high = max(max($cold, $hot), $room)
  let low = min(min($cold, $hot), $room)
  if $flat = 0
    let f0_0c_khz = $cold/1e3
    let f0_27c_khz = $room/1e3
    let f0_70c_khz = $hot/1e3
    let f0_drift_pct = 100*(high - low)/$room
    print f0_0c_khz f0_27c_khz f0_70c_khz f0_drift_pct
  else
    let flat_f0_0c_khz = $cold/1e3
    let flat_f0_70c_khz = $hot/1e3
    let flat_drift_pct = 100*(high - low)/$room
    print flat_f0_0c_khz flat_f0_70c_khz flat_drift_pct
  end
end

* f0 over the supply range at 27 c, ptat reference, code held
* reset returns the circuit to the deck's temperature, so 27 c is set again after each one
alterparam ptat=1
foreach supply 1.62 1.8 1.98
  alterparam vdd=$supply
  reset
  option temp=27
  ac dec 40 10k 1meg
  let phase = 180/pi*cph(v(out)/v(in))
  meas ac f0_supply when phase=-90
  if $supply = 1.62
    set low_supply = $&f0_supply
  end
  if $supply = 1.8
    set mid_supply = $&f0_supply
  end
  if $supply = 1.98
    set high_supply = $&f0_supply
  end
end
let f0_1v62_khz = $low_supply/1e3
let f0_1v98_khz = $high_supply/1e3
let supply_slope_pct = 100*max(abs($low_supply/$mid_supply - 1), abs($high_supply/$mid_supply - 1))
print f0_1v62_khz f0_1v98_khz supply_slope_pct
.endc
.end
