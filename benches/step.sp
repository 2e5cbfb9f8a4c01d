* step: the 400 mV differential output step (a = 100 mV, dz) with a long phi2, time from phi2 rise to the last entry into the 1% band

Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vrefp refp 0 dc 1.4
Vrefn refn 0 dc 0.4
Vdp dp 0 dc 0
Vdz dz 0 dc {vdd}
Vdn dn 0 dc 0

* A normal 10 MHz cycle at a = -100 mV, then the step cycle, whose phi2 is held for 250 ns. As in the
* x2 bench the run starts inside the first phi1 with phi2 also high in the operating point.
Vphi1 phi1 0 pwl(0 {vdd} 48.8n {vdd} 49n 0 101n 0 101.2n {vdd} 148.8n {vdd} 149n 0)
Vphi1e phi1e 0 pwl(0 {vdd} 47.6n {vdd} 47.8n 0 106n 0 106.2n {vdd} 147.6n {vdd} 147.8n 0)
Vphi2 phi2 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0 51n 0 51.2n {vdd} 98.8n {vdd} 99n 0 151n 0 151.2n {vdd} 401n {vdd} 401.2n 0)
Vinp vinp 0 pwl(0 0.8 75n 0.8 76n 1.0)
Vinn vinn 0 pwl(0 1.0 75n 1.0 76n 0.8)

xdut vdd 0 ibias vinp vinn voutp voutn refp refn vcm phi1 phi1e phi2 dp dz dn mdac

* the next stage's sampling capacitor, as in the x2 bench: precharged in phi1 to the far end of the
* range, joined in phi2 through an nfet whose gate rises over 2 ns to 1.5 V above the output
.model swload sw vt=0.9 vh=0.1 ron=100 roff=1e12
Vload load 0 pwl(0 0 51n 0 53n 1 98.8n 1 99n 0 151n 0 153n 1 401n 1 401.2n 0)
Bglp glp 0 v = (v(voutp) + 1.5) * v(load)
Bgln gln 0 v = (v(voutn) + 1.5) * v(load)
XSlp voutp glp clp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
XSln voutn gln cln 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
Sprp clp prep phi1 0 swload
Sprn cln pren phi1 0 swload
XCLp clp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLn cln 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
Vprep prep 0 pwl(0 1.4 75n 1.4 76n 0.4)
Vpren pren 0 pwl(0 0.4 75n 0.4 76n 1.4)

* replicas of the NMOS cascodes on copies of their node voltages, for the least cascode current
Evop vop_copy 0 voutp 0 1
Evon von_copy 0 voutn 0 1
Evbnc vbnc_copy 0 xdut.xota.vbnc 0 1
Efoldp foldp_copy 0 xdut.xota.foldp 0 1
Efoldn foldn_copy 0 xdut.xota.foldn 0 1
Vcasp vop_copy casp 0
Vcasn von_copy casn 0
XMncp casp vbnc_copy foldp_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=16
XMncn casn vbnc_copy foldn_copy 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=16

.nodeset v(voutp)=0.9 v(voutn)=0.9 v(xdut.sump)=0.24 v(xdut.sumn)=0.24 v(xdut.xota.vr)=1.17

.control
set num_threads=1
tran 0.1n 401n 100n

let vod = v(voutp) - v(voutn)
meas tran final find vod at=400.7n
meas tran start when v(phi2)=0.9 rise=1 from=150n
let band = 0.01 * abs(final)
let distance = abs(vod - final)
meas tran last_entry when distance=$&band fall=last from=151n to=400.7n
let settle_ns = (last_entry - start) * 1e9
let step_mv = final * 1000
echo "settle_ns = $&settle_ns"
echo "final_vod_mv = $&step_mv"
meas tran at_phase_end find vod at=198.8n
let phase_end_error_pct = (final - at_phase_end) / final * 100
echo "phase_end_error_pct = $&phase_end_error_pct"

* least NMOS cascode current in the step cycle, and how long either cascode conducts backwards
let cascode_ua = (i(vcasp) + i(vcasn) - abs(i(vcasp) - i(vcasn))) / 2 * 1e6
meas tran cascode_min_ua min cascode_ua from=100n to=401n
let backwards = cascode_ua lt 0
meas tran reverse_s integ backwards from=100n to=401n
let cascode_reverse_ns = reverse_s * 1e9
echo "cascode_reverse_ns = $&cascode_reverse_ns"
.endc
