v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include netlist/mirror_load.spice"}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 220 60 220 {}
L 4 -60 -10 -60 220 {}
L 4 60 -10 60 220 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=inout}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ja dir=inout}
L 4 -80 30 -60 30 {}
T {ja} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=out1 dir=inout}
L 4 -80 50 -60 50 {}
T {out1} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=j1 dir=inout}
L 4 -80 70 -60 70 {}
T {j1} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=out2 dir=inout}
L 4 -80 90 -60 90 {}
T {out2} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=j2 dir=inout}
L 4 -80 110 -60 110 {}
T {j2} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=mg dir=inout}
L 4 -80 130 -60 130 {}
T {mg} -55 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=cg dir=inout}
L 4 -80 150 -60 150 {}
T {cg} -55 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=s dir=inout}
L 4 -80 170 -60 170 {}
T {s} -55 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=b dir=inout}
L 4 -80 190 -60 190 {}
T {b} -55 184 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
