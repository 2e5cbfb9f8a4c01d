v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include netlist/caparray_bank_b.spice"}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 160 60 160 {}
L 4 -60 -10 -60 160 {}
L 4 60 -10 60 160 {}
B 5 -82.5 7.5 -77.5 12.5 {name=p_in dir=inout}
L 4 -80 10 -60 10 {}
T {p_in} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=p_mid dir=inout}
L 4 -80 30 -60 30 {}
T {p_mid} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=p_gnd dir=inout}
L 4 -80 50 -60 50 {}
T {p_gnd} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=n_in dir=inout}
L 4 -80 70 -60 70 {}
T {n_in} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=n_mid dir=inout}
L 4 -80 90 -60 90 {}
T {n_mid} -55 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=n_gnd dir=inout}
L 4 -80 110 -60 110 {}
T {n_gnd} -55 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=dummy dir=inout}
L 4 -80 130 -60 130 {}
T {dummy} -55 124 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 -45 0 0 0.25 0.25 {}
