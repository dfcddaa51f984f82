test mux of pemgmc: on-resistance of the input switches alone
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_test_mux.spice

vhi hi 0 {vdd}
vlo lo 0 0

* every path carries 10 mV across it while the common level is swept
vsig sig 0 0.9
eshift shift 0 sig 0 1

* in on
vsupa vdda 0 {vdd}
vfina fina shift 0.01
xa vdda 0 sig sig fina sig sig sig lo hi lo hi xa_out_on xa_tune_on pemgmc_test_mux

* test_in on
vsupb vddb 0 {vdd}
vfinb finb shift 0.01
xb vddb 0 sig sig finb sig sig sig hi lo hi hi xb_out_on xb_tune_on pemgmc_test_mux

.control
dc vsig 0.4 1.2 0.005
let r_in = 0.01 / abs(i(vfina))
let r_test_in = 0.01 / abs(i(vfinb))
meas dc r_in_max max r_in from=0.7 to=1.2
meas dc r_test_in_max max r_test_in from=0.7 to=1.2
let ron_in_kohm = max(r_in_max, r_test_in_max) / 1e3
print ron_in_kohm
.endc
.end
