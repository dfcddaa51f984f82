* chip-side surroundings of pemgmc shared by the benches

* 1 uA ptat reference, on its own bench supply, following that supply as it ramps
* it stops within 50 mV of its supply, so a pin that floats up shows as a starved reference
* ptat=0 gives a flat 1 uA, for comparison only
.param ptat=1
biref refsup iref i={1u*(1 + ptat*((temper+273.15)/300.15 - 1))*min(max(v(refsup)/vdd, 0), 1)*(1 - exp(-max(v(refsup) - v(iref), 0)/0.01))}

* static trim code and routes, as the trim register and the decoder drive them
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vroute_in route_in 0 {vdd*route_in}
vroute_out route_out 0 {vdd*route_out}
vroute_tune route_tune 0 {vdd*route_tune}

* power-down pin at enable, falling at nap and rising at wake with 2 ns edges
.param enable=1 nap=0.5 wake=1
ven en 0 pwl(0 {vdd*enable} {nap} {vdd*enable} {nap+2n} 0 {wake} 0 {wake+2n} {vdd})

* inputs through the chip's source impedance
rsig sig in 1k
rtest test_sig test_in 1k

* tester pad and probe
ctest test_out 0 10p

* adc sampler on its own clock supply: tracks 1 us of every 5 us and is precharged in hold
* the dc levels hold it in track for op, ac and noise, or in hold where track_state is 0
vclk vclk 0 {vdd}
vcm vcm 0 0.9
vtrack track_drive 0 dc {vdd*track_state} pulse(0 {vdd} 0 2n 2n 1u 5u)
vtrack_b track_b_drive 0 dc {vdd*(1-track_state)} pulse({vdd} 0 0 2n 2n 1u 5u)
vpre pre_drive 0 dc 0 pulse(0 {vdd} 2u 2n 2n 2.5u 5u)
rtrack track_drive track 200
rtrack_b track_b_drive track_b 200
rpre pre_drive pre 200
xsampler out vcm track track_b pre vclk 0 adc_sampler
