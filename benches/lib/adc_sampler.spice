* ADC sampling load of pemgmc: kit transmission gate into 2 pF, precharged to the common mode while in hold

.subckt adc_sampler node vcm track track_b pre vsup gnd
* track switch
xtn node track cs gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp node track_b cs vsup sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling capacitor, 2 pF at nominal
xcs cs gnd sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62 mult=1

* precharge to vcm, as the array leaves itself near mid-scale after each conversion
xpn cs pre vcm gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends adc_sampler
