* pemgmc_ota transconductance and its phase at 100 kHz, output held at the common mode, tail and cascode bias from the trim DAC
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice
.include ../build/xschem/pemgmc_ota.spice
.param vdd=1.8 code=7 ptat=1

vdd vdd 0 {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
vout out 0 0.9

* 1 uA ptat reference and static code 7, as in lib/fixture.spice
vrefsup refsup 0 {vdd}
biref refsup iref i={1u*(1 + ptat*((temper+273.15)/300.15 - 1))*min(max(v(refsup)/vdd, 0), 1)*(1 - exp(-max(v(refsup) - v(iref), 0)/0.01))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vroute_out route_out 0 0
vroute_tune route_tune 0 0
ven en 0 {vdd}

xdac vdd 0 iref trim0 trim1 trim2 trim3 route_out route_tune tail ota2_tail btail ttail itune vcp vcn bcasc en en_b pemgmc_trim_dac
xota vdd 0 inp inn out tail vcp vcn en en_b pemgmc_ota

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67

* the dac's other outputs, held near their usual levels
vtail2 ota2_tail 0 0.3
vbtail btail_load 0 0.5
rbtail btail btail_load 1k
vttail ttail 0 0.9
vitune itune 0 0.9
vbcasc bcasc 0 1.2

.control
op
ac dec 20 1k 100meg
let gm_out = i(vout)
let gm_mag = mag(gm_out)
let gm_phase = 180/pi*cph(gm_out)
meas ac gm_dc find gm_mag at=1k
meas ac gm_us_100k find gm_mag at=100k
meas ac phase_100k find gm_phase at=100k
let gm_us = gm_us_100k*1e6
let gm_lag_deg = -phase_100k
print gm_us gm_lag_deg
.endc
.end
