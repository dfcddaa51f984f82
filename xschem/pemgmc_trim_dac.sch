v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=iref}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=trim0}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=trim1}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=trim2}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=trim3}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=route_out}
C {ipin.sym} -900 -280 0 0 {name=p9 lab=route_tune}
C {opin.sym} -900 -240 0 0 {name=p10 lab=tail1}
C {opin.sym} -900 -200 0 0 {name=p11 lab=tail2}
C {opin.sym} -900 -160 0 0 {name=p12 lab=btail}
C {opin.sym} -900 -120 0 0 {name=p13 lab=ttail}
C {opin.sym} -900 -80 0 0 {name=p14 lab=itune}
C {opin.sym} -900 -40 0 0 {name=p15 lab=vcp}
C {opin.sym} -900 0 0 0 {name=p16 lab=vcn}
C {opin.sym} -900 40 0 0 {name=p17 lab=bcasc}
C {ipin.sym} -900 80 0 0 {name=p18 lab=en}
C {opin.sym} -900 120 0 0 {name=p19 lab=en_b}
T {reference} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=Mr[98:0]
W=2
L=5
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
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=rmid}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vss}
T {ref diode: iu = iref/99 sets the trim centre, Mbt and Mtt fingers follow this count} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=Mrc
W=15
L=0.5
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
C {lab_pin.sym} 20 -630 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=vcb}
C {lab_pin.sym} 20 -570 0 1 {name=l7 lab=rmid}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vss}
T {ref cascode: tail cascode density at code 7, gate on the fast vcb so iref never floats up on wake} 60 -610 0 0 0.2 0.2 {}
T {tail1 sink} 1000 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -600 0 0 {name=Mtac
W=6
L=0.5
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
C {lab_pin.sym} 1020 -630 0 1 {name=l9 lab=tail1}
C {lab_pin.sym} 980 -600 0 0 {name=l10 lab=vcasc}
C {lab_pin.sym} 1020 -570 0 1 {name=l11 lab=tamid}
C {lab_pin.sym} 1020 -600 0 1 {name=l12 lab=vss}
T {cascode: narrow, so the tail holds to 0.13 v} 1060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 0 {name=Mta1
W=2
L=5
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
C {lab_pin.sym} 1020 -510 0 1 {name=l13 lab=tamid}
C {lab_pin.sym} 980 -480 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1020 -450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -480 0 1 {name=l16 lab=vss}
T {fixed unit, scalar: ngspice reads no @ parameter of a bracketed name} 1060 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=Mta[36:2]
W=2
L=5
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
C {lab_pin.sym} 1020 -390 0 1 {name=l17 lab=tamid}
C {lab_pin.sym} 980 -360 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1020 -330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 -360 0 1 {name=l20 lab=vss}
T {fixed units} 1060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=Mtas[3:0]
W=1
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
C {lab_pin.sym} 1020 -270 0 1 {name=l21 lab=tamid}
C {lab_pin.sym} 980 -240 0 0 {name=l22 lab=trim3,trim2,trim1,trim0}
C {lab_pin.sym} 1020 -210 0 1 {name=l23 lab=tad3,tad2,tad1,tad0}
C {lab_pin.sym} 1020 -240 0 1 {name=l24 lab=vss}
T {switches: drop far below 1 mv} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=Mtat0
W=2
L=5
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
C {lab_pin.sym} 1020 -150 0 1 {name=l25 lab=tad0}
C {lab_pin.sym} 980 -120 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1020 -90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 -120 0 1 {name=l28 lab=vss}
T {trim units, as the fixed ones} 1060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mtat1[1:0]
W=2
L=5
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
C {lab_pin.sym} 1020 -30 0 1 {name=l29 lab=tad1}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1020 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vss}
T {bit 1} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=Mtat2[3:0]
W=2
L=5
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
C {lab_pin.sym} 1020 90 0 1 {name=l33 lab=tad2}
C {lab_pin.sym} 980 120 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 1020 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 120 0 1 {name=l36 lab=vss}
T {bit 2} 1060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=Mtat3[7:0]
W=2
L=5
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
C {lab_pin.sym} 1020 210 0 1 {name=l37 lab=tad3}
C {lab_pin.sym} 980 240 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1020 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 240 0 1 {name=l40 lab=vss}
T {bit 3} 1060 230 0 0 0.2 0.2 {}
T {tail2 sink} 2000 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -600 0 0 {name=Mtbc
W=6
L=0.5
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
C {lab_pin.sym} 2020 -630 0 1 {name=l41 lab=tail2}
C {lab_pin.sym} 1980 -600 0 0 {name=l42 lab=vcasc}
C {lab_pin.sym} 2020 -570 0 1 {name=l43 lab=tbmid}
C {lab_pin.sym} 2020 -600 0 1 {name=l44 lab=vss}
T {cascode: narrow, so the tail holds to 0.13 v} 2060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -480 0 0 {name=Mtb1
W=2
L=5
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
C {lab_pin.sym} 2020 -510 0 1 {name=l45 lab=tbmid}
C {lab_pin.sym} 1980 -480 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 2020 -450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 -480 0 1 {name=l48 lab=vss}
T {fixed unit, scalar: ngspice reads no @ parameter of a bracketed name} 2060 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -360 0 0 {name=Mtb[36:2]
W=2
L=5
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
C {lab_pin.sym} 2020 -390 0 1 {name=l49 lab=tbmid}
C {lab_pin.sym} 1980 -360 0 0 {name=l50 lab=iref}
C {lab_pin.sym} 2020 -330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2020 -360 0 1 {name=l52 lab=vss}
T {fixed units} 2060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=Mtbs[3:0]
W=1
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
C {lab_pin.sym} 2020 -270 0 1 {name=l53 lab=tbmid}
C {lab_pin.sym} 1980 -240 0 0 {name=l54 lab=trim3,trim2,trim1,trim0}
C {lab_pin.sym} 2020 -210 0 1 {name=l55 lab=tbd3,tbd2,tbd1,tbd0}
C {lab_pin.sym} 2020 -240 0 1 {name=l56 lab=vss}
T {switches: drop far below 1 mv} 2060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=Mtbt0
W=2
L=5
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
C {lab_pin.sym} 2020 -150 0 1 {name=l57 lab=tbd0}
C {lab_pin.sym} 1980 -120 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 2020 -90 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 -120 0 1 {name=l60 lab=vss}
T {trim units, as the fixed ones} 2060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mtbt1[1:0]
W=2
L=5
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
C {lab_pin.sym} 2020 -30 0 1 {name=l61 lab=tbd1}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 2020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l64 lab=vss}
T {bit 1} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=Mtbt2[3:0]
W=2
L=5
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
C {lab_pin.sym} 2020 90 0 1 {name=l65 lab=tbd2}
C {lab_pin.sym} 1980 120 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 2020 150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 120 0 1 {name=l68 lab=vss}
T {bit 2} 2060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=Mtbt3[7:0]
W=2
L=5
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
C {lab_pin.sym} 2020 210 0 1 {name=l69 lab=tbd3}
C {lab_pin.sym} 1980 240 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 2020 270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 240 0 1 {name=l72 lab=vss}
T {bit 3} 2060 230 0 0 0.2 0.2 {}
T {itune sink} 3000 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -600 0 0 {name=Mtuc
W=6
L=0.5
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
C {lab_pin.sym} 3020 -630 0 1 {name=l73 lab=itune}
C {lab_pin.sym} 2980 -600 0 0 {name=l74 lab=vcasc}
C {lab_pin.sym} 3020 -570 0 1 {name=l75 lab=tumid}
C {lab_pin.sym} 3020 -600 0 1 {name=l76 lab=vss}
T {cascode: narrow, so the tail holds to 0.13 v} 3060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -480 0 0 {name=Mtu[36:1]
W=2
L=5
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
C {lab_pin.sym} 3020 -510 0 1 {name=l77 lab=tumid}
C {lab_pin.sym} 2980 -480 0 0 {name=l78 lab=ubias}
C {lab_pin.sym} 3020 -450 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 -480 0 1 {name=l80 lab=vss}
T {fixed units} 3060 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=Mtus[3:0]
W=1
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
C {lab_pin.sym} 3020 -270 0 1 {name=l81 lab=tumid}
C {lab_pin.sym} 2980 -240 0 0 {name=l82 lab=trim3,trim2,trim1,trim0}
C {lab_pin.sym} 3020 -210 0 1 {name=l83 lab=tud3,tud2,tud1,tud0}
C {lab_pin.sym} 3020 -240 0 1 {name=l84 lab=vss}
T {switches: drop far below 1 mv} 3060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -120 0 0 {name=Mtut0
W=2
L=5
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
C {lab_pin.sym} 3020 -150 0 1 {name=l85 lab=tud0}
C {lab_pin.sym} 2980 -120 0 0 {name=l86 lab=ubias}
C {lab_pin.sym} 3020 -90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3020 -120 0 1 {name=l88 lab=vss}
T {trim units, as the fixed ones} 3060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mtut1[1:0]
W=2
L=5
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
C {lab_pin.sym} 3020 -30 0 1 {name=l89 lab=tud1}
C {lab_pin.sym} 2980 0 0 0 {name=l90 lab=ubias}
C {lab_pin.sym} 3020 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l92 lab=vss}
T {bit 1} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=Mtut2[3:0]
W=2
L=5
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
C {lab_pin.sym} 3020 90 0 1 {name=l93 lab=tud2}
C {lab_pin.sym} 2980 120 0 0 {name=l94 lab=ubias}
C {lab_pin.sym} 3020 150 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3020 120 0 1 {name=l96 lab=vss}
T {bit 2} 3060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=Mtut3[7:0]
W=2
L=5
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
C {lab_pin.sym} 3020 210 0 1 {name=l97 lab=tud3}
C {lab_pin.sym} 2980 240 0 0 {name=l98 lab=ubias}
C {lab_pin.sym} 3020 270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3020 240 0 1 {name=l100 lab=vss}
T {bit 3} 3060 230 0 0 0.2 0.2 {}
T {bias sinks} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=My[8:0]
W=2
L=5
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
C {lab_pin.sym} 20 770 0 1 {name=l101 lab=ymid}
C {lab_pin.sym} -20 800 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 20 830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l104 lab=vss}
T {mirror sink: 9 iu} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=Myc
W=36
L=0.5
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
C {lab_pin.sym} 20 670 0 1 {name=l105 lab=pgate}
C {lab_pin.sym} -20 700 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 20 730 0 1 {name=l107 lab=ymid}
C {lab_pin.sym} 20 700 0 1 {name=l108 lab=vss}
T {sink cascode: wide, so gate at iref leaves about 0.14 v} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mcp[8:0]
W=2
L=5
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
C {lab_pin.sym} 1020 770 0 1 {name=l109 lab=cpmid}
C {lab_pin.sym} 980 800 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 1020 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l112 lab=vss}
T {vcp sink: 9 iu} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=Mcpc
W=36
L=0.5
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
C {lab_pin.sym} 1020 670 0 1 {name=l113 lab=vcp}
C {lab_pin.sym} 980 700 0 0 {name=l114 lab=iref}
C {lab_pin.sym} 1020 730 0 1 {name=l115 lab=cpmid}
C {lab_pin.sym} 1020 700 0 1 {name=l116 lab=vss}
T {as the mirror sink cascode} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=Mbc[8:0]
W=2
L=5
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
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=bcmid}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vss}
T {buffer cascode bias: 9 iu} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=Mbcc
W=36
L=0.5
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
C {lab_pin.sym} 2020 670 0 1 {name=l121 lab=bcasc}
C {lab_pin.sym} 1980 700 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 2020 730 0 1 {name=l123 lab=bcmid}
C {lab_pin.sym} 2020 700 0 1 {name=l124 lab=vss}
T {as the mirror sink cascode} 2060 690 0 0 0.2 0.2 {}
T {ota cascode bias} 3000 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 700 0 0 {name=Mvcp
W=1
L=10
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
C {lab_pin.sym} 3020 670 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 3020 730 0 1 {name=l127 lab=vcp}
C {lab_pin.sym} 3020 700 0 1 {name=l128 lab=vdd}
T {vcp diode: ota pmos mirrors and cascodes keep 0.09 to 0.16 v each} 3060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=Mvcn
W=1
L=20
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
C {lab_pin.sym} 3020 870 0 1 {name=l129 lab=vcn}
C {lab_pin.sym} 2980 900 0 0 {name=l130 lab=vcn}
C {lab_pin.sym} 3020 930 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l132 lab=vss}
T {vcn diode: ota nmos mirror and cascode keep 0.09 to 0.16 v each} 3060 890 0 0 0.2 0.2 {}
T {pmos mirror, 4.5 iu a unit} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mpd[1:0]
W=1
L=4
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
C {lab_pin.sym} 20 1070 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l134 lab=pgate}
C {lab_pin.sym} 20 1130 0 1 {name=l135 lab=pgate}
C {lab_pin.sym} 20 1100 0 1 {name=l136 lab=vdd}
T {diode: long l for matching} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=Mpb[15:0]
W=1
L=4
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
C {lab_pin.sym} 520 1070 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=l138 lab=pgate}
C {lab_pin.sym} 520 1130 0 1 {name=l139 lab=vbig}
C {lab_pin.sym} 520 1100 0 1 {name=l140 lab=vdd}
T {big reference, 72 iu, so that the sinks run 4 um fingers} 560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=Mpc[2:0]
W=1
L=4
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
C {lab_pin.sym} 1020 1070 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 980 1100 0 0 {name=l142 lab=pgate}
C {lab_pin.sym} 1020 1130 0 1 {name=l143 lab=vcasc}
C {lab_pin.sym} 1020 1100 0 1 {name=l144 lab=vdd}
T {cascode bias, three units: the test buffer's 220 cascode fingers couple the tone into vcasc, and a stiffer line keeps the test path's lag down} 1060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=Mpn[1:0]
W=1
L=4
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
C {lab_pin.sym} 1520 1070 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=l146 lab=pgate}
C {lab_pin.sym} 1520 1130 0 1 {name=l147 lab=vcn}
C {lab_pin.sym} 1520 1100 0 1 {name=l148 lab=vdd}
T {vcn feed, 9 iu} 1560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=Mg[2:0]
W=0.42
L=20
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
C {lab_pin.sym} 20 1270 0 1 {name=l149 lab=vcasc}
C {lab_pin.sym} -20 1300 0 0 {name=l150 lab=vcasc}
C {lab_pin.sym} 20 1330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l152 lab=vss}
T {cascode bias: tamid near 0.12 v at ss, lower bias raises the knee; three diodes for the three units keep the level} 60 1290 0 0 0.2 0.2 {}
T {buffer tails} 0 1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1650 0 0 {name=Mbr
W=4
L=0.5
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
C {lab_pin.sym} 20 1620 0 1 {name=l153 lab=bmid}
C {lab_pin.sym} -20 1650 0 0 {name=l154 lab=vbig}
C {lab_pin.sym} 20 1680 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 20 1650 0 1 {name=l156 lab=vss}
T {big reference finger, weak inversion} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1550 0 0 {name=Mbrc
W=4
L=0.5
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
C {lab_pin.sym} 20 1520 0 1 {name=l157 lab=vbig}
C {lab_pin.sym} -20 1550 0 0 {name=l158 lab=vcb}
C {lab_pin.sym} 20 1580 0 1 {name=l159 lab=bmid}
C {lab_pin.sym} 20 1550 0 1 {name=l160 lab=vss}
T {big reference cascode finger, gate on vcb so vbig never rails before vcasc is up} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1650 0 0 {name=Mbt
W=60
L=0.5
nf=15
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
C {lab_pin.sym} 520 1620 0 1 {name=l161 lab=btmid}
C {lab_pin.sym} 480 1650 0 0 {name=l162 lab=vbig}
C {lab_pin.sym} 520 1680 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 520 1650 0 1 {name=l164 lab=vss}
T {btail: 15 fingers of 72 iu, 10.8 ua for 130 us at ff_hot} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1550 0 0 {name=Mbtc
W=180
L=0.5
nf=45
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
C {lab_pin.sym} 520 1520 0 1 {name=l165 lab=btail}
C {lab_pin.sym} 480 1550 0 0 {name=l166 lab=vcasc}
C {lab_pin.sym} 520 1580 0 1 {name=l167 lab=btmid}
C {lab_pin.sym} 520 1550 0 1 {name=l168 lab=vss}
T {three fingers a sink finger: low vgs leaves the sink 0.05 v over vdsat at ss_cold} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1650 0 0 {name=Mtt
W=220
L=0.5
nf=55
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
C {lab_pin.sym} 1020 1620 0 1 {name=l169 lab=ttmid}
C {lab_pin.sym} 980 1650 0 0 {name=l170 lab=tbias}
C {lab_pin.sym} 1020 1680 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1020 1650 0 1 {name=l172 lab=vss}
T {ttail: 55 fingers, 40 ua while route_out} 1060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1550 0 0 {name=Mttc
W=220
L=0.5
nf=55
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
C {lab_pin.sym} 1020 1520 0 1 {name=l173 lab=ttail}
C {lab_pin.sym} 980 1550 0 0 {name=l174 lab=vcasc}
C {lab_pin.sym} 1020 1580 0 1 {name=l175 lab=ttmid}
C {lab_pin.sym} 1020 1550 0 1 {name=l176 lab=vss}
T {same finger density} 1060 1540 0 0 0.2 0.2 {}
T {route gates} 0 1800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=Mroute_out_p
W=1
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
C {lab_pin.sym} 20 1870 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l178 lab=route_out}
C {lab_pin.sym} 20 1930 0 1 {name=l179 lab=route_out_b}
C {lab_pin.sym} 20 1900 0 1 {name=l180 lab=vdd}
T {inverter: l=0.5 for low leakage} 60 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=Mroute_out_n
W=0.5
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
C {lab_pin.sym} 20 1990 0 1 {name=l181 lab=route_out_b}
C {lab_pin.sym} -20 2020 0 0 {name=l182 lab=route_out}
C {lab_pin.sym} 20 2050 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=Mtbias_pass
W=1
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
C {lab_pin.sym} 420 1870 0 1 {name=l185 lab=vbig}
C {lab_pin.sym} 380 1900 0 0 {name=l186 lab=route_out}
C {lab_pin.sym} 420 1930 0 1 {name=l187 lab=tbias}
C {lab_pin.sym} 420 1900 0 1 {name=l188 lab=vss}
T {pass: no dc current} 460 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2020 0 0 {name=Mtbias_off
W=1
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
C {lab_pin.sym} 420 1990 0 1 {name=l189 lab=tbias}
C {lab_pin.sym} 380 2020 0 0 {name=l190 lab=route_out_b}
C {lab_pin.sym} 420 2050 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 420 2020 0 1 {name=l192 lab=vss}
T {pull-down} 460 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=Mroute_tune_p
W=1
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
C {lab_pin.sym} 1220 1870 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1180 1900 0 0 {name=l202 lab=route_tune}
C {lab_pin.sym} 1220 1930 0 1 {name=l203 lab=route_tune_b}
C {lab_pin.sym} 1220 1900 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2020 0 0 {name=Mroute_tune_n
W=0.5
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
C {lab_pin.sym} 1220 1990 0 1 {name=l205 lab=route_tune_b}
C {lab_pin.sym} 1180 2020 0 0 {name=l206 lab=route_tune}
C {lab_pin.sym} 1220 2050 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1220 2020 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1900 0 0 {name=Mubias_pass
W=1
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
C {lab_pin.sym} 1620 1870 0 1 {name=l209 lab=iref}
C {lab_pin.sym} 1580 1900 0 0 {name=l210 lab=route_tune}
C {lab_pin.sym} 1620 1930 0 1 {name=l211 lab=ubias}
C {lab_pin.sym} 1620 1900 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2020 0 0 {name=Mubias_off
W=1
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
C {lab_pin.sym} 1620 1990 0 1 {name=l213 lab=ubias}
C {lab_pin.sym} 1580 2020 0 0 {name=l214 lab=route_tune_b}
C {lab_pin.sym} 1620 2050 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1620 2020 0 1 {name=l216 lab=vss}
T {power-down} 0 2400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=Men_p
W=1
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
C {lab_pin.sym} 20 2470 0 1 {name=l_Men_p_0 lab=vdd}
C {lab_pin.sym} -20 2500 0 0 {name=l_Men_p_1 lab=en}
C {lab_pin.sym} 20 2530 0 1 {name=l_Men_p_2 lab=en_b}
C {lab_pin.sym} 20 2500 0 1 {name=l_Men_p_3 lab=vdd}
T {inverter: en_b for the blocks' pull-downs} 60 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=Men_n
W=0.5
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
C {lab_pin.sym} 20 2590 0 1 {name=l_Men_n_0 lab=en_b}
C {lab_pin.sym} -20 2620 0 0 {name=l_Men_n_1 lab=en}
C {lab_pin.sym} 20 2650 0 1 {name=l_Men_n_2 lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l_Men_n_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2500 0 0 {name=Miref_off
W=2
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
C {lab_pin.sym} 420 2470 0 1 {name=l_Miref_off_0 lab=iref}
C {lab_pin.sym} 380 2500 0 0 {name=l_Miref_off_1 lab=en_b}
C {lab_pin.sym} 420 2530 0 1 {name=l_Miref_off_2 lab=vss}
C {lab_pin.sym} 420 2500 0 1 {name=l_Miref_off_3 lab=vss}
T {grounds the reference gate line, the reference current flows here, about 1 mv} 460 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2620 0 0 {name=Mvcasc_off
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
C {lab_pin.sym} 420 2590 0 1 {name=l_Mvcasc_off_0 lab=vcasc}
C {lab_pin.sym} 380 2620 0 0 {name=l_Mvcasc_off_1 lab=en_b}
C {lab_pin.sym} 420 2650 0 1 {name=l_Mvcasc_off_2 lab=vss}
C {lab_pin.sym} 420 2620 0 1 {name=l_Mvcasc_off_3 lab=vss}
T {cascode gate line to vss} 460 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2620 0 0 {name=Mvbig_off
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
C {lab_pin.sym} 820 2590 0 1 {name=l_Mvbig_off_0 lab=vbig}
C {lab_pin.sym} 780 2620 0 0 {name=l_Mvbig_off_1 lab=en_b}
C {lab_pin.sym} 820 2650 0 1 {name=l_Mvbig_off_2 lab=vss}
C {lab_pin.sym} 820 2620 0 1 {name=l_Mvbig_off_3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2620 0 0 {name=Mvcn_off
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
C {lab_pin.sym} 1220 2590 0 1 {name=l_Mvcn_off_0 lab=vcn}
C {lab_pin.sym} 1180 2620 0 0 {name=l_Mvcn_off_1 lab=en_b}
C {lab_pin.sym} 1220 2650 0 1 {name=l_Mvcn_off_2 lab=vss}
C {lab_pin.sym} 1220 2620 0 1 {name=l_Mvcn_off_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2500 0 0 {name=Mpgate_off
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
C {lab_pin.sym} 820 2470 0 1 {name=l_Mpgate_off_0 lab=vdd}
C {lab_pin.sym} 780 2500 0 0 {name=l_Mpgate_off_1 lab=en}
C {lab_pin.sym} 820 2530 0 1 {name=l_Mpgate_off_2 lab=pgate}
C {lab_pin.sym} 820 2500 0 1 {name=l_Mpgate_off_3 lab=vdd}
T {pmos gate lines to vdd} 860 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=Mvcp_off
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
C {lab_pin.sym} 1220 2470 0 1 {name=l_Mvcp_off_0 lab=vdd}
C {lab_pin.sym} 1180 2500 0 0 {name=l_Mvcp_off_1 lab=en}
C {lab_pin.sym} 1220 2530 0 1 {name=l_Mvcp_off_2 lab=vcp}
C {lab_pin.sym} 1220 2500 0 1 {name=l_Mvcp_off_3 lab=vdd}
T {fast cascode bias} 4000 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1100 0 0 {name=Mpcb
W=1
L=4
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
C {lab_pin.sym} 4020 1070 0 1 {name=l_Mpcb_0 lab=vdd}
C {lab_pin.sym} 3980 1100 0 0 {name=l_Mpcb_1 lab=pgate}
C {lab_pin.sym} 4020 1130 0 1 {name=l_Mpcb_2 lab=vcb}
C {lab_pin.sym} 4020 1100 0 1 {name=l_Mpcb_3 lab=vdd}
T {vcb feed, one unit as Mpc} 4060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1300 0 0 {name=Mgb
W=0.42
L=20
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
C {lab_pin.sym} 4020 1270 0 1 {name=l_Mgb_0 lab=vcb}
C {lab_pin.sym} 3980 1300 0 0 {name=l_Mgb_1 lab=vcb}
C {lab_pin.sym} 4020 1330 0 1 {name=l_Mgb_2 lab=vss}
C {lab_pin.sym} 4020 1300 0 1 {name=l_Mgb_3 lab=vss}
T {same diode as Mg, so vcb settles at vcasc, but it drives only two small gates and rises first} 4060 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2620 0 0 {name=Mvcb_off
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
C {lab_pin.sym} 1620 2590 0 1 {name=l_Mvcb_off_0 lab=vcb}
C {lab_pin.sym} 1580 2620 0 0 {name=l_Mvcb_off_1 lab=en_b}
C {lab_pin.sym} 1620 2650 0 1 {name=l_Mvcb_off_2 lab=vss}
C {lab_pin.sym} 1620 2620 0 1 {name=l_Mvcb_off_3 lab=vss}
T {fast cascode line to vss} 1660 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 1600 0 0 {name=Cvcasc
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {lab_pin.sym} 4400 1570 0 0 {name=l_Cvcasc_0 lab=vcasc}
C {lab_pin.sym} 4400 1630 0 0 {name=l_Cvcasc_1 lab=vss}
T {1 pF holds vcasc against the test buffer's cascode, and keeps it rising after vcb and iref on wake} 4440 1590 0 0 0.2 0.2 {}
