* pemgmc_ota transconductance and its phase at 100 kHz, output held at the common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_ota.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
vout out 0 0.9
bitail tail 0 i={0.338u*(temper+273.15)/300.15}
xota vdd 0 inp inn out tail pemgmc_ota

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
