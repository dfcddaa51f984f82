pemgmc_test_buffer testbench, through the test mux's pad switch
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_test_buffer.spice
.include ../build/xschem/pemgmc_test_mux.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vmux vmux 0 {vdd}
vin inp 0 dc 0.9 ac 1

* routes as the decoder sets them in test mode, the mux's gated route_out also enables the buffer as in the macro
vroute_in route_in 0 0
vroute_out route_out 0 {vdd}
vroute_tune route_tune 0 0

* stand-in for the trim dac ttail, 40 ua ptat while ton is 1 V
vton ton 0 dc 1
btail tail vss i = 40u*v(ton)*(temper+273.15)/300.15

xtb vdd vss inp tbuf tail out_on pemgmc_test_buffer

* test mux on its own supply so that idd is the buffer alone
vsig sig 0 0.9
rsig sig in 1k
vtest test_sig 0 0.9
rtest test_sig test_in 1k
xmux vmux vss in test_in fin tbuf itune test_out route_in route_out route_tune vmux out_on tune_on pemgmc_test_mux

* itune sees the drain of the dac's tune cascode, whose gate the dac grounds while route_tune is low
xtune itune vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pad and probe
cpad test_out 0 10p

.control
set noaskquit
let shift_mv = 0
let bw_mhz = 1e6
let lag_deg = 0
let peak_db = -100
let vds_mv = 1e4
let tail_min_mv = 1e4
let cin_ff = 0

* test mode at the common mode
echo "op: test mode, inp 0.9 V"
op
let const.shift_mv = 1e3*(v(test_out) - v(inp))
let idd_ua = -1e6*i(vdd)
echo "shift_mv = $&shift_mv"
echo "idd_ua = $&idd_ua"

* response over the input range
foreach vin_dc 0.75 0.9 1.15
  echo "op and ac: test mode, inp $vin_dc V"
  alter vin dc = $vin_dc
  op
  let follower = v(vdd) - v(tbuf)
  let drop = 1e3*(v(tbuf) - v(tail))
  let switch_drop = 1e3*(v(tbuf) - v(test_out))
  let level_shift = 1e3*(v(test_out) - v(inp))
  let const.vds_mv = min(vds_mv, 1e3*follower)
  let const.tail_min_mv = min(tail_min_mv, 1e3*v(tail))
  echo "inp $vin_dc V: shift $&level_shift mV, tail $&v(tail) V, enable switch drop $&drop mV, pad switch drop $&switch_drop mV"
  ac dec 50 1k 1g
  let gain = db(v(test_out))
  let phase = 180/pi*cph(v(test_out))
  meas ac gain_lf find gain at=1k
  meas ac gain_max max gain
  let gain_3db = gain_lf - 3
  meas ac f3db when gain=gain_3db fall=1
  meas ac phase_100k find phase at=100k
  let cin = imag(-i(vin))/(2*pi*frequency)
  meas ac cin_100k find cin at=100k
  let const.bw_mhz = min(bw_mhz, f3db/1e6)
  let const.lag_deg = max(lag_deg, -phase_100k)
  let const.peak_db = max(peak_db, gain_max - gain_lf)
  let const.cin_ff = max(cin_ff, 1e15*cin_100k)
  echo "inp $vin_dc V: gain $&gain_lf dB, bandwidth $&f3db Hz, phase at 100 kHz $&phase_100k deg"
end
echo "bw_mhz = $&bw_mhz"
echo "lag_deg = $&lag_deg"
echo "peak_db = $&peak_db"
echo "cin_ff = $&cin_ff"
echo "follower_vds_mv = $&vds_mv"
echo "tail_min_mv = $&tail_min_mv"

* off: route_out low, ttail at zero
echo "op: off, route_out low, tail current zero, inp 0.9 V"
alter vin dc = 0.9
alter vroute_out dc = 0
alter vton dc = 0
op
let test_buffer_off_na = -1e9*i(vdd)
let inp_load_na = 1e9*abs(i(vin))
echo "test_buffer_off_na = $&test_buffer_off_na"
echo "inp_load_na = $&inp_load_na"
echo "off levels: tbuf $&v(tbuf) V, tail $&v(tail) V, test_out $&v(test_out) V"
.endc
.end
