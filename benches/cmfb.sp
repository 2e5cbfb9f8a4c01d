* cmfb: common-mode loop gain by a Tian probe in the sense path (bank bus to pair gate), in phi2 with
* the amplify-phase load and in phi1 with 0.2 pF a side and no CL; mirror pole against the crossover,
* and the control-current slope with the outputs at +/-0.4 V against its zero-signal slope

Vdd vdd 0 dc {vdd}
Ibiasa 0 ibiasa dc 10u
Ibiasb 0 ibiasb dc 10u
Ibiasc 0 ibiasc dc 10u
Vcm vcm 0 dc 0.9
Vhigh high 0 dc {vdd}
Vlow low 0 dc 0

* phi2 copy: bank b senses, CL and C1 in series with C2 on each output
xa vdd 0 ibiasa aip ain aop aon afp afn vcm low high aysp aysn axsp axsn ota
XCLap aop 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLan aon 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xcapsa asn aon asp aop asn vcm asp vcm 0 caparray_stage
Cgap asp 0 0.24p
Cgan asn 0 0.24p

* phi1 copy: bank a senses, 0.2 pF a side
xb vdd 0 ibiasb bip bin bop bon bfp bfn vcm high low bysp bysn bxsp bxsn ota
Cwbp bop 0 0.2p
Cwbn bon 0 0.2p

* probes: voltage from the bank bus (x) to the pair gate (y), current into the gate
Vzap aysp axsp dc 0 ac 1
Vzan aysn axsn dc 0 ac 1
Izap 0 aysp dc 0 ac 0
Izan 0 aysn dc 0 ac 0
Vzbp bysp bxsp dc 0 ac 1
Vzbn bysn bxsn dc 0 ac 1
Izbp 0 bysp dc 0 ac 0
Izbn 0 bysn dc 0 ac 0

* DC levels: the gates through inductors at their clocked level, the outputs through inductors
* to the opposite inputs shifted down by 0.66 V, near the followers' drop; neither path is there at AC
Basp adsp 0 v = v(vrc) + (v(aop) - v(vcm)) / 3
Basn adsn 0 v = v(vrc) + (v(aon) - v(vcm)) / 3
Lasp adsp aysp 1e9
Lasn adsn aysn 1e9
Bbsp bdsp 0 v = v(vrc) + (v(bop) - v(vcm)) / 16
Bbsn bdsn 0 v = v(vrc) + (v(bon) - v(vcm)) / 16

* the refresh level, copied from the slope copy, whose sense gates are held by sources
Vrc vrc 0 dc 1.17
Lbsp bdsp bysp 1e9
Lbsn bdsn bysn 1e9
Lafp aop alp 1e9
Vasp alp ain dc 0.66
Lafn aon aln 1e9
Vasn aln aip dc 0.66
Lbfp bop blp 1e9
Vbsp blp bin dc 0.66
Lbfn bon bln 1e9
Vbsn bln bip dc 0.66
Caip aip 0 1
Cain ain 0 1
Cbip bip 0 1
Cbin bin 0 1

* slope copy: outputs and sense gates held, phi2 bank
xc vdd 0 ibiasc cip cin cop con cfp cfn vcm low high csp csn cxp cxn ota
Vcip cip 0 dc 0.24
Vcin cin 0 dc 0.24
Vcop cop 0 dc 0.9
Vcon con 0 dc 0.9
Vcsp csp 0 dc 1.1
Vcsn csn 0 dc 1.1

* replicas of the slope copy's controlled sinks: kit devices on copies of its node voltages.
* The extracted OTA renumbers its devices, so the slope lines probe these instead of xc's.
Efoldp foldp_copy 0 xc.foldp 0 1
Efoldn foldn_copy 0 xc.foldn 0 1
Evcmc vcmc_copy 0 xc.vcmc 0 1
XMctrlp foldp_copy vcmc_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=4.925 nf=1 m=6
XMctrln foldn_copy vcmc_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=4.925 nf=1 m=6

.nodeset v(aop)=0.9 v(aon)=0.9 v(bop)=0.9 v(bon)=0.9 v(aip)=0.24 v(ain)=0.24 v(bip)=0.24 v(bin)=0.24
.nodeset v(xa.vr)=1.17 v(xb.vr)=1.17 v(xc.vr)=1.17 v(aysp)=1.17 v(aysn)=1.17 v(bysp)=1.17 v(bysn)=1.17

.control
set num_threads=1
* Sparse, not the sign-off options' KLU, which took 15 to 45 % longer over this deck
option sparse
op
let vr_c = v(xc.vr)
set vr_c = "$&vr_c"
alter vrc dc = $vr_c

* voltage injection, in common on both sides
ac dec 20 10k 10g
let vx = v(axsp) + v(axsn)
let vy = v(aysp) + v(aysn)
let tva = -vx / vy
* both sense gates: the drawn halves differ slightly, so one side alone picks up a differential part
let mirror = 2 * v(xa.vcmc) / (v(aysp) + v(aysn))
let vx = v(bxsp) + v(bxsn)
let vy = v(bysp) + v(bysn)
let tvb = -vx / vy
let fraction = mag(v(axsp) / v(aop))
let fraction_phi2 = fraction[0]
let fraction = mag(v(bxsp) / v(bop))
let fraction_phi1 = fraction[0]
set fraction_phi2 = "$&fraction_phi2"
set fraction_phi1 = "$&fraction_phi1"
echo "divider_phi2 = $fraction_phi2"
echo "divider_phi1 = $fraction_phi1"
set injected = $curplot

* current injection
alter vzap ac = 0
alter vzan ac = 0
alter vzbp ac = 0
alter vzbn ac = 0
alter izap ac = 1
alter izan ac = 1
alter izbp ac = 1
alter izbn ac = 1
ac dec 20 10k 10g
let ix = -i(vzap) - i(vzan)
let iy = 2 - i(vzap) - i(vzan)
let tia = -ix / iy
let ix = -i(vzbp) - i(vzbn)
let iy = 2 - i(vzbp) - i(vzbn)
let tib = -ix / iy
let tva = {$injected}.tva
let tvb = {$injected}.tvb
let mirror = mag({$injected}.mirror)
let ta = (tva * tia - 1) / (tva + tia + 2)
let tb = (tvb * tib - 1) / (tvb + tib + 2)
let ga = mag(ta)
let gb = mag(tb)
let pha = 180 / pi * cph(ta)
let phb = 180 / pi * cph(tb)

meas ac cross_phi2 when ga=1
meas ac phase_phi2 find pha when ga=1
meas ac cross_phi1 when gb=1
meas ac phase_phi1 find phb when gb=1

* cph can gain a whole turn where the drawn loop passes close to a zero; the phase at
* crossover is taken in (-360, 0]
let phase_phi2 = phase_phi2 - 360 * ceil(phase_phi2 / 360)
let phase_phi1 = phase_phi1 - 360 * ceil(phase_phi1 / 360)
meas ac mirror_low find mirror at=10k
let mirror_3db = mirror_low / sqrt(2)
meas ac mirror_pole when mirror=$&mirror_3db
let pm_phi2_deg = 180 + phase_phi2
let pm_phi1_deg = 180 + phase_phi1
let pm_deg = (pm_phi1_deg + pm_phi2_deg - abs(pm_phi1_deg - pm_phi2_deg)) / 2
let crossover_phi2_mhz = cross_phi2 / 1e6
let crossover_phi1_mhz = cross_phi1 / 1e6
let mirror_pole_mhz = mirror_pole / 1e6
let pole_ratio_phi2 = mirror_pole / cross_phi2
let pole_ratio_phi1 = mirror_pole / cross_phi1
let pole_ratio = (pole_ratio_phi1 + pole_ratio_phi2 - abs(pole_ratio_phi1 - pole_ratio_phi2)) / 2
meas ac dc_gain_phi2 find ga at=10k
echo "pm_deg = $&pm_deg"
echo "pm_phi2_deg = $&pm_phi2_deg"
echo "pm_phi1_deg = $&pm_phi1_deg"
echo "crossover_phi2_mhz = $&crossover_phi2_mhz"
echo "crossover_phi1_mhz = $&crossover_phi1_mhz"
echo "mirror_pole_mhz = $&mirror_pole_mhz"
echo "pole_ratio = $&pole_ratio"

* control-current slope: sense gates 5 mV apart in common, at zero signal and at +/-0.4 V a side
* seen through the phi2 divider as measured above
let d = 0.4 * $fraction_phi2
let up = $vr_c + 0.005
let down = $vr_c - 0.005
let up_p = $vr_c + d + 0.005
let down_p = $vr_c + d - 0.005
let up_n = $vr_c - d + 0.005
let down_n = $vr_c - d - 0.005
set up = "$&up"
set down = "$&down"
set up_p = "$&up_p"
set down_p = "$&down_p"
set up_n = "$&up_n"
set down_n = "$&down_n"
alter vcsp dc = $up
alter vcsn dc = $up
op
let ctrl = @m.xmctrlp.msky130_fd_pr__nfet_01v8[id] + @m.xmctrln.msky130_fd_pr__nfet_01v8[id]
set ctrl_up = "$&ctrl"
alter vcsp dc = $down
alter vcsn dc = $down
op
let ctrl = @m.xmctrlp.msky130_fd_pr__nfet_01v8[id] + @m.xmctrln.msky130_fd_pr__nfet_01v8[id]
let slope_zero = ($ctrl_up - ctrl) / 0.01
set slope_zero = "$&slope_zero"
alter vcop dc = 1.3
alter vcon dc = 0.5
alter vcsp dc = $up_p
alter vcsn dc = $up_n
op
let ctrl = @m.xmctrlp.msky130_fd_pr__nfet_01v8[id] + @m.xmctrln.msky130_fd_pr__nfet_01v8[id]
set ctrl_up = "$&ctrl"
alter vcsp dc = $down_p
alter vcsn dc = $down_n
op
let ctrl = @m.xmctrlp.msky130_fd_pr__nfet_01v8[id] + @m.xmctrln.msky130_fd_pr__nfet_01v8[id]
let slope_signal = ($ctrl_up - ctrl) / 0.01
let slope_ratio = slope_signal / $slope_zero
let slope_zero_us = $slope_zero * 1e6
echo "slope_zero_us = $&slope_zero_us"
echo "slope_ratio = $&slope_ratio"
.endc
