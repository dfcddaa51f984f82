pemgmc_trim_dac block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice

.param vdd=1.8

* supplies and reference
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vgnd vss 0 0
vrefsup refsup 0 3.3
vramp ramp 0 dc 1 pwl(0 0 10u 1)
bref refsup iref i=1u*(temper+273.15)/300.15*v(ramp)

* trim code 7, both routes on
vtrim0 trim0 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim1 trim1 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim2 trim2 0 dc {vdd} pwl(0 0 10u {vdd})
vtrim3 trim3 0 dc 0
vrout route_out 0 dc {vdd} pwl(0 0 10u {vdd})
vrtune route_tune 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})

* loads
vload1 load1 0 0.5
vload2 load2 0 0.5
vloadb loadb 0 0.5
vloadt loadt 0 0.9
vloadu loadu 0 0.9
vloadc loadc 0 0.6
vam1 load1 tail1 0
vam2 load2 tail2 0
vamb loadb btail 0
vamt loadt ttail 0
vamu loadu itune 0
vamc loadc bcasc 0

xdac vdd vss iref trim0 trim1 trim2 trim3 route_out route_tune tail1 tail2 btail ttail itune vcp vcn bcasc en en_b pemgmc_trim_dac

* bias levels at tt as the first guess of every operating point, which otherwise needs gmin stepping
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47 v(vcp)=1.16 v(vcn)=0.67

.csparam vdd={vdd}

.control
op
let tail1_na = i(vam1)*1e9
let tail2_na = i(vam2)*1e9
let btail_ua = i(vamb)*1e6
let ttail_ua = i(vamt)*1e6
let itune_na = i(vamu)*1e9
let bcasc_na = i(vamc)*1e9
let vcp_v = v(vcp)
let vcn_v = v(vcn)
* the tails are fed from the loads, so all of the vdd current is the cell's own
let idd_bias_ua = -i(vsup)*1e6
let iref_v = v(iref)
echo "tail1_na = $&tail1_na"
echo "tail2_na = $&tail2_na"
echo "btail_ua = $&btail_ua"
echo "ttail_ua = $&ttail_ua"
echo "itune_na = $&itune_na"
echo "bcasc_na = $&bcasc_na"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo "idd_bias_ua = $&idd_bias_ua"
echo "iref_v = $&iref_v"

* routes off
alter vrout dc = 0
alter vrtune dc = 0
op
let ttail_off_na = i(vamt)*1e9
let itune_off_na = i(vamu)*1e9
echo "ttail_off_na = $&ttail_off_na"
echo "itune_off_na = $&itune_off_na"
alter vrout dc = vdd
alter vrtune dc = vdd

* code sweep
* every op opens a new plot, so the sweep keeps its results in the const plot
setplot const
let ib = vector(16)
let k = 0
while k < 16
  alter vtrim0 dc = vdd*(k - 2*floor(k/2))
  alter vtrim1 dc = vdd*(floor(k/2) - 2*floor(k/4))
  alter vtrim2 dc = vdd*(floor(k/4) - 2*floor(k/8))
  alter vtrim3 dc = vdd*floor(k/8)
  op
  let const.ib[const.k] = i(vam1)
  let const.k = const.k + 1
end
setplot const
let step = 100*(ib[1,15]/ib[0,14] - 1)
let law = 100*abs(ib/ib[7]*43/(36 + vector(16)) - 1)
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let law_err_pct = vecmax(law)
let code0_na = ib[0]*1e9
let code15_na = ib[15]*1e9
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "law_err_pct = $&law_err_pct"
echo "tail1_code0_na = $&code0_na"
echo "tail1_code15_na = $&code15_na"

* tail knee at code 15, the largest tail current: lowest voltage above which tail1 stays within 1% of its value at 0.6 V
dc vload1 0.1 0.6 0.005
let il = i(vam1)
let i06 = il[100]
let dev = abs(il/i06 - 1)
let lowbad = (dev gt 0.01) * v(load1)
let knee_v = vecmax(lowbad) + 0.005
echo "knee_v = $&knee_v"
alter vtrim0 dc = vdd
alter vtrim1 dc = vdd
alter vtrim2 dc = vdd
alter vtrim3 dc = 0

* compliance sweeps, 20 mv steps because every point falls back to gmin stepping under the
* sign-off tool's start-up
dc vload1 0.1 1.2 0.02
let il = i(vam1)
let i06 = il[25]
let dev = abs(il/i06 - 1)
let win = (v(load1) ge 0.2499) * (v(load1) le 1.0001)
let tail1_dev_pct = 100*vecmax(dev*win)
echo "tail1_dev_pct = $&tail1_dev_pct"

dc vloadb 0.1 1.2 0.02
let il = i(vamb)
let i06 = il[25]
let dev = abs(il/i06 - 1)
let win = (v(loadb) ge 0.2499) * (v(loadb) le 0.8001)
let btail_dev_pct = 100*vecmax(dev*win)
echo "btail_dev_pct = $&btail_dev_pct"

dc vloadt 0.1 1.3 0.02
let il = i(vamt)
let i09 = il[40]
let dev = abs(il/i09 - 1)
let win = (v(loadt) ge 0.2999) * (v(loadt) le 1.2001)
let ttail_dev_pct = 100*vecmax(dev*win)
echo "ttail_dev_pct = $&ttail_dev_pct"

dc vloadu 0.1 1.3 0.02
let il = i(vamu)
let i09 = il[40]
let dev = abs(il/i09 - 1)
let win = (v(loadu) ge 0.2999) * (v(loadu) le 1.2001)
let itune_dev_pct = 100*vecmax(dev*win)
echo "itune_dev_pct = $&itune_dev_pct"

* start-up, supplies and iref ramp together over 10 us
tran 50n 40u
let n = length(time) - 1
let worst = 0
foreach probe vam1 vam2 vamb vamt vamu vamc
  let it = i($probe)
  let late = abs(it/it[n] - 1) gt 0.01
  let tlast = vecmax(late*time)
  if tlast > worst
    let worst = tlast
  end
end
foreach node vcp vcn
  let vt = v($node)
  let late = abs(vt/vt[n] - 1) gt 0.01
  let tlast = vecmax(late*time)
  if tlast > worst
    let worst = tlast
  end
end
let startup_us = worst*1e6
echo "startup_us = $&startup_us"
.endc
.end
