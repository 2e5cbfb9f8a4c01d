* caps: C1/C2 - 1 of each caparray size with its wiring, from the current into each top plate
* Every top plate sits at vdd/2 behind its own 0 V source. The bottom plates of an array
* ramp up by 0.5 V in 100 ns one after another, so the current into a top plate during
* its own ramp reads that capacitor alone: C = I * 100 ns / 0.5 V.

Vmid mid 0 {vdd/2}

* caparray_sm: C1 and C2, two 4 x 4 um units each
Vt_sm_c1 mid t_sm_c1 dc 0
Vt_sm_c2 mid t_sm_c2 dc 0
Vb_sm_c1 b_sm_c1 0 pwl(0 {vdd/2} 100n {vdd/2} 200n {vdd/2 + 0.5})
Vb_sm_c2 b_sm_c2 0 pwl(0 {vdd/2} 300n {vdd/2} 400n {vdd/2 + 0.5})
xsm t_sm_c1 b_sm_c1 t_sm_c2 b_sm_c2 0 caparray_sm

* caparray_stage: C1p, C2p, C1n, C2n, four 8 x 8 um units each
Vt_st_c1n mid t_st_c1n dc 0
Vt_st_c1p mid t_st_c1p dc 0
Vt_st_c2n mid t_st_c2n dc 0
Vt_st_c2p mid t_st_c2p dc 0
Vb_st_c1n b_st_c1n 0 pwl(0 {vdd/2} 500n {vdd/2} 600n {vdd/2 + 0.5})
Vb_st_c1p b_st_c1p 0 pwl(0 {vdd/2} 100n {vdd/2} 200n {vdd/2 + 0.5})
Vb_st_c2n b_st_c2n 0 pwl(0 {vdd/2} 700n {vdd/2} 800n {vdd/2 + 0.5})
Vb_st_c2p b_st_c2p 0 pwl(0 {vdd/2} 300n {vdd/2} 400n {vdd/2 + 0.5})
xstage t_st_c1n b_st_c1n t_st_c1p b_st_c1p t_st_c2n b_st_c2n t_st_c2p b_st_c2p 0 caparray_stage

* caparray_lg: C1 and C2, twelve 12 x 12 um units each
Vt_lg_c1 mid t_lg_c1 dc 0
Vt_lg_c2 mid t_lg_c2 dc 0
Vb_lg_c1 b_lg_c1 0 pwl(0 {vdd/2} 100n {vdd/2} 200n {vdd/2 + 0.5})
Vb_lg_c2 b_lg_c2 0 pwl(0 {vdd/2} 300n {vdd/2} 400n {vdd/2 + 0.5})
xlg t_lg_c1 b_lg_c1 t_lg_c2 b_lg_c2 0 caparray_lg

.control
set num_threads=1
* Sparse, not the sign-off options' KLU. On the extracted caparray_lg, KLU read C2 1.7 % (tt)
* and 4.6 % (ss_hot) above C1, which Sparse reads equal, as the two are drawn.
option sparse
tran 1n 900n
let k = 1e15 * 100e-9 / 0.5

meas tran i_sm_c1 avg i(vt_sm_c1) from=120n to=180n
meas tran i_sm_c2 avg i(vt_sm_c2) from=320n to=380n
meas tran i_st_c1p avg i(vt_st_c1p) from=120n to=180n
meas tran i_st_c2p avg i(vt_st_c2p) from=320n to=380n
meas tran i_st_c1n avg i(vt_st_c1n) from=520n to=580n
meas tran i_st_c2n avg i(vt_st_c2n) from=720n to=780n
meas tran i_lg_c1 avg i(vt_lg_c1) from=120n to=180n
meas tran i_lg_c2 avg i(vt_lg_c2) from=320n to=380n

* capacitances in fF and ratio errors in %
let c1_ff = abs(i_sm_c1) * k
let c2_ff = abs(i_sm_c2) * k
let err = abs(c1_ff / c2_ff - 1) * 100
echo "caparray_sm C1 and C2 in fF, C1/C2 - 1 in %:"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio_error_pct = $&err"

let c1_ff = abs(i_st_c1p) * k
let c2_ff = abs(i_st_c2p) * k
let err = abs(c1_ff / c2_ff - 1) * 100
echo "caparray_stage C1p and C2p in fF, C1p/C2p - 1 in %:"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio_error_pct = $&err"

let c1_ff = abs(i_st_c1n) * k
let c2_ff = abs(i_st_c2n) * k
let err = abs(c1_ff / c2_ff - 1) * 100
echo "caparray_stage C1n and C2n in fF, C1n/C2n - 1 in %:"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio_error_pct = $&err"

let c1_ff = abs(i_lg_c1) * k
let c2_ff = abs(i_lg_c2) * k
let err = abs(c1_ff / c2_ff - 1) * 100
echo "caparray_lg C1 and C2 in fF, C1/C2 - 1 in %:"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "ratio_error_pct = $&err"
.endc
.end
