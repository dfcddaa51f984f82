pemgmc_trim_dac tail1 to tail2 ratio over the trim code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_trim_dac.spice

.param vdd=1.8

* supplies and reference, as in the dac bench
vsup vdd 0 {vdd}
vgnd vss 0 0
vrefsup refsup 0 3.3
bref refsup iref i=1u*(temper+273.15)/300.15

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vrout route_out 0 {vdd}
vrtune route_tune 0 {vdd}
ven en 0 {vdd}

* tails at 0.41 V, their voltage in the macro at tt with the input at 0.9 V (headroom bench: 0.24 and
* 0.69 V at 0.75 and 1.20 V in, 0 C, 0.30 and 0.75 V at 70 C)
vload1 load1 0 0.41
vload2 load2 0 0.41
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
* every op opens a new plot, so the worst case is kept in the const plot
setplot const
let worst = 0
foreach code 0 5 10 15
  let k = $code
  alter vtrim0 dc = vdd*(k - 2*floor(k/2))
  alter vtrim1 dc = vdd*(floor(k/2) - 2*floor(k/4))
  alter vtrim2 dc = vdd*(floor(k/4) - 2*floor(k/8))
  alter vtrim3 dc = vdd*floor(k/8)
  op
  let error = 100*abs(i(vam1)/i(vam2) - 1)
  echo "code $code: tail1 $&i(vam1) A, tail2 $&i(vam2) A"
  if error > const.worst
    let const.worst = error
  end
end
setplot const
let ratio_err_pct = worst
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
