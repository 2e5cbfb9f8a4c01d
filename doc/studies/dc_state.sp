* dc_state: capacitive CMFB sense gate and bootstrapped switch gate, op against clocked

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options rshunt=1e12

* phases
* The deck starts in phi2 so that op sees the static amplify phase, as a DC
* bench would. phi2 0 to 47 ns, phi1 50 to 97 ns, period 100 ns.
Vdd vdd 0 1.8
Vphi2 phi2 0 pulse(0 1.8 -0.2n 0.2n 0.2n 46.8n 100n)
Vphi1 phi1 0 pulse(0 1.8 49.8n 0.2n 0.2n 46.8n 100n)
Vphi1b phi1b 0 pulse(1.8 0 49.8n 0.2n 0.2n 46.8n 100n)

* outputs settled at the common mode
Voutp voutp 0 0.9
Voutn voutn 0 0.9
Vref senseref 0 0.95

* CMFB divider bank, sensing in phi2, refreshed in phi1
* One unit from each output and four to ground give the 1/3 ratio.
xcsp voutp sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsn voutn sense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcg sense 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=4
xrn sense phi1 senseref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xrp sense phi1b senseref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* CMFB-controlled sink, drain on a folding node held at 0.5 V
xsink fold sense 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2
Vfold fold 0 0.5

* bootstrapped C1 switch, closed in phi2
* The booster switches are ideal and leak far less than rshunt, so in op the
* boosted gate sits wherever rshunt puts it.
.model boostswitch sw vt=0.9 vh=0 ron=100 roff=1e15
Cboost boosttop boostbottom 0.5p
Stop boosttop vdd phi1 0 boostswitch
Sbottom boostbottom 0 phi1 0 boostswitch
Sdrive boostbottom swa phi2 0 boostswitch
Sgate boosttop boostgate phi2 0 boostswitch
Soff boostgate 0 phi1 0 boostswitch
xswitch swa boostgate swb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
* 1 mV across the switch, split evenly so that the rshunt currents of both ends cancel
Va swa 0 0.9005
Vb swb 0 0.8995

.control
set num_threads=1
set rndseed=1

* static amplify phase
op
let op_sense_v = v(sense)
let op_sink_ua = -i(Vfold)*1e6
let op_boost_gate_v = v(boostgate)
let op_switch_kohm = 1e-3/((i(Vb) - i(Va))/2)/1e3
echo "op_sense_v = $&op_sense_v"
echo "op_sink_ua = $&op_sink_ua"
echo "op_boost_gate_v = $&op_boost_gate_v"
echo "op_switch_kohm = $&op_switch_kohm"

* clocked, four cycles from the same start
tran 0.05n 400n
meas tran sense find v(sense) at=346n
meas tran sink find i(Vfold) at=346n
meas tran sinkavg avg i(Vfold) from=200n to=300n
meas tran gate find v(boostgate) at=346n
meas tran ia find i(Va) at=346n
meas tran ib find i(Vb) at=346n
let clocked_sense_v = sense
let clocked_sink_ua = -sink*1e6
let clocked_sink_avg_ua = -sinkavg*1e6
let clocked_boost_gate_v = gate
let clocked_switch_kohm = 1e-3/((ib - ia)/2)/1e3
echo "clocked_sense_v = $&clocked_sense_v"
echo "clocked_sink_ua = $&clocked_sink_ua"
echo "clocked_sink_avg_ua = $&clocked_sink_avg_ua"
echo "clocked_boost_gate_v = $&clocked_boost_gate_v"
echo "clocked_switch_kohm = $&clocked_switch_kohm"
.endc
.end
