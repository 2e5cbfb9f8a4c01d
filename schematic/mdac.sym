v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 340 60 340 {}
L 4 -60 -10 -60 340 {}
L 4 60 -10 60 340 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ibias dir=inout}
L 4 -80 50 -60 50 {}
T {ibias} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vinp dir=inout}
L 4 -80 70 -60 70 {}
T {vinp} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vinn dir=inout}
L 4 -80 90 -60 90 {}
T {vinn} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=voutp dir=inout}
L 4 -80 110 -60 110 {}
T {voutp} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=voutn dir=inout}
L 4 -80 130 -60 130 {}
T {voutn} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=refp dir=inout}
L 4 -80 150 -60 150 {}
T {refp} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=refn dir=inout}
L 4 -80 170 -60 170 {}
T {refn} -55 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=vcm dir=inout}
L 4 -80 190 -60 190 {}
T {vcm} -55 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=phi1 dir=inout}
L 4 -80 210 -60 210 {}
T {phi1} -55 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=phi1e dir=inout}
L 4 -80 230 -60 230 {}
T {phi1e} -55 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=phi2 dir=inout}
L 4 -80 250 -60 250 {}
T {phi2} -55 244 0 0 0.2 0.2 {}
B 5 -82.5 267.5 -77.5 272.5 {name=dp dir=inout}
L 4 -80 270 -60 270 {}
T {dp} -55 264 0 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=dz dir=inout}
L 4 -80 290 -60 290 {}
T {dz} -55 284 0 0 0.2 0.2 {}
B 5 -82.5 307.5 -77.5 312.5 {name=dn dir=inout}
L 4 -80 310 -60 310 {}
T {dn} -55 304 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
