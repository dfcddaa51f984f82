* pemgmc_core quality factor at code 7, tails and cascode bias from the trim DAC
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice
.include ../spice/pemgmc_core.spice
.param vdd=1.8 code=7 ptat=1

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}

* 1 uA ptat reference and static code 7, as in lib/fixture.spice
biref refsup iref i={1u*(1 + ptat*((temper+273.15)/300.15 - 1))*min(max(v(refsup)/vdd, 0), 1)*(1 - exp(-max(v(refsup) - v(iref), 0)/0.01))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vroute_out route_out 0 0
vroute_tune route_tune 0 0
ven en 0 {vdd}

* input through the chip's source impedance
vsig sig 0 dc 0.9 ac 1
rsig sig fin 1k

xdac vdd 0 iref trim0 trim1 trim2 trim3 route_out route_tune tail1 tail2 btail ttail itune vcp vcn bcasc en en_b pemgmc_trim_dac
xcore vdd 0 fin fout mid tail1 tail2 vcp vcn en en_b pemgmc_core

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67
.nodeset v(tail1)=0.42 v(tail2)=0.42 v(mid)=0.9 v(fout)=0.9 v(xcore.xota1_d1)=1.33 v(xcore.xota1_d2)=1.33
.nodeset v(xcore.xota1_d3)=0.54 v(xcore.xota2_d1)=1.33 v(xcore.xota2_d2)=1.33 v(xcore.xota2_d3)=0.54

* buffer, test buffer and tuning outputs of the dac, held near their usual levels
vbtail btail_load 0 0.5
rbtail btail btail_load 1k
vttail ttail_load 0 0.9
rttail ttail ttail_load 1k
vitune itune_load 0 0.9
ritune itune itune_load 1k

.control
op
let fout_v = v(fout)
let mid_v = v(mid)
print fout_v mid_v
ac dec 40 1k 1meg
let response = v(fout)/v(fin)
let gain = mag(response)
let phase = 180/pi*cph(response)
meas ac g_low find gain at=1k
meas ac f0 when phase=-90
meas ac g_f0 find gain when phase=-90
let core_q = g_f0/g_low
let f0_khz = f0/1e3
print core_q f0_khz
.endc
.end
