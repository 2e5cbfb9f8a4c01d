* caps_mc: C1p/C2p - 1 of caparray_stage for one mismatch sample, signed
* Every top plate sits at vdd/2 behind its own 0 V source, and the bottom plates ramp up by
* 0.5 V in 100 ns one after another (C1p, C2p, C1n, C2n); C = I * 100 ns / 0.5 V during
* each ramp. C1n/C2n - 1 is printed beside it under its own name.

Vmid mid 0 {vdd/2}
Vt_c1n mid t_c1n dc 0
Vt_c1p mid t_c1p dc 0
Vt_c2n mid t_c2n dc 0
Vt_c2p mid t_c2p dc 0
Vb_c1n b_c1n 0 pwl(0 {vdd/2} 500n {vdd/2} 600n {vdd/2 + 0.5})
Vb_c1p b_c1p 0 pwl(0 {vdd/2} 100n {vdd/2} 200n {vdd/2 + 0.5})
Vb_c2n b_c2n 0 pwl(0 {vdd/2} 700n {vdd/2} 800n {vdd/2 + 0.5})
Vb_c2p b_c2p 0 pwl(0 {vdd/2} 300n {vdd/2} 400n {vdd/2 + 0.5})
xstage t_c1n b_c1n t_c1p b_c1p t_c2n b_c2n t_c2p b_c2p 0 caparray_stage

.control
set num_threads=1
tran 1n 900n
meas tran i_c1p avg i(vt_c1p) from=120n to=180n
meas tran i_c2p avg i(vt_c2p) from=320n to=380n
meas tran i_c1n avg i(vt_c1n) from=520n to=580n
meas tran i_c2n avg i(vt_c2n) from=720n to=780n
let err = (i_c1p / i_c2p - 1) * 100
let err_n = (i_c1n / i_c2n - 1) * 100
echo "caparray_stage C1p/C2p - 1 and C1n/C2n - 1 in %, this sample:"
echo "ratio_error_pct = $&err"
echo "ratio_error_n_pct = $&err_n"
.endc
.end
