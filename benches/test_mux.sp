test mux of pemgmc: on-resistance, isolation, leakage and supply current
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/pemgmc_test_mux.spice

vhi hi 0 {vdd}
vlo lo 0 0

* on-resistance, every path carries 10 mV across it while the common level is swept
vsig sig 0 0.9
eshift shift 0 sig 0 1

* in and tbuf on
vsupa vdda 0 {vdd}
vfina fina shift 0.01
vouta outa shift 0.01
xa vdda 0 sig sig fina sig sig outa lo hi lo hi xa_out_on xa_tune_on pemgmc_test_mux

* test_in and itune on
vsupb vddb 0 {vdd}
vfinb finb shift 0.01
voutb outb shift 0.01
xb vddb 0 sig sig finb sig sig outb hi lo hi hi xb_out_on xb_tune_on pemgmc_test_mux

* off leakage, every off path across its widest signal span in both directions
vsupl1 vddl1 0 {vdd}
vlin1 lin1 0 0.7
vltin1 ltin1 0 1.2
vltb1 ltb1 0 0.4
vlit1 lit1 0 0.5
vlout1 lout1 0 1.2
xl1 vddl1 0 lin1 ltin1 lfin1 ltb1 lit1 lout1 hi lo lo hi xl1_out_on xl1_tune_on pemgmc_test_mux

vsupl2 vddl2 0 {vdd}
vlin2 lin2 0 1.2
vltin2 ltin2 0 0.7
vltb2 ltb2 0 1.2
vlit2 lit2 0 1.2
vlout2 lout2 0 0.4
xl2 vddl2 0 lin2 ltin2 lfin2 ltb2 lit2 lout2 hi lo lo hi xl2_out_on xl2_tune_on pemgmc_test_mux

vsupl3 vddl3 0 {vdd}
vlin3 lin3 0 1.2
vltin3 ltin3 0 0.7
xl3 vddl3 0 lin3 ltin3 lfin3 mid mid mid lo lo lo hi xl3_out_on xl3_tune_on pemgmc_test_mux

vsupl4 vddl4 0 {vdd}
vlin4 lin4 0 0.7
vltin4 ltin4 0 1.2
xl4 vddl4 0 lin4 ltin4 lfin4 mid mid mid lo lo lo hi xl4_out_on xl4_tune_on pemgmc_test_mux

* static supply current in the three routing states
vsupi1 vddi1 0 {vdd}
vmid mid 0 0.9
xi1 vddi1 0 mid mid fini1 mid mid outi1 lo lo lo hi xi1_out_on xi1_tune_on pemgmc_test_mux
vsupi2 vddi2 0 {vdd}
xi2 vddi2 0 mid mid fini2 mid mid outi2 lo hi lo hi xi2_out_on xi2_tune_on pemgmc_test_mux
vsupi3 vddi3 0 {vdd}
xi3 vddi3 0 mid mid fini3 mid mid outi3 hi lo hi hi xi3_out_on xi3_tune_on pemgmc_test_mux

* isolation at fin, chip source through 1 kohm, tester drives test_in directly
vsupe vdde 0 {vdd}
vine1 ine1s 0 dc 0.9 ac 1
rine1 ine1s ine1 1k
vtine1 tine1 0 dc 0.9 ac 0
xe1 vdde 0 ine1 tine1 fine1 mid mid oute1 lo lo lo hi xe1_out_on xe1_tune_on pemgmc_test_mux
cfine1 fine1 0 30f

vine2 ine2s 0 dc 0.9 ac 0
rine2 ine2s ine2 1k
vtine2 tine2 0 dc 0.9 ac 1
xe2 vdde 0 ine2 tine2 fine2 mid mid oute2 lo lo lo hi xe2_out_on xe2_tune_on pemgmc_test_mux
cfine2 fine2 0 30f

vine3 ine3s 0 dc 0.9 ac 0
rine3 ine3s ine3 1k
vtine3 tine3 0 dc 0.9 ac 1
xe3 vdde 0 ine3 tine3 fine3 mid mid oute3 hi lo lo hi xe3_out_on xe3_tune_on pemgmc_test_mux
cfine3 fine3 0 30f

vine4 ine4s 0 dc 0.9 ac 1
rine4 ine4s ine4 1k
vtine4 tine4 0 dc 0.9 ac 0
xe4 vdde 0 ine4 tine4 fine4 mid mid oute4 hi lo lo hi xe4_out_on xe4_tune_on pemgmc_test_mux
cfine4 fine4 0 30f

* test buffer into the pad
vtbw tbw 0 dc 0.9 ac 1
xw vdde 0 mid mid finw tbw mid outw lo hi lo hi xw_out_on xw_tune_on pemgmc_test_mux
coutw outw 0 10p

* kick into fin when route_in toggles
vsupk vddk 0 {vdd}
vroutek routek 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
rink mid inks 1k
xk vddk 0 inks mid fink mid mid outk routek lo lo hi xk_out_on xk_tune_on pemgmc_test_mux
cfink fink 0 30f

.control
op
let leak_in = max(abs(i(vlin1)), abs(i(vlin2)))
let leak_test_in = max(abs(i(vltin3)), abs(i(vltin4)))
let leak_tbuf = max(abs(i(vltb1)), abs(i(vltb2)))
let leak_itune = max(abs(i(vlit1)), abs(i(vlit2)))
let leak_off_na = 1e9 * max(max(leak_in, leak_test_in), max(leak_tbuf, leak_itune))
let idd_na = 1e9 * max(max(abs(i(vsupi1)), abs(i(vsupi2))), abs(i(vsupi3)))
print leak_off_na
print idd_na

dc vsig 0.4 1.2 0.005
let r_in = 0.01 / abs(i(vfina))
let r_test_in = 0.01 / abs(i(vfinb))
let r_out = 0.01 / abs(i(vouta))
let r_tune = 0.01 / abs(i(voutb))
meas dc r_in_max max r_in from=0.7 to=1.2
meas dc r_test_in_max max r_test_in from=0.7 to=1.2
meas dc r_out_max max r_out from=0.4 to=1.2
meas dc r_tune_max max r_tune from=0.5 to=1.2
let ron_in_kohm = max(r_in_max, r_test_in_max) / 1e3
let ron_out_ohm = r_out_max
let ron_tune_kohm = r_tune_max / 1e3
print ron_in_kohm
print ron_out_ohm
print ron_tune_kohm

ac dec 20 1k 1g
let off_in = abs(v(fine2)) / abs(v(fine1))
let off_test_in = abs(v(fine4)) / abs(v(fine3))
meas ac iso_a find off_in at=100k
meas ac iso_b find off_test_in at=100k
let iso_in_db = -20 * log10(max(iso_a, iso_b))
let gain_out = abs(v(outw))
meas ac bw_out when gain_out=0.7071 fall=1
let bw_out_mhz = bw_out / 1e6
print iso_in_db
print bw_out_mhz

tran 20p 200n
meas tran kick_hi max v(fink) from=15n to=199n
meas tran kick_lo min v(fink) from=15n to=199n
let kick_fin_mv = 1e3 * max(kick_hi - 0.9, 0.9 - kick_lo)
print kick_fin_mv
.endc
.end
