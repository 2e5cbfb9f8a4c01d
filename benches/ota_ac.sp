* ota_ac: open-loop differential gain, unity-gain frequency and phase margin with the amplify-phase
* load, CMRR and PSRR at 1 kHz, with the pair at its real input common mode and the CMFB sense gates
* following the outputs through the phi2 divider

Vdd vdd 0 dc {vdd} ac 0
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vphi1 phi1 0 dc 0
Vphi2 phi2 0 dc {vdd}

xdut vdd 0 ibias vip vin vop von fop fon vcm phi1 phi2 csp csn cbp cbn ota

* sense gates at the refresh level plus a third of each output's excursion
Bsp csp 0 v = v(xdut.vr) + (v(vop) - v(vcm)) / 3
Bsn csn 0 v = v(xdut.vr) + (v(von) - v(vcm)) / 3

* DC feedback only, each output to the opposite input, shifted down to the input common mode
Lfp vop lvp 1e9
Vsp lvp vin dc 0.7
Lfn von lvn 1e9
Vsn lvn vip dc 0.7

.nodeset v(vop)=0.9 v(von)=0.9 v(vip)=0.2 v(vin)=0.2 v(xdut.vr)=1.17

* AC drive of the inputs
Cip vip acp 1
Cin vin acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5

* amplify-phase load: CL, and C1 in series with C2 and the other OTA's input to ground
XCLp vop 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLn von 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
xcaps sumn von sump vop sumn vcm sump vcm 0 caparray_stage
Cgp sump 0 0.24p
Cgn sumn 0 0.24p

* replicas for the operating-point readouts: kit devices on copies of the DUT's node voltages.
* The extracted OTA renumbers its devices, so the readouts probe these instead of the DUT's.
Evdd vdd_copy 0 vdd 0 1
Eibias ibias_copy 0 ibias 0 1
Evip vip_copy 0 vip 0 1
Evon von_copy 0 von 0 1
Etail tail_copy 0 xdut.tail 0 1
Etailm tailm_copy 0 xdut.tailm 0 1
Etailg tailg_copy 0 xdut.tailg 0 1
Efoldn foldn_copy 0 xdut.foldn 0 1
Evcmc vcmc_copy 0 xdut.vcmc 0 1
Evbnc vbnc_copy 0 xdut.vbnc 0 1
Evbpc vbpc_copy 0 xdut.vbpc 0 1
Evbpl vbpl_copy 0 xdut.vbpl 0 1
Eloadn loadn_copy 0 xdut.loadn 0 1
XMtail tailm_copy tailg_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m=56
XMsinkn foldn_copy ibias_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=16
XMctrln foldn_copy vcmc_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=4.925 nf=1 m=6
XMncn von_copy vbnc_copy foldn_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=16
XMpcn von_copy vbpc_copy loadn_copy vdd_copy sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 m=68
XMloadn loadn_copy vbpl_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 m=68

* the pair's side on foldn, its 16 fingers in one device
XMpairn foldn_copy vip_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=16

.control
set num_threads=1
* Sparse, not the sign-off options' KLU, which took about twice as long over this deck's
* operating points and AC sweeps
option sparse

* input common mode: the followers' level with the outputs at their common mode
op
let target = (v(fop) + v(fon)) / 2
let outcm = (v(vop) + v(von)) / 2
let shift = outcm - target
alter vsp dc = $&shift
alter vsn dc = $&shift
op
let target = (v(fop) + v(fon)) / 2
let incm = (v(vip) + v(vin)) / 2
let incm_error_mv = abs(incm - target) * 1000
let tail_ua = @m.xmtail.msky130_fd_pr__pfet_01v8[id] * 1e6
let idd_ua = -i(vdd) * 1e6

* gm times Rout of one half from the operating point
let gm1 = @m.xmpairn.msky130_fd_pr__pfet_01v8[gm]
let gds1 = @m.xmpairn.msky130_fd_pr__pfet_01v8[gds]
let rfold = 1 / (@m.xmsinkn.msky130_fd_pr__nfet_01v8[gds] + @m.xmctrln.msky130_fd_pr__nfet_01v8[gds] + gds1)
let gmc = @m.xmncn.msky130_fd_pr__nfet_01v8[gm] + @m.xmncn.msky130_fd_pr__nfet_01v8[gmbs]
let rcn = 1 / @m.xmncn.msky130_fd_pr__nfet_01v8[gds]
let down = gmc * rcn * rfold + rcn + rfold
let gmp = @m.xmpcn.msky130_fd_pr__pfet_01v8[gm] + @m.xmpcn.msky130_fd_pr__pfet_01v8[gmbs]
let rcp = 1 / @m.xmpcn.msky130_fd_pr__pfet_01v8[gds]
let rload = 1 / @m.xmloadn.msky130_fd_pr__pfet_01v8[gds]
let up = gmp * rcp * rload + rcp + rload
let rout = down * up / (down + up)
let share = rfold / (rfold + 1 / gmc)
let model_db = 20 * log10(gm1 * share * rout)
let gm1_us = gm1 * 1e6
echo "gain_model_db = $&model_db"
echo "idd_ua = $&idd_ua"
echo "tail_ua = $&tail_ua"
echo "input_cm_v = $&incm"
echo "input_cm_target_v = $&target"
echo "input_cm_error_mv = $&incm_error_mv"
let gm1_us = gm1 * 1e6
echo "gm_pair_us = $&gm1_us"
set model_db = "$&model_db"
set idd_ua = "$&idd_ua"

* differential gain
ac dec 20 1 10g
let adm = (v(vop) - v(von)) / (v(vip) - v(vin))
let gain = mag(adm)
let phase = 180 / pi * cph(adm)
meas ac gain_1hz find gain at=1
meas ac adm_1k find gain at=1k
meas ac ugf_hz when gain=1
meas ac phase_ugf find phase when gain=1
let gain_db = 20 * log10(gain_1hz)
let pm_deg = 180 + phase_ugf
let model_error_db = abs(gain_db - $model_db)
let ugf_mhz = ugf_hz / 1e6
let fom1 = ugf_mhz * 1.0 / ($idd_ua / 1000)
set bode = $curplot
set adm_1k = "$&adm_1k"
echo "gain_db = $&gain_db"
echo "gain_model_error_db = $&model_error_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "fom1 = $&fom1"

* common-mode gain: both inputs together
alter vacn ac = 0.5
ac lin 1 1k 1k
let acm = mag((v(vop) + v(von)) / 2 / ((v(vip) + v(vin)) / 2))
let acm_dm = mag((v(vop) - v(von)) / ((v(vip) + v(vin)) / 2))
let cmrr_db = 20 * log10($adm_1k / acm)
echo "cmrr_db = $&cmrr_db"
echo "cm_to_dm = $&acm_dm"

* supply gain: inputs quiet, VDD moves
alter vacp ac = 0
alter vacn ac = 0
alter vdd ac = 1
ac lin 1 1k 1k
let add = mag((v(vop) + v(von)) / 2)
let add_dm = mag(v(vop) - v(von))
let psrr_db = 20 * log10($adm_1k / add)
echo "psrr_db = $&psrr_db"
echo "supply_to_dm = $&add_dm"

* the same two gains again from operating points 10 mV apart, as a second simulation
alter vdd ac = 0
op
let vocm0 = (v(vop) + v(von)) / 2
let vdd_up = v(vdd) + 0.01
set vocm0 = "$&vocm0"
set vdd_up = "$&vdd_up"
alter vdd dc = $vdd_up
op
let psrr_dc_db = 20 * log10($adm_1k / abs(((v(vop) + v(von)) / 2 - $vocm0) / 0.01))
echo "psrr_dc_db = $&psrr_dc_db"

* Bode plot, kept in the run folder
setplot $bode
set hcopydevtype = svg
set color0 = white
set color1 = black
set color2 = blue
set color3 = red
hardcopy bode.svg db(adm) phase
.endc
