v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -240 100 -240 {}
L 4 -100 220 100 220 {}
L 4 -100 -240 -100 220 {}
L 4 100 -240 100 220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=vdd dir=inout}
L 4 -120 -220 -100 -220 {}
T {vdd} -95 -226 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=vss dir=inout}
L 4 -120 -180 -100 -180 {}
T {vss} -95 -186 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=in dir=in}
L 4 -120 -140 -100 -140 {}
T {in} -95 -146 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=test_in dir=in}
L 4 -120 -100 -100 -100 {}
T {test_in} -95 -106 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=fin dir=out}
L 4 100 -60 120 -60 {}
T {fin} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=tbuf dir=in}
L 4 -120 -20 -100 -20 {}
T {tbuf} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=itune dir=inout}
L 4 -120 20 -100 20 {}
T {itune} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=test_out dir=inout}
L 4 -120 60 -100 60 {}
T {test_out} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=route_in dir=in}
L 4 -120 100 -100 100 {}
T {route_in} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=route_out dir=in}
L 4 -120 140 -100 140 {}
T {route_out} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=route_tune dir=in}
L 4 -120 180 -100 180 {}
T {route_tune} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=en dir=in}
L 4 -120 200 -100 200 {}
T {en} -95 194 0 0 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=out_on dir=out}
L 4 100 140 120 140 {}
T {out_on} 95 134 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=tune_on dir=out}
L 4 100 180 120 180 {}
T {tune_on} 95 174 0 1 0.2 0.2 {}
T {@symname} -60 -270 0 0 0.25 0.25 {}
T {@name} -60 225 0 0 0.25 0.25 {}
