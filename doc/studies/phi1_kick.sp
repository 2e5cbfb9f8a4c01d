* phi1_kick: summing-node kick at phi1 rise against the offset-storage followers

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options rshunt=1e12

* cycle 1 is Vin = -0.9 V with dn, cycle 2 is Vin = +0.9 V (p side shown, n side mirrored about 0.9 V)
.param vin1=0.45 vout1=0.5 vdac1=0.4 vin2=1.35
.param isink=5u short=0 tshort=4n tr=1n

* phases
* phi1 0 to 47 ns, phi2 50 to 97 ns, phi1 again from 100 ns. phi1e falls 1 ns
* ahead of phi1. With short=1 the summing nodes are tied for tshort from the
* second phi1 rise and the followers connect 0.5 ns after the short opens.
.param ton={100n + short*(tshort + 0.5n)}
Vdd vdd 0 1.8
Vphi1e phi1e 0 pwl(0 1.8 46n 1.8 46.2n 0 {ton} 0 {ton+0.2n} 1.8 146n 1.8 146.2n 0)
Vshort shorten 0 pwl(0 0 100n 0 100.2n {1.8*short} {100n+tshort} {1.8*short} {100n+tshort+0.2n} 0)
Vshortb shortenb 0 pwl(0 1.8 100n 1.8 100.2n {1.8-1.8*short} {100n+tshort} {1.8-1.8*short} {100n+tshort+0.2n} 1.8)

* bottom plates
Vc1p c1p 0 pwl(0 {vin1} 50n {vin1} {50n+tr} {vout1} 100n {vout1} {100n+tr} {vin2})
Vc2p c2p 0 pwl(0 {vin1} 50n {vin1} {50n+tr} {vdac1} 100n {vdac1} {100n+tr} {vin2})
Vc1n c1n 0 pwl(0 {1.8-vin1} 50n {1.8-vin1} {50n+tr} {1.8-vout1} 100n {1.8-vout1} {100n+tr} {1.8-vin2})
Vc2n c2n 0 pwl(0 {1.8-vin1} 50n {1.8-vin1} {50n+tr} {1.8-vdac1} 100n {1.8-vdac1} {100n+tr} {1.8-vin2})

* C1 and C2
.subckt mim4 top bottom
xu1 bottom top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu2 bottom top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu3 bottom top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xu4 bottom top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends
xc1p sump c1p mim4
xc2p sump c2p mim4
xc1n sumn c1n mim4
xc2n sumn c2n mim4

* offset-storage followers
* Gates are held at the settled output level. In the loop the OTA would pull
* the p-side gate down during the kick, which changes nothing there because
* that follower is already off, and would speed up the n side.
Vgate gate 0 0.9
xfp vdd gate fp 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Isp fp 0 {isink}
xfn vdd gate fn 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Isn fn 0 {isink}
xsp fp phi1e sump 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsn fn phi1e sumn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15

* summing-node short
xshn sump shorten sumn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
xshp sump shortenb sumn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15

* input pair, n-well at the common source, folding nodes held at 0.4 V
Itail vdd tail 140u
xpp drainp sump tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5
xpn drainn sumn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5
Vdp drainp fold 0
Vdn drainn fold 0
Vfold fold 0 0.4

.control
set num_threads=1
set rndseed=1

* case inputs, 5 uA followers
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran low min v(sumn) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let kick5_rise_mv = (peak - settled)*1000
let kick5_fall_mv = (low - settledn)*1000
let kick5_error_mv = (endp - settled)*1000
let kick5_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let kick5_pair_share = ip/(ip + in)
echo "kick5_settled_v = $&settled"
echo "kick5_rise_mv = $&kick5_rise_mv"
echo "kick5_fall_mv = $&kick5_fall_mv"
echo "kick5_error_mv = $&kick5_error_mv"
echo "kick5_diff_error_mv = $&kick5_diff_error_mv"
echo "kick5_pair_share = $&kick5_pair_share"

* case inputs, 15 uA followers
alterparam isink=15u
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let kick15_rise_mv = (peak - settled)*1000
let kick15_error_mv = (endp - settled)*1000
let kick15_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let kick15_pair_share = ip/(ip + in)
echo "kick15_rise_mv = $&kick15_rise_mv"
echo "kick15_error_mv = $&kick15_error_mv"
echo "kick15_diff_error_mv = $&kick15_diff_error_mv"
echo "kick15_pair_share = $&kick15_pair_share"

* case inputs, 20 uA followers
alterparam isink=20u
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let kick20_rise_mv = (peak - settled)*1000
let kick20_error_mv = (endp - settled)*1000
let kick20_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let kick20_pair_share = ip/(ip + in)
echo "kick20_rise_mv = $&kick20_rise_mv"
echo "kick20_error_mv = $&kick20_error_mv"
echo "kick20_diff_error_mv = $&kick20_diff_error_mv"
echo "kick20_pair_share = $&kick20_pair_share"

* worst x2 bench kick, a = -200 mV then +200 mV with dz, 5 uA followers
alterparam isink=5u
alterparam vin1=0.7
alterparam vout1=0.5
alterparam vdac1=0.9
alterparam vin2=1.1
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let x2kick5_rise_mv = (peak - settled)*1000
let x2kick5_error_mv = (endp - settled)*1000
let x2kick5_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let x2kick5_pair_share = ip/(ip + in)
echo "x2kick5_rise_mv = $&x2kick5_rise_mv"
echo "x2kick5_error_mv = $&x2kick5_error_mv"
echo "x2kick5_diff_error_mv = $&x2kick5_diff_error_mv"
echo "x2kick5_pair_share = $&x2kick5_pair_share"

* worst x2 bench kick, 15 uA followers
alterparam isink=15u
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let x2kick15_rise_mv = (peak - settled)*1000
let x2kick15_error_mv = (endp - settled)*1000
let x2kick15_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let x2kick15_pair_share = ip/(ip + in)
echo "x2kick15_rise_mv = $&x2kick15_rise_mv"
echo "x2kick15_error_mv = $&x2kick15_error_mv"
echo "x2kick15_diff_error_mv = $&x2kick15_diff_error_mv"
echo "x2kick15_pair_share = $&x2kick15_pair_share"

* case inputs, summing nodes shorted first, 5 uA followers
alterparam isink=5u
alterparam vin1=0.45
alterparam vout1=0.5
alterparam vdac1=0.4
alterparam vin2=1.35
alterparam short=1
reset
tran 0.02n 147n
meas tran settled find v(sump) at=45.9n
meas tran settledn find v(sumn) at=45.9n
meas tran peak max v(sump) from=100n to=146n
meas tran low min v(sumn) from=100n to=146n
meas tran endp find v(sump) at=145.9n
meas tran endn find v(sumn) at=145.9n
meas tran ip find i(Vdp) at=145.9n
meas tran in find i(Vdn) at=145.9n
let short5_rise_mv = (peak - settled)*1000
let short5_fall_mv = (low - settledn)*1000
let short5_error_mv = (endp - settled)*1000
let short5_diff_error_mv = ((endp - endn) - (settled - settledn))*1000
let short5_pair_share = ip/(ip + in)
echo "short5_rise_mv = $&short5_rise_mv"
echo "short5_fall_mv = $&short5_fall_mv"
echo "short5_error_mv = $&short5_error_mv"
echo "short5_diff_error_mv = $&short5_diff_error_mv"
echo "short5_pair_share = $&short5_pair_share"
.endc
.end
