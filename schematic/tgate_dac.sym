v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include netlist/tgate_dac.spice"}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 140 60 140 {}
L 4 -60 -10 -60 140 {}
L 4 60 -10 60 140 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a dir=inout}
L 4 -80 10 -60 10 {}
T {a} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=b dir=inout}
L 4 -80 30 -60 30 {}
T {b} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=en dir=inout}
L 4 -80 50 -60 50 {}
T {en} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=enb dir=inout}
L 4 -80 70 -60 70 {}
T {enb} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
L 4 -80 90 -60 90 {}
T {VDD} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VSS dir=inout}
L 4 -80 110 -60 110 {}
T {VSS} -55 104 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
