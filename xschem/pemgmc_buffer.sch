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
C {iopin.sym} -400 -60 0 0 {name=p7 lab=casc}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=en}
C {ipin.sym} -400 20 0 0 {name=p9 lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3
W=8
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
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=y1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {mirror: long for offset, lvt for headroom at 1.62 v} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M4
W=8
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
C {lab_pin.sym} 720 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 720 -370 0 1 {name=l7 lab=y2}
C {lab_pin.sym} 720 -400 0 1 {name=l8 lab=vdd}
T {mirror output: matches m3} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3C
W=16
L=0.5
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
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=y1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=casc}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {cascode: same vsd on both mirror halves, so the offset ignores vdd} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M4C
W=16
L=0.5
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
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=y2}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=casc}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=out}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=vdd}
T {cascode: wide, leaves 0.07 v at 1.15 v in, ss} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1C
W=60
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=vcb}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {pair cascode: weak inversion, lifts the gain to about 1000} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2C
W=60
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=vcb}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=vss}
T {pair cascode: same as m1c} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1
W=240
L=0.35
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {pair: weak inversion for 130 us at 5 ua, area for 2 mv sigma} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M2
W=240
L=0.35
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 720 200 0 1 {name=l32 lab=vss}
T {pair: same as m1} 760 180 0 0 0.2 0.2 {}
T {cascode bias} 1400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MPB
W=0.42
L=14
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
C {lab_pin.sym} 1420 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 lab=casc}
C {lab_pin.sym} 1420 -370 0 1 {name=l35 lab=casc}
C {lab_pin.sym} 1420 -400 0 1 {name=l36 lab=vdd}
T {pmos cascode bias: lvt like the cascodes, long and narrow so the mirrors keep 0.09 v over vdsat at every corner} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=MPM
W=0.42
L=14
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
C {lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 lab=casc}
C {lab_pin.sym} 1420 -170 0 1 {name=l39 lab=vcb}
C {lab_pin.sym} 1420 -200 0 1 {name=l40 lab=vdd}
T {copies the dac current into mb, sized as mpb} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MB
W=0.55
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l41 lab=vcb}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=vcb}
C {lab_pin.sym} 1420 30 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=vss}
T {pair cascode bias: rides on the tail, width splits the headroom between pair and cascode} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 1 {name=l45 lab=out}
C {lab_pin.sym} 800 480 0 1 {name=l46 lab=vss}
T {compensation: 1.2 pf keeps 60 deg in hold with margin for the mim spread} 840 490 0 0 0.2 0.2 {}
T {power-down} 1400 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=Mcasc_off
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
C {lab_pin.sym} 1420 370 0 1 {name=l_Mcasc_off_0 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l_Mcasc_off_1 lab=en}
C {lab_pin.sym} 1420 430 0 1 {name=l_Mcasc_off_2 lab=casc}
C {lab_pin.sym} 1420 400 0 1 {name=l_Mcasc_off_3 lab=vdd}
T {gate lines to their off rails} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=Md1_off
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
C {lab_pin.sym} 1420 490 0 1 {name=l_Md1_off_0 lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l_Md1_off_1 lab=en}
C {lab_pin.sym} 1420 550 0 1 {name=l_Md1_off_2 lab=d1}
C {lab_pin.sym} 1420 520 0 1 {name=l_Md1_off_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=Mvcb_off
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
C {lab_pin.sym} 1420 610 0 1 {name=l_Mvcb_off_0 lab=vcb}
C {lab_pin.sym} 1380 640 0 0 {name=l_Mvcb_off_1 lab=en_b}
C {lab_pin.sym} 1420 670 0 1 {name=l_Mvcb_off_2 lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l_Mvcb_off_3 lab=vss}
