* slew: the thesis' 0.9 V step (100 mV to 1 V) as a differential input step of the OTA in inverting
* unity gain (C2 in, C1 back), 1 pF of MiM on each output, rising and falling differential slew

Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vphi1 phi1 0 dc 0
Vphi2 phi2 0 dc {vdd}

xdut vdd 0 ibias vip vin vop von fop fon vcm phi1 phi2 csp csn cbp cbn ota

* sense gates at the refresh level plus a third of each output's excursion
Bsp csp 0 v = v(xdut.vr) + (v(vop) - v(vcm)) / 3
Bsn csn 0 v = v(xdut.vr) + (v(von) - v(vcm)) / 3

* input step on the C2 bottom plates, C1 from each output back to its summing node
Vstp stp 0 pwl(0 0.675 100n 0.675 100.1n 1.125 200n 1.125 200.1n 0.675)
Vstn stn 0 pwl(0 1.125 100n 1.125 100.1n 0.675 200n 0.675 200.1n 1.125)
xcaps vin vop vip von vin stp vip stn 0 caparray_stage

* DC level of the summing nodes from the followers, far below the step's time scale
Rdcp fop vin 1g
Rdcn fon vip 1g

XCLp vop 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLn von 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

.nodeset v(vop)=0.9 v(von)=0.9 v(vip)=0.24 v(vin)=0.24 v(xdut.vr)=1.17

.control
set num_threads=1
* only the vectors that the measures read
save v(vop) v(von) i(vdd)
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
set idd_ua = "$&idd_ua"

tran 0.1n 300n
let vod = v(vop) - v(von)
meas tran vod_before find vod at=95n
meas tran vod_low find vod at=195n
meas tran vod_after find vod at=295n

* falling edge, 20 to 80 % of the swing
let step = vod_before - vod_low
let f20 = vod_before - 0.2 * step
let f80 = vod_before - 0.8 * step
meas tran tf20 when vod=$&f20 fall=1 from=100n to=200n
meas tran tf80 when vod=$&f80 fall=1 from=100n to=200n
let fall_v_per_us = 0.6 * step / (tf80 - tf20) / 1e6

* rising edge back
let r20 = vod_low + 0.2 * (vod_after - vod_low)
let r80 = vod_low + 0.8 * (vod_after - vod_low)
meas tran tr20 when vod=$&r20 rise=1 from=200n to=300n
meas tran tr80 when vod=$&r80 rise=1 from=200n to=300n
let rise_v_per_us = 0.6 * (vod_after - vod_low) / (tr80 - tr20) / 1e6

* steepest slope of each edge past the step's own feedthrough, for the comparison with
* current over capacitance
let dvod = deriv(vod)
meas tran fall_peak min dvod from=102n to=198n
meas tran rise_peak max dvod from=202n to=298n
let fall_peak_v_per_us = -fall_peak / 1e6
let rise_peak_v_per_us = rise_peak / 1e6
echo "fall_peak_v_per_us = $&fall_peak_v_per_us"
echo "rise_peak_v_per_us = $&rise_peak_v_per_us"

let slowest = (rise_v_per_us + fall_v_per_us - abs(rise_v_per_us - fall_v_per_us)) / 2
let fom2 = slowest * 1.0 / ($idd_ua / 1000)
let step_v = step
echo "step_v = $&step_v"
echo "rise_v_per_us = $&rise_v_per_us"
echo "fall_v_per_us = $&fall_v_per_us"
echo "fom2 = $&fom2"
.endc
