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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3
W=6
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
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {mirror diode: long for offset, lvt for headroom at 1.62 v} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M4
W=6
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
C {lab_pin.sym} 720 -170 0 1 {name=l5 lab=out}
C {lab_pin.sym} 680 -200 0 0 {name=l6 lab=d1}
C {lab_pin.sym} 720 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=l8 lab=vdd}
T {mirror output: matches m3} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {pair: weak inversion for 130 us at 5 ua, area for 2 mv sigma} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2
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
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {pair: same as m1} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l17 lab=out}
C {lab_pin.sym} 800 280 0 1 {name=l18 lab=vss}
T {compensation: 1.2 pf keeps 60 deg in hold with margin for the mim spread} 840 290 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 220 0 1 {name=l19 lab=d1}
C {lab_pin.sym} 0 280 0 1 {name=l20 lab=vss}
T {wire estimate, mirror gate line} 20 290 0 0 0.2 0.2 {}
C {capa.sym} 400 250 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 400 220 0 1 {name=l21 lab=out}
C {lab_pin.sym} 400 280 0 1 {name=l22 lab=vss}
T {wire estimate, pair drain to mim} 420 290 0 0 0.2 0.2 {}
