* pemgmc_buffer transconductance at 100 kHz, biased by the trim DAC at code 7
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice
.include ../build/xschem/pemgmc_buffer.spice
.param vdd=1.8 ptat=1
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9

* 1 uA ptat reference and static code 7, as in buffer.sp
vrefsup refsup 0 {vdd}
biref refsup iref i={1u*(1 + ptat*((temper+273.15)/300.15 - 1))*min(max(v(refsup)/vdd, 0), 1)*(1 - exp(-max(v(refsup) - v(iref), 0)/0.01))}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vroute route 0 0
ven en 0 {vdd}
vtail1 tail1 0 0.3
vtail2 tail2 0 0.3
vttail ttail 0 0.9
vitune itune 0 0.9
xdac vdd vss iref trim0 trim1 trim2 trim3 route route tail1 tail2 tail ttail itune vcp vcn casc en en_b pemgmc_trim_dac

* output held at 0.9 V, so the ac current into vout is gm
vin inp 0 dc 0.9 ac 1
vout out 0 0.9
xbuf vdd vss inp vcm out tail casc en en_b pemgmc_buffer

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67
.nodeset v(tail)=0.44 v(casc)=0.98 v(xbuf.d1)=1.10 v(xbuf.vcb)=1.07

.control
ac dec 10 10k 1meg
let gm_ac = mag(i(vout))
meas ac gm_100k find gm_ac at=100k
let gm_us = 1e6*gm_100k
echo "gm_us = $&gm_us"
.endc
.end
