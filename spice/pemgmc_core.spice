* pemgmc filter core: two follower-integrators on 1.25 pF MIM units
.include ../build/xschem/pemgmc_ota.spice

.subckt pemgmc_core vdd vss fin fout mid tail1 tail2 vcp vcn en en_b
* integrators: both inverting inputs on fout
xota1 vdd vss fin fout mid tail1 vcp vcn en en_b pemgmc_ota
xota2 vdd vss mid fout fout tail2 vcp vcn en en_b pemgmc_ota

* c1 = 9 units on mid
xc1_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_4 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_5 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_6 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_7 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_8 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc1_9 mid vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1

* c2 = 4 units on fout, for q = 0.667 before the mirror lag
xc2_1 fout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc2_2 fout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc2_3 fout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xc2_4 fout vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1

* 2 pF on ota1's tail holds it still above 1 MHz, so the pair's gate capacitance no longer bridges
* fin to fout. ota2's tail needs none, because its bridge starts from mid, which c1 has filtered.
* a larger capacitor takes more of the tail current as the common mode moves, and raises h2
xct1 tail1 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mult=1

* dummies completing the 4 x 4 array
xcd_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcd_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
xcd_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mult=1
.ends pemgmc_core
