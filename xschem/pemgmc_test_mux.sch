v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=test_in}
C {opin.sym} -400 -240 0 0 {name=p5 lab=fin}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=tbuf}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=itune}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=test_out}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=route_in}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=route_out}
C {ipin.sym} -400 0 0 0 {name=p11 lab=route_tune}
C {ipin.sym} -400 40 0 0 {name=p12 lab=en}
C {opin.sym} -400 80 0 0 {name=p13 lab=out_on}
C {opin.sym} -400 120 0 0 {name=p14 lab=tune_on}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=2
L=0.15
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=route_in_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {in switch: 6.6 kohm worst at ss_cold, small to keep gate kick off fin} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M2
W=3
L=0.35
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
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=in}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=route_in}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=fin}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
T {in switch: carries 0.9 to 1.2 v, lvt minimum length} 110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3
W=2
L=0.15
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
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=test_in}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=route_in}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=fin}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vss}
T {test_in switch: same size as the in switch} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=M4
W=3
L=0.35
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
C {lab_pin.sym} 720 130 0 1 {name=l13 lab=test_in}
C {lab_pin.sym} 680 160 0 0 {name=l14 lab=route_in_b}
C {lab_pin.sym} 720 190 0 1 {name=l15 lab=fin}
C {lab_pin.sym} 720 160 0 1 {name=l16 lab=vdd}
T {test_in switch: same size as the in switch} 810 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M5
W=40
L=0.15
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
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=tbuf}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=out_on}
C {lab_pin.sym} 1420 30 0 1 {name=l19 lab=test_out}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vss}
T {pad switch: 230 ohm worst near 0.9 v at ss_cold} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=M6
W=80
L=0.35
nf=16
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
C {lab_pin.sym} 1420 130 0 1 {name=l21 lab=tbuf}
C {lab_pin.sym} 1380 160 0 0 {name=l22 lab=route_out_b}
C {lab_pin.sym} 1420 190 0 1 {name=l23 lab=test_out}
C {lab_pin.sym} 1420 160 0 1 {name=l24 lab=vdd}
T {pad switch: pmos carries the upper half, 5 um fingers} 1510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M7
W=2
L=0.15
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
C {lab_pin.sym} 2120 -30 0 1 {name=l25 lab=itune}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=tune_on}
C {lab_pin.sym} 2120 30 0 1 {name=l27 lab=test_out}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=vss}
T {tune switch: 3.7 kohm worst at ss_cold} 2210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 160 0 0 {name=M8
W=6
L=0.35
nf=2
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
C {lab_pin.sym} 2120 130 0 1 {name=l29 lab=itune}
C {lab_pin.sym} 2080 160 0 0 {name=l30 lab=route_tune_b}
C {lab_pin.sym} 2120 190 0 1 {name=l31 lab=test_out}
C {lab_pin.sym} 2120 160 0 1 {name=l32 lab=vdd}
T {tune switch: pmos sets the 0.9 v point} 2210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M9
W=0.42
L=0.15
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
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=route_in_b}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=route_in}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {inverter: minimum, control is static} 110 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10
W=0.42
L=0.35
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
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=route_in}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=route_in_b}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vdd}
T {inverter: 0.35 um long, at 0.15 um it leaks 20 na at ff_hot} 110 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 440 0 0 {name=M11
W=0.42
L=0.15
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
C {lab_pin.sym} 720 410 0 1 {name=l41 lab=route_out_b}
C {lab_pin.sym} 680 440 0 0 {name=l42 lab=route_out}
C {lab_pin.sym} 720 470 0 1 {name=l43 lab=out_stack}
C {lab_pin.sym} 720 440 0 1 {name=l44 lab=vss}
T {inverter: minimum, control is static} 810 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M12
W=0.42
L=0.35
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
C {lab_pin.sym} 720 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l46 lab=route_out}
C {lab_pin.sym} 720 630 0 1 {name=l47 lab=route_out_b}
C {lab_pin.sym} 720 600 0 1 {name=l48 lab=vdd}
T {inverter: 0.35 um long, at 0.15 um it leaks 20 na at ff_hot} 810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=M13
W=0.42
L=0.15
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
C {lab_pin.sym} 1420 410 0 1 {name=l49 lab=route_tune_b}
C {lab_pin.sym} 1380 440 0 0 {name=l50 lab=route_tune}
C {lab_pin.sym} 1420 470 0 1 {name=l51 lab=tune_stack}
C {lab_pin.sym} 1420 440 0 1 {name=l52 lab=vss}
T {inverter: minimum, control is static} 1510 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M14
W=0.42
L=0.35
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
C {lab_pin.sym} 1420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=route_tune}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=route_tune_b}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=vdd}
T {inverter: 0.35 um long, at 0.15 um it leaks 20 na at ff_hot} 1510 580 0 0 0.2 0.2 {}
T {power-down gating} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=Mout_en_n
W=0.42
L=0.15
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
C {lab_pin.sym} 720 1070 0 1 {name=l_Mout_en_n_0 lab=out_stack}
C {lab_pin.sym} 680 1100 0 0 {name=l_Mout_en_n_1 lab=en}
C {lab_pin.sym} 720 1130 0 1 {name=l_Mout_en_n_2 lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l_Mout_en_n_3 lab=vss}
T {nand with en: no route reaches test_out while powered down} 760 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1220 0 0 {name=Mout_en_p
W=0.42
L=0.35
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
C {lab_pin.sym} 720 1190 0 1 {name=l_Mout_en_p_0 lab=vdd}
C {lab_pin.sym} 680 1220 0 0 {name=l_Mout_en_p_1 lab=en}
C {lab_pin.sym} 720 1250 0 1 {name=l_Mout_en_p_2 lab=route_out_b}
C {lab_pin.sym} 720 1220 0 1 {name=l_Mout_en_p_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1340 0 0 {name=Mout_on_n
W=0.42
L=0.15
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
C {lab_pin.sym} 720 1310 0 1 {name=l_Mout_on_n_0 lab=out_on}
C {lab_pin.sym} 680 1340 0 0 {name=l_Mout_on_n_1 lab=route_out_b}
C {lab_pin.sym} 720 1370 0 1 {name=l_Mout_on_n_2 lab=vss}
C {lab_pin.sym} 720 1340 0 1 {name=l_Mout_on_n_3 lab=vss}
T {inverter: gated route for the switch, the dac and the test buffer} 760 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1460 0 0 {name=Mout_on_p
W=0.42
L=0.35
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
C {lab_pin.sym} 720 1430 0 1 {name=l_Mout_on_p_0 lab=vdd}
C {lab_pin.sym} 680 1460 0 0 {name=l_Mout_on_p_1 lab=route_out_b}
C {lab_pin.sym} 720 1490 0 1 {name=l_Mout_on_p_2 lab=out_on}
C {lab_pin.sym} 720 1460 0 1 {name=l_Mout_on_p_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=Mtune_en_n
W=0.42
L=0.15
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
C {lab_pin.sym} 1420 1070 0 1 {name=l_Mtune_en_n_0 lab=tune_stack}
C {lab_pin.sym} 1380 1100 0 0 {name=l_Mtune_en_n_1 lab=en}
C {lab_pin.sym} 1420 1130 0 1 {name=l_Mtune_en_n_2 lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Mtune_en_n_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1220 0 0 {name=Mtune_en_p
W=0.42
L=0.35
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
C {lab_pin.sym} 1420 1190 0 1 {name=l_Mtune_en_p_0 lab=vdd}
C {lab_pin.sym} 1380 1220 0 0 {name=l_Mtune_en_p_1 lab=en}
C {lab_pin.sym} 1420 1250 0 1 {name=l_Mtune_en_p_2 lab=route_tune_b}
C {lab_pin.sym} 1420 1220 0 1 {name=l_Mtune_en_p_3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1340 0 0 {name=Mtune_on_n
W=0.42
L=0.15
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
C {lab_pin.sym} 1420 1310 0 1 {name=l_Mtune_on_n_0 lab=tune_on}
C {lab_pin.sym} 1380 1340 0 0 {name=l_Mtune_on_n_1 lab=route_tune_b}
C {lab_pin.sym} 1420 1370 0 1 {name=l_Mtune_on_n_2 lab=vss}
C {lab_pin.sym} 1420 1340 0 1 {name=l_Mtune_on_n_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1460 0 0 {name=Mtune_on_p
W=0.42
L=0.35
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
C {lab_pin.sym} 1420 1430 0 1 {name=l_Mtune_on_p_0 lab=vdd}
C {lab_pin.sym} 1380 1460 0 0 {name=l_Mtune_on_p_1 lab=route_tune_b}
C {lab_pin.sym} 1420 1490 0 1 {name=l_Mtune_on_p_2 lab=tune_on}
C {lab_pin.sym} 1420 1460 0 1 {name=l_Mtune_on_p_3 lab=vdd}
