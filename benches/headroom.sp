* pemgmc input range: corner frequency, offset and tail voltages at in = 0.75, 0.9 and 1.20 V, the ends of a 100 mVpp tone centred from 0.80 to 1.15 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.62 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 dc 0.9 ac 1
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
* drain-source voltages of the tail cascodes, the tail sinks and the input pairs, from node voltages
alter vsig dc=0.75
op
let offset_low_mv = 1e3*(v(out)-v(in))
let tail1_low_v = v(xdut.tail1)
let tail2_low_v = v(xdut.tail2)
print offset_low_mv tail1_low_v tail2_low_v
let cascode1_vds_low_v = v(xdut.tail1) - v(xdut.xdac.tamid)
let cascode2_vds_low_v = v(xdut.tail2) - v(xdut.xdac.tbmid)
let sink1_vds_low_v = v(xdut.xdac.tamid)
let sink2_vds_low_v = v(xdut.xdac.tbmid)
let pair1_vds_low_v = v(xdut.xcore.xota1_d1) - v(xdut.tail1)
let pair2_vds_low_v = v(xdut.xcore.xota2_d1) - v(xdut.tail2)
print cascode1_vds_low_v cascode2_vds_low_v sink1_vds_low_v sink2_vds_low_v pair1_vds_low_v pair2_vds_low_v
set offset_low = $&offset_low_mv
ac dec 40 10k 1meg
let phase = 180/pi*cph(v(out)/v(in))
meas ac f0_low when phase=-90
set low = $&f0_low

alter vsig dc=0.9
op
let sampler_track = v(track)/v(vclk)
print sampler_track
let offset_mid_mv = 1e3*(v(out)-v(in))
print offset_mid_mv
set offset_mid = $&offset_mid_mv
ac dec 40 10k 1meg
let phase = 180/pi*cph(v(out)/v(in))
meas ac f0_mid when phase=-90
set mid = $&f0_mid

alter vsig dc=1.20
op
let offset_high_mv = 1e3*(v(out)-v(in))
let tail1_high_v = v(xdut.tail1)
print offset_high_mv tail1_high_v
let cascode1_vds_high_v = v(xdut.tail1) - v(xdut.xdac.tamid)
let cascode2_vds_high_v = v(xdut.tail2) - v(xdut.xdac.tbmid)
let sink1_vds_high_v = v(xdut.xdac.tamid)
let sink2_vds_high_v = v(xdut.xdac.tbmid)
let pair1_vds_high_v = v(xdut.xcore.xota1_d1) - v(xdut.tail1)
let pair2_vds_high_v = v(xdut.xcore.xota2_d1) - v(xdut.tail2)
print cascode1_vds_high_v cascode2_vds_high_v sink1_vds_high_v sink2_vds_high_v pair1_vds_high_v pair2_vds_high_v
set offset_high = $&offset_high_mv
ac dec 40 10k 1meg
let phase = 180/pi*cph(v(out)/v(in))
meas ac f0_high when phase=-90

let shift_low = abs($low/$mid - 1)
let shift_high = abs(f0_high/$mid - 1)
let f0_shift_pct = 100*max(shift_low, shift_high)
let offset_worst_mv = max(max(abs($offset_low), abs($offset_mid)), abs($offset_high))
print f0_shift_pct offset_worst_mv
.endc
.end
