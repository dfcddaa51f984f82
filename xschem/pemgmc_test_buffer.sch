v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=tail}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
W=160
L=0.25
nf=16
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {follower: weak inversion at 40 ua for 15 mhz into 10 pf, wide to keep tail above 0.19 v} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=8
L=0.15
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
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {tail switch: parts ttail from out while en is low, under 10 mv drop} 60 80 0 0 0.2 0.2 {}
