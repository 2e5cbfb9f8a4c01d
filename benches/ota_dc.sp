* ota_dc: supply current of the OTA in its phi1 connection with the CMFB banks clocked at 10 MHz,
* then held operating points at the clocked levels for the tail, cascode and CMFB-tail margins

Vdd vdd 0 {vdd}
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vphi1 phi1 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.6n 100n)
Vphi2 phi2 0 pulse(0 {vdd} 51n 0.2n 0.2n 47.6n 100n)

xdut vdd 0 ibias vip vin vop von fop fon vcm phi1 phi2 csp csn csp csn ota

* phi1 connection: each follower onto the opposite summing node, feedforward capacitor beside it,
* C1 and C2 on each summing node with their bottom plates at the input common mode
xswfp fop vin vdd 0 swsum
xswfn fon vip vdd 0 swsum
xffp vop vin vdd 0 vdd 0 feedforward
xffn von vip vdd 0 vdd 0 feedforward
xcaps vin vcm vip vcm vin vcm vip vcm 0 caparray_stage
Cwp vop 0 0.2p
Cwn von 0 0.2p

* holds for the operating points, open during the transient
Rhip vip hip 1e15
Rhin vin hin 1e15
Rhop vop hop 1e15
Rhon von hon 1e15
Rhsp csp hsp 1e15
Rhsn csn hsn 1e15
Vhip hip 0 dc 0.2
Vhin hin 0 dc 0.2
Vhop hop 0 dc 0.9
Vhon hon 0 dc 0.9
Vhsp hsp 0 dc 1.1
Vhsn hsn 0 dc 1.1

* replicas for the operating-point readouts: kit devices on copies of the DUT's node voltages.
* The extracted OTA renumbers its devices, so the readouts probe these instead of the DUT's.
Evdd vdd_copy 0 vdd 0 1
Eibias ibias_copy 0 ibias 0 1
Evop vop_copy 0 vop 0 1
Evon von_copy 0 von 0 1
Ecsn csn_copy 0 csn 0 1
Etail tail_copy 0 xdut.tail 0 1
Etailm tailm_copy 0 xdut.tailm 0 1
Etailg tailg_copy 0 xdut.tailg 0 1
Evbpt vbpt_copy 0 xdut.vbpt 0 1
Evbnc vbnc_copy 0 xdut.vbnc 0 1
Efoldp foldp_copy 0 xdut.foldp 0 1
Efoldn foldn_copy 0 xdut.foldn 0 1
Ectp ctp_copy 0 xdut.ctp 0 1
Ectn ctn_copy 0 xdut.ctn 0 1
Ecms cms_copy 0 xdut.cms 0 1
XMtail tailm_copy tailg_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m=56
XMtailc tail_copy vbpt_copy tailm_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=80
XMncp vop_copy vbnc_copy foldp_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=16
XMncn von_copy vbnc_copy foldn_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=16
XMctp ctp_copy ibias_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=2
XMctn ctn_copy ibias_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=2
XMcsn cms_copy csn_copy ctn_copy 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
* a follower with its sink, gate at vcm: the input common mode that a zero phi1 CM error gives
XMfolp vdd_copy vcm folr 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 m=1
XMfolps folr ibias_copy 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 m=1

.control
set num_threads=1
* only the vectors that the measures read; the replicas' device figures are read from the circuit
save i(vdd) v(vip) v(vin) v(vop) v(von) v(csp) v(csn) v(xdut.vr) v(folr)
define min_margin(a, b) (a + b - abs(a - b)) / 2

* The replicas are idle through the transient, because their charge would otherwise take part
* in the time-step control and move the averages a little.
set copies = ( evdd eibias evop evon ecsn etail etailm etailg evbpt evbnc efoldp efoldn ectp ectn ecms )
foreach copy $copies
  alter $copy gain = 0
end
tran 1n 2.5u

* whole cycles once settled
meas tran idd_avg avg i(vdd) from=1.5u to=2.5u
meas tran vip_avg avg v(vip) from=1.5u to=2.5u
meas tran vin_avg avg v(vin) from=1.5u to=2.5u
meas tran vop_avg avg v(vop) from=1.5u to=2.5u
meas tran von_avg avg v(von) from=1.5u to=2.5u
meas tran csp_avg avg v(csp) from=1.5u to=2.5u
meas tran csn_avg avg v(csn) from=1.5u to=2.5u
meas tran vr_avg avg v(xdut.vr) from=1.5u to=2.5u
let idd_ua = -idd_avg * 1e6

* output common mode at the end of each phase of the last cycle
let vocm = (v(vop) + v(von)) / 2
meas tran cm_phi1_end find vocm at=2.448u
meas tran cm_phi2_end find vocm at=2.498u
let cm_error_phi1_mv = abs(cm_phi1_end - 0.9) * 1000
let cm_error_phi2_mv = abs(cm_phi2_end - 0.9) * 1000
echo "output_cm_error_phi1_mv = $&cm_error_phi1_mv"
echo "output_cm_error_phi2_mv = $&cm_error_phi2_mv"
let cm_error_worst_mv = (cm_error_phi1_mv + cm_error_phi2_mv + abs(cm_error_phi1_mv - cm_error_phi2_mv)) / 2
echo "output_cm_error_worst_mv = $&cm_error_worst_mv"
let incm = (vip_avg + vin_avg) / 2
let outcm = (vop_avg + von_avg) / 2
let outcm_error_mv = abs(outcm - 0.9) * 1000
echo "idd_ua = $&idd_ua"
echo "input_cm_v = $&incm"
echo "output_cm_v = $&outcm"
echo "output_cm_error_mv = $&outcm_error_mv"
echo "vr_v = $&vr_avg"
let steered = incm + 0.6
let sense_low = vr_avg - 0.5 / 3
let sense_high = vr_avg + 0.5 / 3
set incm = "$&incm"
set outcm = "$&outcm"
set steered = "$&steered"
set csp_avg = "$&csp_avg"
set csn_avg = "$&csn_avg"
set sense_low = "$&sense_low"
set sense_high = "$&sense_high"

* held at the clocked levels
alter rhip 1
alter rhin 1
alter rhop 1
alter rhon 1
alter rhsp 1
alter rhsn 1
alter vhip dc = $incm
alter vhin dc = $incm
alter vhop dc = $outcm
alter vhon dc = $outcm
alter vhsp dc = $csp_avg
alter vhsn dc = $csn_avg
foreach copy $copies
  alter $copy gain = 1
end
op
let tail_margin_mv = min_margin(@m.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat], @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let tail_ua = @m.xmtail.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_ua = $&tail_ua"

* fully steered each way, the on side at the input common mode
alter vhin dc = $steered
op
let tail_steered = min_margin(@m.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat], @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat])
let cascode = min_margin(@m.xmncp.msky130_fd_pr__nfet_01v8[id], @m.xmncn.msky130_fd_pr__nfet_01v8[id])
set tail_steered = "$&tail_steered"
set cascode = "$&cascode"
alter vhin dc = $incm
alter vhip dc = $steered
op
let tail_steered = min_margin($tail_steered, min_margin(@m.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat], @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]))
let cascode = min_margin($cascode, min_margin(@m.xmncp.msky130_fd_pr__nfet_01v8[id], @m.xmncn.msky130_fd_pr__nfet_01v8[id]))
let tail_margin_steered_mv = tail_steered * 1000
let cascode_min_ua = cascode * 1e6
let tail_device_mv = (@m.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let tail_cascode_mv = (@m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
echo "steered_tail_device_mv = $&tail_device_mv"
echo "steered_tail_cascode_mv = $&tail_cascode_mv"
echo "tail_margin_steered_mv = $&tail_margin_steered_mv"
echo "cascode_min_ua = $&cascode_min_ua"

* CMFB tails with one output at 0.4 V and the other at 1.4 V, sense gates on the phi2 divider
alter vhip dc = $incm
alter vhop dc = 0.4
alter vhon dc = 1.4
alter vhsp dc = $sense_low
alter vhsn dc = $sense_high
op
let ct_low = @m.xmctp.msky130_fd_pr__nfet_01v8[vds] - @m.xmctp.msky130_fd_pr__nfet_01v8[vdsat]
let ct_high = @m.xmctn.msky130_fd_pr__nfet_01v8[vds] - @m.xmctn.msky130_fd_pr__nfet_01v8[vdsat]
let cs_high = @m.xmcsn.msky130_fd_pr__nfet_01v8[vds] - @m.xmcsn.msky130_fd_pr__nfet_01v8[vdsat]
let cmtail_low_mv = ct_low * 1000
let cmtail_high_mv = ct_high * 1000
let sense_high_mv = cs_high * 1000
echo "cmfb_tail_margin_low_mv = $&cmtail_low_mv"
echo "cmfb_tail_margin_high_mv = $&cmtail_high_mv"
echo "cmfb_sense_margin_high_mv = $&sense_high_mv"

* outputs at vcm and the inputs at the followers' own level, steered each way: the cascode's
* margin with no phi1 CM error, which an input common mode higher by E lowers by E
alter vhop dc = 0.9
alter vhon dc = 0.9
alter vhsp dc = $csp_avg
alter vhsn dc = $csn_avg
op
let follower_level = v(folr)
echo "follower_level_v = $&follower_level"
let centred_steered = follower_level + 0.6
set follower = "$&follower_level"
set centred_steered = "$&centred_steered"
alter vhip dc = $follower
alter vhin dc = $centred_steered
op
let cascode_a = @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]
set cascode_a = "$&cascode_a"
alter vhip dc = $centred_steered
alter vhin dc = $follower
op
let cascode_b = @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]
let tail_cascode_centred_mv = min_margin($cascode_a, cascode_b) * 1000
echo "tail_cascode_centred_mv = $&tail_cascode_centred_mv"
.endc
