v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=tail}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vcp}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1
W=10
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l_M1_0 lab=d1}
C {lab_pin.sym} -20 400 0 0 {name=l_M1_1 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l_M1_2 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l_M1_3 lab=tail}
T {pair: regular vt, gm*UT/Ib flat over temperature; body on the tail in its own p-well, so kappa ignores the input level} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2
W=10
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 1 {name=l_M2_0 lab=d2}
C {lab_pin.sym} 380 400 0 0 {name=l_M2_1 lab=inn}
C {lab_pin.sym} 420 430 0 1 {name=l_M2_2 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l_M2_3 lab=tail}
T {pair: two fingers each for the ABBA row} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=3
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l_M3_0 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l_M3_1 lab=d1}
C {lab_pin.sym} 20 -170 0 1 {name=l_M3_2 lab=x1}
C {lab_pin.sym} 20 -200 0 1 {name=l_M3_3 lab=vdd}
T {mirror: 3/2 keeps 0.1 v on both cascodes, lag 1.1 deg} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3C
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l_M3C_0 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l_M3C_1 lab=vcp}
C {lab_pin.sym} 20 30 0 1 {name=l_M3C_2 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l_M3C_3 lab=vdd}
T {cascode: holds x1 at x2, so no gain error} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
W=3
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l_M4_0 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l_M4_1 lab=d1}
C {lab_pin.sym} 220 -170 0 1 {name=l_M4_2 lab=x2}
C {lab_pin.sym} 220 -200 0 1 {name=l_M4_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4C
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l_M4C_0 lab=x2}
C {lab_pin.sym} 180 0 0 0 {name=l_M4C_1 lab=vcp}
C {lab_pin.sym} 220 30 0 1 {name=l_M4C_2 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l_M4C_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M5
W=3
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 1 {name=l_M5_0 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l_M5_1 lab=d2}
C {lab_pin.sym} 420 -170 0 1 {name=l_M5_2 lab=x3}
C {lab_pin.sym} 420 -200 0 1 {name=l_M5_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M5C
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l_M5C_0 lab=x3}
C {lab_pin.sym} 380 0 0 0 {name=l_M5C_1 lab=vcp}
C {lab_pin.sym} 420 30 0 1 {name=l_M5C_2 lab=d2}
C {lab_pin.sym} 420 0 0 1 {name=l_M5C_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M6
W=3
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l_M6_0 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l_M6_1 lab=d2}
C {lab_pin.sym} 620 -170 0 1 {name=l_M6_2 lab=x4}
C {lab_pin.sym} 620 -200 0 1 {name=l_M6_3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M6C
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l_M6C_0 lab=x4}
C {lab_pin.sym} 580 0 0 0 {name=l_M6C_1 lab=vcp}
C {lab_pin.sym} 620 30 0 1 {name=l_M6C_2 lab=d3}
C {lab_pin.sym} 620 0 0 1 {name=l_M6C_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7C
W=3
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l_M7C_0 lab=d3}
C {lab_pin.sym} 580 400 0 0 {name=l_M7C_1 lab=vcn}
C {lab_pin.sym} 620 430 0 1 {name=l_M7C_2 lab=x5}
C {lab_pin.sym} 620 400 0 1 {name=l_M7C_3 lab=vss}
T {cascode: same density as the mirror} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M7
W=3
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l_M7_0 lab=x5}
C {lab_pin.sym} 580 600 0 0 {name=l_M7_1 lab=d3}
C {lab_pin.sym} 620 630 0 1 {name=l_M7_2 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l_M7_3 lab=vss}
T {mirror: same pole as the pmos pair} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M8C
W=3
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l_M8C_0 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l_M8C_1 lab=vcn}
C {lab_pin.sym} 220 430 0 1 {name=l_M8C_2 lab=x6}
C {lab_pin.sym} 220 400 0 1 {name=l_M8C_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M8
W=3
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l_M8_0 lab=x6}
C {lab_pin.sym} 180 600 0 0 {name=l_M8_1 lab=d3}
C {lab_pin.sym} 220 630 0 1 {name=l_M8_2 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l_M8_3 lab=vss}
C {ipin.sym} -400 20 0 0 {name=p9 lab=en}
C {ipin.sym} -400 60 0 0 {name=p10 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPD1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -230 0 1 {name=l_MPD1_0 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l_MPD1_1 lab=en}
C {lab_pin.sym} 820 -170 0 1 {name=l_MPD1_2 lab=d1}
C {lab_pin.sym} 820 -200 0 1 {name=l_MPD1_3 lab=vdd}
T {power-down: mirror gates to vdd, long l for leakage} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPD2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l_MPD2_0 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l_MPD2_1 lab=en}
C {lab_pin.sym} 1020 -170 0 1 {name=l_MPD2_2 lab=d2}
C {lab_pin.sym} 1020 -200 0 1 {name=l_MPD2_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MND3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 1 {name=l_MND3_0 lab=d3}
C {lab_pin.sym} 780 600 0 0 {name=l_MND3_1 lab=en_b}
C {lab_pin.sym} 820 630 0 1 {name=l_MND3_2 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l_MND3_3 lab=vss}
T {power-down: nmos mirror gate to vss} 860 590 0 0 0.2 0.2 {}
