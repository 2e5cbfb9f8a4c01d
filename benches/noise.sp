* noise: input-referred noise density of the OTA at 1 MHz, open loop as in ota_ac, referred to vip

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
Vacp acp 0 dc 0 ac 1
Vacn acn 0 dc 0 ac 0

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
Etail tail_copy 0 xdut.tail 0 1
Efoldn foldn_copy 0 xdut.foldn 0 1
Evcmc vcmc_copy 0 xdut.vcmc 0 1
Evbpl vbpl_copy 0 xdut.vbpl 0 1
Eloadn loadn_copy 0 xdut.loadn 0 1
XMsinkn foldn_copy ibias_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=16
XMctrln foldn_copy vcmc_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=4.925 nf=1 m=6
XMloadn loadn_copy vbpl_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=2 W=5 nf=1 m=68

* the pair's side on foldn, its 16 fingers in one device
XMpairn foldn_copy vip_copy tail_copy tail_copy sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=16

* the simulation temperature, for the thermal estimate
Bcelsius celsius 0 v = temper

.control
set num_threads=1
* Sparse, not the sign-off options' KLU: ngspice 45 refuses a noise analysis under KLU, and
* this deck's operating points ran slower under it
option sparse
op
let target = (v(fop) + v(fon)) / 2
let outcm = (v(vop) + v(von)) / 2
let shift = outcm - target
alter vsp dc = $&shift
alter vsn dc = $&shift

* thermal sum of the pair, the fixed and controlled sinks and the PMOS loads, both halves
op
let gm1 = @m.xmpairn.msky130_fd_pr__pfet_01v8[gm]
let gmn = @m.xmsinkn.msky130_fd_pr__nfet_01v8[gm] + @m.xmctrln.msky130_fd_pr__nfet_01v8[gm]
let gmp = @m.xmloadn.msky130_fd_pr__pfet_01v8[gm]
let thermal = 2 * 4 * 1.380649e-23 * (273.15 + v(celsius)) * (2 / 3) / gm1 * (1 + (gmn + gmp) / gm1)
let thermal_nv = sqrt(thermal) * 1e9
echo "thermal_nv = $&thermal_nv"

* ngspice 45 puts the density of the deck's one noise run in plot noise2; 30 MHz is
* past the flicker corner, for the comparison with the thermal sum
noise v(vop, von) vacp lin 2 1meg 30meg
setplot noise2
let input_nv = inoise_spectrum[0] * 1e9
let input_30m_nv = inoise_spectrum[1] * 1e9
echo "input_30m_nv = $&input_30m_nv"
echo "input_nv = $&input_nv"
.endc
