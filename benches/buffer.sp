pemgmc_buffer testbench
.param vdd=1.8 ptat=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice
.include ../build/xschem/pemgmc_buffer.spice
.include lib/adc_sampler.spice
.options sparse

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vsamp vsamp 0 {vdd}
vcm vcm 0 0.9
vin inp 0 dc 0.9

* bias from the trim dac at code 7, with the fixture's ptat reference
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

xbuf vdd vss inp inn out tail casc en en_b pemgmc_buffer

* transconductance: a second buffer and dac on their own supply, output held at 0.9 V, so the ac
* current into vgmout is gm
vddgm vddgm 0 {vdd}
vgmin gminp 0 dc 0.9 ac 1
vgmout gmout 0 0.9
xdacgm vddgm vss iref_gm trim0 trim1 trim2 trim3 route route tail1 tail2 gmtail ttail itune vcpgm vcngm gmcasc en en_bgm pemgmc_trim_dac
xbufgm vddgm vss gminp vcm gmout gmtail gmcasc en en_bgm pemgmc_buffer

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67
.nodeset v(tail)=0.44 v(casc)=0.98 v(xbuf.d1)=1.10 v(xbuf.vcb)=1.07
.nodeset v(iref_gm)=0.45 v(xdacgm.pgate)=0.81 v(xdacgm.vcb)=0.58 v(xdacgm.vcasc)=0.58 v(xdacgm.vbig)=0.47 v(vcpgm)=1.16 v(vcngm)=0.67
.nodeset v(gmtail)=0.44 v(gmcasc)=0.98 v(xbufgm.d1)=1.10 v(xbufgm.vcb)=1.07
biref_gm refsup iref_gm i={1u*(1 + ptat*((temper+273.15)/300.15 - 1))*min(max(v(refsup)/vdd, 0), 1)*(1 - exp(-max(v(refsup) - v(iref_gm), 0)/0.01))}

* loop break at inn
lbreak out inn 1g
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

* test buffer gate, 100 ff, and the route to it
cload out 0 130f

* sampler, dc levels give hold
vtrack track 0 dc 0 pulse(0 {vdd} 0.5u 2n 2n 1u 5u)
vtrack_b track_b 0 dc {vdd} pulse({vdd} 0 0.5u 2n 2n 1u 5u)
vpre pre 0 dc {vdd} pulse({vdd} 0 0.45u 2n 2n 1.1u 5u)
xs out vcm track track_b pre vsamp 0 adc_sampler

.control
set noaskquit
let vsup = 0
let pm_track_deg = 0
let pm_hold_deg = 0
let vn_hold_uvrms = 0
let settle_ns = 0
let vos_low = 0
let vos_high = 0

* operating point
echo "op: sampler in hold, inp 0.9 V"
op
let const.vsup = v(vsamp)
let idd_ua = -1e6*i(vdd)
let vos_mv = 1e3*(v(out)-v(inp))
echo "idd_ua = $&idd_ua"
echo "vos_mv = $&vos_mv"

* headroom over the input range, from node voltages
echo "op sweep: sampler in hold, inp 0.75 to 1.15 V"
foreach vin_dc 0.75 0.9 1.15
  alter vin dc = $vin_dc
  op
  let err = 1e3*(v(out)-v(inp))
  let tail_v = v(tail)
  let sink_vds = v(xdac.btmid)
  echo "inp $vin_dc V: out minus inp $&err mV, tail $&tail_v V, tail sink vds $&sink_vds V"
end
alter vin dc = 0.9

* loop gain, sampler in track
echo "ac loop gain: sampler in track (track=vdd, track_b=0, pre=0)"
alter vtrack dc = $&vsup
alter vtrack_b dc = 0
alter vpre dc = 0
ac dec 40 10 2g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac a0_track find loop_db at=10
let gm_ac = mag(i(vgmout))
meas ac gm_100k find gm_ac at=100k
let gm_us = 1e6*gm_100k
echo "gm_us = $&gm_us"
meas ac ugf_track when loop_db=0
meas ac ph_track find loop_ph when loop_db=0
let const.pm_track_deg = 180 + ph_track
let ugf_track_mhz = ugf_track/1e6
echo "pm_track_deg = $&pm_track_deg"
echo "ugf_track_mhz = $&ugf_track_mhz"
let loop_gain = 10^(a0_track/20)
echo "loop_gain_db = $&a0_track"
echo "loop_gain = $&loop_gain"

* loop gain, sampler in hold
echo "ac loop gain: sampler in hold (track=0, track_b=vdd, pre=vdd)"
alter vtrack dc = 0
alter vtrack_b dc = $&vsup
alter vpre dc = $&vsup
ac dec 40 1k 2g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hold when loop_db=0
meas ac ph_hold find loop_ph when loop_db=0
let const.pm_hold_deg = 180 + ph_hold
let ugf_hold_mhz = ugf_hold/1e6
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"

* close the loop for noise and transient
alter lbreak = 1e-12
alter cbreak = 1e-18

* closed-loop gain and input capacitance
echo "ac closed loop: sampler in hold, unity gain"
alter vprobe acmag = 0
alter vin acmag = 1
ac dec 10 1k 100k
meas ac gain_db find vdb(out) at=10k
let cin = imag(-i(vin))/(2*pi*frequency)
meas ac cin_in find cin at=10k
let cin_ff = 1e15*cin_in
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin_ff"

* output noise in unity gain
echo "noise: sampler in hold, unity gain"
noise v(out) vin dec 20 10 1meg
let const.vn_hold_uvrms = 1e6*onoise_total
echo "vn_hold_uvrms = $&vn_hold_uvrms"
echo "noise: sampler in track, unity gain"
alter vtrack dc = $&vsup
alter vtrack_b dc = 0
alter vpre dc = 0
noise v(out) vin dec 20 10 1meg
let vn_track_uvrms = 1e6*onoise_total
echo "vn_track_uvrms = $&vn_track_uvrms"
let vn_uvrms = max(vn_hold_uvrms, vn_track_uvrms)
echo "vn_uvrms = $&vn_uvrms"
alter vtrack dc = 0
alter vtrack_b dc = $&vsup
alter vpre dc = $&vsup

* settling after the start of a track, both ends of the input range
echo "tran: sampler tracks 0.5 to 1.5 us of every 5 us, precharged to 0.9 V in hold"
foreach vin_dc 1.15 0.75
  alter vin dc = $vin_dc
  tran 1n 7u 0 5n
  meas tran vend find v(out) at=6.49u
  meas tran vdip min v(out) from=5.5u to=6.5u
  meas tran vpeak max v(out) from=5.5u to=6.5u
  let err = abs(v(out) - vend)
  meas tran tsettle when err=1m cross=last from=5.5u to=6.5u
  let t_ns = 1e9*(tsettle - 5.5u)
  echo "inp $vin_dc V: settles in $&t_ns ns, range $&vdip to $&vpeak V"
  let const.settle_ns = max(settle_ns, t_ns)
end
echo "settle_ns = $&settle_ns"

* systematic offset at both ends of the supply, sampler in hold
alter vin dc = 0.9
foreach supply 1.62 1.98
  alter vdd dc = $supply
  alter vsamp dc = $supply
  alter vtrack_b dc = $supply
  alter vpre dc = $supply
  op
  let vos = 1e3*(v(out)-v(inp))
  echo "vdd $supply V: out minus inp $&vos mV"
  if $supply < 1.8
    let const.vos_low = vos
  else
    let const.vos_high = vos
  end
end
let vos_1v62_mv = vos_low
let vos_1v98_mv = vos_high
let vos_supply_mv = abs(vos_high - vos_low)
echo "vos_1v62_mv = $&vos_1v62_mv"
echo "vos_1v98_mv = $&vos_1v98_mv"
echo "vos_supply_mv = $&vos_supply_mv"
.endc
.end
