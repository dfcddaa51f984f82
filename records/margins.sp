* pemgmc output buffer saturation margins, |vds| - |vdsat| of every device and of the dac's buffer tail, at code 7 and three input levels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../benches/lib/adc_sampler.spice
.include ../spice/pemgmc.spice
.param vdd=1.8 code=7 route_in=0 route_out=0 route_tune=0 track_state=1

vsig sig 0 dc 0.9
vtest test_sig 0 0.9
.include ../benches/lib/fixture.spice

vdd vdd 0 {vdd}
vrefsup refsup 0 {vdd}
xdut vdd 0 in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en pemgmc

.control
let worst = 1
foreach level 0.75 0.9 1.15
  alter vsig dc = $level
  op
  echo "in $level V"
  let margin = abs(@m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xbuf xm1 $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xbuf xm2 $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm1c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm1c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xbuf xm1c $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm2c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xbuf xm2c $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xmb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xbuf xmb $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xm3 $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xm4 $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm3c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm3c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xm3c $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xm4c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xm4c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xm4c $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xmpb $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xbuf.xmpm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf.xmpm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "  xbuf xmpm $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdac.xmbt.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdac.xmbt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xdac xmbt $&margin V"
  let worst = min(worst, margin)
  let margin = abs(@m.xdut.xdac.xmbtc.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xdac.xmbtc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "  xdac xmbtc $&margin V"
  let worst = min(worst, margin)
end
let margin_mv = 1e3*worst
echo "margin_mv = $&margin_mv"
.endc
.end
