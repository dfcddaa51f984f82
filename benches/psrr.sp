* pemgmc supply rejection at 1 MHz, sampler held in track
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 dc {vdd} ac 1

* the chip's ptat reference: a pmos mirror on vdd, so supply ripple reaches iref through its output
* the fixture's own reference is left without its supply, so it delivers nothing
vrefsup refsup 0 0
bptat refdiode 0 i={1u*(temper+273.15)/300.15}
xrefdiode refdiode refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout iref refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
op
let sampler_track = v(track)/v(vclk)
print sampler_track
ac dec 20 1k 10meg
let supply_gain = db(v(out))
meas ac gain_1meg find supply_gain at=1meg
let psrr_db = -gain_1meg
print psrr_db
.endc
.end
