* fsloop: the phi1 offset-storage loop without CL. Each follower drives the opposite summing node
* through its switch, with the 0.75 pF feedforward capacitor and its two switches beside it, C1 and C2
* on the summing nodes. Differential loop gain by a Tian probe at the OTA inputs, then the case 1 kick.

Vdd vdd 0 dc {vdd}
Ibiasa 0 ibiasa dc 10u
Ibiasb 0 ibiasb dc 10u
Vcm vcm 0 dc 0.9
Vhigh high 0 dc {vdd}
Vlow low 0 dc 0

* loop-gain copy, phi1e closed
xa vdd 0 ibiasa aip ain aop aon afp afn vcm high low acsp acsn acbp acbn ota
Basp acsp 0 v = v(xa.vr) + (v(aop) - v(vcm)) / 16
Basn acsn 0 v = v(xa.vr) + (v(aon) - v(vcm)) / 16
xasp afp asn high 0 swsum
xasn afn asp high 0 swsum
xafp aop asn high low vdd 0 feedforward
xafn aon asp high low vdd 0 feedforward
xacaps asn vcm asp vcm asn vcm asp vcm 0 caparray_stage
Cwap aop 0 0.2p
Cwan aon 0 0.2p

* probes between each summing node (x) and its OTA input (y)
Vzp aip asp dc 0 ac 1
Vzn ain asn dc 0 ac -1
Izp 0 aip dc 0 ac 0
Izn 0 ain dc 0 ac 0

* kick copy: the stage's phi1 entry after a cycle at Vin = -0.9 V with dn, sampling Vin = +0.9 V
xb vdd 0 ibiasb bip bin bop bon bfp bfn vcm high low bcsp bcsn bcbp bcbn ota
Bbsp bcsp 0 v = v(xb.vr) + (v(bop) - v(vcm)) / 16
Bbsn bcsn 0 v = v(xb.vr) + (v(bon) - v(vcm)) / 16
xbsp bfp bin e 0 swsum
xbsn bfn bip e 0 swsum
xbfp bop bin e e_b vdd 0 feedforward
xbfn bon bip e e_b vdd 0 feedforward
xbshort bip bin short 0 swsum
xbcaps bin c1n bip c1p bin c2n bip c2p 0 caparray_stage
Cwbp bop 0 0.2p
Cwbn bon 0 0.2p
Ve e 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 17.5n 0 17.7n {vdd})
Veb e_b 0 pwl(0 0 10n 0 10.2n {vdd} 17.5n {vdd} 17.7n 0)
Vshort short 0 pwl(0 0 12.5n 0 12.7n {vdd} 16.3n {vdd} 16.5n 0)
Vc1p c1p 0 pwl(0 0.5 12n 0.5 12.2n 1.35)
Vc2p c2p 0 pwl(0 0.4 12n 0.4 12.2n 1.35)
Vc1n c1n 0 pwl(0 1.3 12n 1.3 12.2n 0.45)
Vc2n c2n 0 pwl(0 1.4 12n 1.4 12.2n 0.45)

.nodeset v(aop)=0.9 v(aon)=0.9 v(bop)=0.9 v(bon)=0.9 v(xa.vr)=1.17 v(xb.vr)=1.17

.control
set num_threads=1
* only the vectors that the measures read
save v(asp) v(asn) v(aip) v(ain) i(vzp) i(vzn) v(bip) v(bin)

* voltage injection, then current injection, differential
ac dec 20 10k 10g
let tv = -(v(asp) - v(asn)) / (v(aip) - v(ain))
set injected = $curplot
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 1
alter izn ac = -1
ac dec 20 10k 10g
let ix = -i(vzp) + i(vzn)
let iy = 2 - i(vzp) + i(vzn)
let ti = -ix / iy
let tv = {$injected}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let g = mag(t)
let ph = 180 / pi * cph(t)
meas ac crossover when g=1
meas ac phase_cross find ph when g=1
meas ac low_gain find g at=10k
let pm_deg = 180 + phase_cross
let crossover_mhz = crossover / 1e6
let low_gain_db = 20 * log10(low_gain)
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "low_gain_db = $&low_gain_db"

* case 1 kick: distance of the summing nodes from their final level at the end of phi1. The
* truncation-error control is tightened (trtol 1 for the default 7) so that the step can grow to
* 0.2 ns away from the edges and the kick still reads within 0.1 mV of a fixed 0.1 ns step.
option trtol=1
tran 0.1n 100n 0 0.2n
meas tran p_end find v(bip) at=59n
meas tran n_end find v(bin) at=59n
meas tran p_final find v(bip) at=95n
meas tran n_final find v(bin) at=95n
meas tran p_peak max v(bip) from=12n to=59n
let dp = abs(p_end - p_final)
let dn = abs(n_end - n_final)
let settle_error_mv = (dp + dn + abs(dp - dn)) / 2 * 1000
let kick_peak_mv = (p_peak - p_final) * 1000
echo "settle_error_mv = $&settle_error_mv"
echo "kick_peak_mv = $&kick_peak_mv"
.endc
