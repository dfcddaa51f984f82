* pemgmc start-up: supply and reference ramp over 10 us, input at the common mode, sampler held in track
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 0.9
vtest test_sig 0 0.9
.include lib/fixture.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vrefsup refsup 0 pwl(0 0 10u {vdd})
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

* uic would take the macro's first guesses (.nodeset) as initial conditions, so every guessed node
* starts from zero here, as the others do
.ic v(iref)=0 v(xdut.xdac.pgate)=0 v(xdut.xdac.vcb)=0 v(xdut.xdac.vcasc)=0 v(xdut.xdac.vbig)=0
+ v(xdut.vcp)=0 v(xdut.vcn)=0 v(xdut.btail)=0 v(xdut.bcasc)=0 v(xdut.xbuf.d1)=0 v(xdut.xbuf.vcb)=0
+ v(out)=0 v(xdut.tail1)=0 v(xdut.tail2)=0 v(xdut.mid)=0 v(xdut.fout)=0 v(xdut.xcore.xota1_d1)=0
+ v(xdut.xcore.xota1_d2)=0 v(xdut.xcore.xota1_d3)=0 v(xdut.xcore.xota2_d1)=0
+ v(xdut.xcore.xota2_d2)=0 v(xdut.xcore.xota2_d3)=0

.control
tran 50n 200u uic
meas tran out_final find v(out) at=200u
let settle_error = abs(v(out) - out_final)
meas tran settle_time when settle_error=5m cross=last
let settle_us = settle_time*1e6
print settle_us
.endc
.end
