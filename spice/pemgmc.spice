* pemgmc analog macro
.include ../build/xschem/pemgmc_trim_dac.spice
.include ../build/xschem/pemgmc_buffer.spice
.include ../build/xschem/pemgmc_test_buffer.spice
.include ../build/xschem/pemgmc_test_mux.spice
.include pemgmc_core.spice

.subckt pemgmc vdd vss in out iref trim0 trim1 trim2 trim3 test_in test_out route_in route_out route_tune en
* routes to test_out pass only while en is high
xmux vdd vss in test_in fin tbuf itune test_out route_in route_out route_tune en out_on tune_on pemgmc_test_mux
xcore vdd vss fin fout mid tail1 tail2 vcp vcn en en_b pemgmc_core
xdac vdd vss iref trim0 trim1 trim2 trim3 out_on tune_on tail1 tail2 btail ttail itune vcp vcn bcasc en en_b pemgmc_trim_dac

* output buffer in unity gain
xbuf vdd vss fout out out btail bcasc en en_b pemgmc_buffer
xtbuf vdd vss out tbuf ttail out_on pemgmc_test_buffer

* each input pair's p-well pocket on deep n-well, as drawn in the core (410.5 um2, 82.5 um)
* the kit's pwell to deep n-well diode of that size gives 126 fF at the tail's bias, but it stalls
* ngspice's operating point and no OTA schematic that holds it can match the layout, so its
* capacitance stands here between the tail and vdd, on top of the core's extracted 44 fF overlap
cpocket1 tail1 vdd 126f
cpocket2 tail2 vdd 126f
.ends pemgmc
