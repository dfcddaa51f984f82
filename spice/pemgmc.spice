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

* bias levels at tt as the first guess of every operating point
* without them the bias chain of the DAC, the output buffer and the otas send each operating point
* into gmin stepping, ten times the iterations or more; every guess is released before the point is solved
.nodeset v(iref)=0.45 v(xdac.pgate)=0.81 v(xdac.vcb)=0.58 v(xdac.vcasc)=0.58 v(xdac.vbig)=0.47
.nodeset v(vcp)=1.16 v(vcn)=0.67 v(btail)=0.44 v(bcasc)=0.98 v(xbuf.d1)=1.10 v(xbuf.vcb)=1.07 v(out)=0.9
* the otas' diode nodes by the names of the extracted core, which the schematic core lacks
.nodeset v(tail1)=0.42 v(tail2)=0.42 v(mid)=0.9 v(fout)=0.9 v(xcore.xota1_d1)=1.33 v(xcore.xota1_d2)=1.33
.nodeset v(xcore.xota1_d3)=0.54 v(xcore.xota2_d1)=1.33 v(xcore.xota2_d2)=1.33 v(xcore.xota2_d3)=0.54
.ends pemgmc
