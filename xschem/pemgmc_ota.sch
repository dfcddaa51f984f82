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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1
W=10
L=2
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
C {lab_pin.sym} 20 170 0 1 {name=l_M1_0 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_1 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l_M1_2 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l_M1_3 lab=vss}
T {pair: weak inversion, 10x2 for offset} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2
W=10
L=2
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
C {lab_pin.sym} 420 170 0 1 {name=l_M2_0 lab=d2}
C {lab_pin.sym} 380 200 0 0 {name=l_M2_1 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l_M2_2 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l_M2_3 lab=vss}
T {pair: matched to M1} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3
W=6
L=1.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l_M3_0 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l_M3_1 lab=d1}
C {lab_pin.sym} 20 30 0 1 {name=l_M3_2 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l_M3_3 lab=vdd}
T {mirror: lvt for headroom at 1.62 V, pole above 7 MHz} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4
W=6
L=1.5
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
C {lab_pin.sym} 220 -30 0 1 {name=l_M4_0 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l_M4_1 lab=d1}
C {lab_pin.sym} 220 30 0 1 {name=l_M4_2 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l_M4_3 lab=vdd}
T {mirror: equal to M3} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M5
W=6
L=1.5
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
C {lab_pin.sym} 420 -30 0 1 {name=l_M5_0 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l_M5_1 lab=d2}
C {lab_pin.sym} 420 30 0 1 {name=l_M5_2 lab=d2}
C {lab_pin.sym} 420 0 0 1 {name=l_M5_3 lab=vdd}
T {mirror: equal to M3} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M6
W=6
L=1.5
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
C {lab_pin.sym} 620 -30 0 1 {name=l_M6_0 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l_M6_1 lab=d2}
C {lab_pin.sym} 620 30 0 1 {name=l_M6_2 lab=d3}
C {lab_pin.sym} 620 0 0 1 {name=l_M6_3 lab=vdd}
T {mirror: equal to M3} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7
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
C {lab_pin.sym} 620 370 0 1 {name=l_M7_0 lab=d3}
C {lab_pin.sym} 580 400 0 0 {name=l_M7_1 lab=d3}
C {lab_pin.sym} 620 430 0 1 {name=l_M7_2 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l_M7_3 lab=vss}
T {mirror: same pole as the pmos pair} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M8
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
C {lab_pin.sym} 220 370 0 1 {name=l_M8_0 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l_M8_1 lab=d3}
C {lab_pin.sym} 220 430 0 1 {name=l_M8_2 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l_M8_3 lab=vss}
T {mirror: equal to M7} 260 390 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 -30 0 0 {name=l_Cw1_0 lab=d1}
C {lab_pin.sym} 900 30 0 0 {name=l_Cw1_1 lab=vss}
T {wire estimate} 920 -10 0 0 0.2 0.2 {}
C {capa.sym} 900 150 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 120 0 0 {name=l_Cw2_0 lab=d2}
C {lab_pin.sym} 900 180 0 0 {name=l_Cw2_1 lab=vss}
T {wire estimate} 920 140 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 270 0 0 {name=l_Cw3_0 lab=d3}
C {lab_pin.sym} 900 330 0 0 {name=l_Cw3_1 lab=vss}
T {wire estimate} 920 290 0 0 0.2 0.2 {}
C {capa.sym} 900 450 0 0 {name=Cw4
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 420 0 0 {name=l_Cw4_0 lab=out}
C {lab_pin.sym} 900 480 0 0 {name=l_Cw4_1 lab=vss}
T {wire estimate} 920 440 0 0 0.2 0.2 {}
