* pemgmc_ota transconductance and its phase at 100 kHz, output held at the common mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_ota.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9
vout out 0 0.9
bitail tail 0 i={0.338u*(temper+273.15)/300.15}

* cascode bias as the trim dac makes it, diodes fed with 85 na ptat
xbiasp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbiasp vcp 0 i={85n*(temper+273.15)/300.15}
xbiasn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
bbiasn vdd vcn i={85n*(temper+273.15)/300.15}

xota vdd 0 inp inn out tail vcp vcn pemgmc_ota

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
