* x2: the stage's x2 gain (thesis Eq. 1) at the end of phi2 for a = +/-100, 200, 250, 300 mV and +/-100 uV and equal inputs,
* dz, the sign alternating from cycle to cycle, CL switched in during phi2 from the far end of the range; booster stress

Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vrefp refp 0 dc 1.4
Vrefn refn 0 dc 0.4
Vdp dp 0 dc 0
Vdz dz 0 dc {vdd}
Vdn dn 0 dc 0

* 10 MHz, 2 ns of non-overlap; phi1e rises 5 ns after phi1 and falls 1.2 ns before it. The run
* starts inside the first phi1 with phi2 also high in the operating point, so that both CMFB
* banks start refreshed; a bank left floating in op dumps its charge into vr at the first swap.
Vphi1 phi1 0 pulse({vdd} 0 48.8n 0.2n 0.2n 51.8n 100n)
Vphi1e phi1e 0 pulse({vdd} 0 47.6n 0.2n 0.2n 58.2n 100n)
Vphi2 phi2 phi2x pulse(0 {vdd} 51n 0.2n 0.2n 47.6n 100n)
Vphi2x phi2x 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)

* One case a cycle, set in the middle of the previous phi2: a warm-up at -200 mV, then
* +/-100 mV, +/-200 mV, +/-250 mV, +/-300 mV, +/-100 uV and equal inputs.
Vinp vinp 0 pwl(0 0.7 75n 0.7 76n 1.0 175n 1.0 176n 0.8 275n 0.8 276n 1.1 375n 1.1 376n 0.7
+ 475n 0.7 476n 1.15 575n 1.15 576n 0.65 675n 0.65 676n 1.2 775n 1.2 776n 0.6
+ 875n 0.6 876n 0.9001 975n 0.9001 976n 0.8999 1075n 0.8999 1076n 0.9)
Vinn vinn 0 pwl(0 1.1 75n 1.1 76n 0.8 175n 0.8 176n 1.0 275n 1.0 276n 0.7 375n 0.7 376n 1.1
+ 475n 1.1 476n 0.65 575n 0.65 576n 1.15 675n 1.15 676n 0.6 775n 0.6 776n 1.2
+ 875n 1.2 876n 0.8999 975n 0.8999 976n 0.9001 1075n 0.9001 1076n 0.9)

xdut vdd 0 ibias vinp vinn voutp voutn refp refn vcm phi1 phi1e phi2 dp dz dn mdac

* the next stage's sampling capacitor: 1 pF of MiM on each output, precharged in phi1 to 0.4 or
* 1.4 V, whichever is farther from the coming output, and joined in phi2 through an nfet whose gate
* rises over 2 ns to 1.5 V above the output, as the next stage's bootstrapped switch would
.model swload sw vt=0.9 vh=0.1 ron=100 roff=1e12
Vload load 0 pulse(0 1 51n 2n 0.2n 45.8n 100n)
Bglp glp 0 v = (v(voutp) + 1.5) * v(load)
Bgln gln 0 v = (v(voutn) + 1.5) * v(load)
XSlp voutp glp clp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
XSln voutn gln cln 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
Sprp clp prep phi1 0 swload
Sprn cln pren phi1 0 swload
XCLp clp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLn cln 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
Vprep prep 0 pwl(0 1.4 75n 1.4 76n 0.4 175n 0.4 176n 1.4 275n 1.4 276n 0.4 375n 0.4 376n 1.4
+ 475n 1.4 476n 0.4 575n 0.4 576n 1.4 675n 1.4 676n 0.4 775n 0.4 776n 1.4 875n 1.4 876n 0.4
+ 975n 0.4 976n 1.4 1075n 1.4 1076n 0.4)
Vpren pren 0 pwl(0 0.4 75n 0.4 76n 1.4 175n 1.4 176n 0.4 275n 0.4 276n 1.4 375n 1.4 376n 0.4
+ 475n 0.4 476n 1.4 575n 1.4 576n 0.4 675n 0.4 676n 1.4 775n 1.4 776n 0.4 875n 0.4 876n 1.4
+ 975n 1.4 976n 0.4 1075n 0.4 1076n 1.4)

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

* replicas of the tail and its cascode, for their least margin
Evdd vdd_copy 0 vdd 0 1
Etail tail_copy 0 xdut.xota.tail 0 1
Etailm tailm_copy 0 xdut.xota.tailm 0 1
Etailg tailg_copy 0 xdut.xota.tailg 0 1
Evbpt vbpt_copy 0 xdut.xota.vbpt 0 1
XMtail tailm_copy tailg_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m=56
XMtailc tail_copy vbpt_copy tailm_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=80

.nodeset v(voutp)=0.9 v(voutn)=0.9 v(xdut.sump)=0.24 v(xdut.sumn)=0.24 v(xdut.xota.vr)=1.17

.control
set num_threads=1
* only the vectors that the measures and pictures read
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(phi1) v(phi1e) v(phi2) v(xdut.short)
save v(xdut.phi1b) v(xdut.phi2b) i(vcasp) i(vcasn) @m.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]
save v(xdut.tip) v(xdut.bip) v(xdut.gip) v(xdut.xip) v(xdut.mip) v(xdut.tfp) v(xdut.bfp) v(xdut.gfp) v(xdut.xfp) v(xdut.mfp) v(xdut.tin) v(xdut.bin) v(xdut.gin) v(xdut.xin) v(xdut.min) v(xdut.tfn) v(xdut.bfn) v(xdut.gfn) v(xdut.xfn) v(xdut.mfn)
save v(xdut.c1pb) v(xdut.c1nb) v(xdut.c2pb) v(xdut.c2nb)
tran 0.1n 1200n 100n

let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vocm = (v(voutp) + v(voutn)) / 2

* each case at the end of its phi2, against the input sampled at the end of its phi1
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let t_out = $k * 100n + 98.7n
  let t_in = $k * 100n + 47n
  meas tran vo_$k find vod at=$&t_out
  meas tran vi_$k find vid at=$&t_in
  meas tran cm_$k find vocm at=$&t_out
  if $k < 11
    let error_$k = abs(vo_$k / vi_$k / 2 - 1) * 100
  end
  let cmerr_$k = abs(cm_$k - 0.9) * 1000
end

define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2
let gain_error_pct = larger(larger(error_1, error_2), larger(error_3, error_4))
let gain_error_250_pct = larger(error_5, error_6)
let gain_error_300_pct = larger(error_7, error_8)
let gain_error_100u_pct = larger(error_9, error_10)
let zero_vod_mv = abs(vo_11) * 1000
let slope_100 = abs((vo_1 - vo_2) / (vi_1 - vi_2) / 2 - 1) * 100
let slope_200 = abs((vo_3 - vo_4) / (vi_3 - vi_4) / 2 - 1) * 100
let slope_error_pct = larger(slope_100, slope_200)
* the +/-300 mV cases drive the outputs past the 0.4 to 1.4 V range, so they gate nothing and their
* common mode is printed apart
compose cm_all values cmerr_1 cmerr_2 cmerr_3 cmerr_4 cmerr_5 cmerr_6 cmerr_9 cmerr_10 cmerr_11
let vocm_error_mv = vecmax(cm_all)
let vocm_error_300_mv = larger(cmerr_7, cmerr_8)
echo "gain_error_pct = $&gain_error_pct"
echo "gain_error_250_pct = $&gain_error_250_pct"
echo "gain_error_300_pct = $&gain_error_300_pct"
echo "gain_error_100u_pct = $&gain_error_100u_pct"
echo "zero_vod_mv = $&zero_vod_mv"
echo "slope_error_pct = $&slope_error_pct"
echo "vocm_error_mv = $&vocm_error_mv"
echo "vocm_error_300_mv = $&vocm_error_300_mv"
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let vi = vi_$k
  let vo = vo_$k
  let cmerr = cmerr_$k
  echo "case $k: vid $&vi vod $&vo cm_error_mv $&cmerr"
end

* the summing-node short in the stage, at the rise of phi1 in cycle 2: its width, the time from its
* end to the rise of phi1e, and the most its enable reaches around the end of phi1 and in phi2
meas tran short_on when v(xdut.short)=0.9 rise=1 from=200n to=230n
meas tran short_off when v(xdut.short)=0.9 fall=1 from=200n to=230n
meas tran phi1e_on when v(phi1e)=0.9 rise=1 from=200n to=230n
let short_ns = (short_off - short_on) * 1e9
let short_to_phi1e_ns = (phi1e_on - short_off) * 1e9
meas tran short_late_v max v(xdut.short) from=240n to=300n
echo "short_ns = $&short_ns"
echo "short_to_phi1e_ns = $&short_to_phi1e_ns"

* least NMOS cascode current over the cases within the output range (+/-100 to +/-250 mV), and over
* the whole run, where the clipped +/-300 mV cycles and the phi1 after them take the outputs past it
let cascode_ua = (i(vcasp) + i(vcasn) - abs(i(vcasp) - i(vcasn))) / 2 * 1e6
meas tran cascode_min_ua min cascode_ua from=100n to=700n
meas tran cascode_min_clipped_ua min cascode_ua from=100n to=1200n
let backwards = cascode_ua lt 0
meas tran reverse_s integ backwards from=100n to=700n
let cascode_reverse_ns = reverse_s * 1e9
echo "cascode_reverse_ns = $&cascode_reverse_ns"

* least margin of the tail and its cascode at the end of phi2 of the same cases, and the least
* over those cycles, which falls while a kick at the start of phi2 steers the pair
let tail_device = @m.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
let tail_cascode = @m.xmtailc.msky130_fd_pr__pfet_01v8[vds] - @m.xmtailc.msky130_fd_pr__pfet_01v8[vdsat]
let tail_least = (tail_device + tail_cascode - abs(tail_device - tail_cascode)) / 2 * 1000
foreach k 1 2 3 4 5 6
  let t_out = $k * 100n + 98.7n
  meas tran tail_end_$k find tail_least at=$&t_out
end
compose tail_ends values tail_end_1 tail_end_2 tail_end_3 tail_end_4 tail_end_5 tail_end_6
let tail_margin_mv = vecmin(tail_ends)
echo "tail_margin_mv = $&tail_margin_mv"
meas tran tail_margin_least_mv min tail_least from=100n to=700n

* booster stress after the warm-up cycle: for each booster device the largest of |VGS|, |VGD|,
* |VDS| and |VBS| with its terminals as drawn, then the largest over the devices
define span(p1, p2) vecmax(abs((p1) - (p2)))
define stress(nd, ng, ns, nb) larger(larger(span(ng, ns), span(ng, nd)), larger(span(nd, ns), span(nb, ns)))
let zero = 0 * v(vdd)
let booster_stress_v = 0
foreach side p n
  foreach kind i f
    strcmp other $kind i
    if $other = 0
      let node_in = v(vin$side)
      let clk = v(phi1)
      let clkb = v(xdut.phi1b)
    else
      let node_in = v(vout$side)
      let clk = v(phi2)
      let clkb = v(xdut.phi2b)
    end
    let top = v(xdut.t$kind$side)
    let bot = v(xdut.b$kind$side)
    let gate = v(xdut.g$kind$side)
    let x = v(xdut.x$kind$side)
    let mid = v(xdut.m$kind$side)
    let st_pre = stress(top, gate, v(vdd), top)
    let st_bot = stress(bot, clkb, zero, zero)
    let st_top = stress(gate, x, top, top)
    let st_in = stress(bot, gate, node_in, zero)
    let st_xs = stress(x, clk, bot, zero)
    let st_xf = stress(x, gate, bot, zero)
    let st_xu = stress(x, clk, v(vdd), v(vdd))
    let st_cas = stress(gate, v(vdd), mid, zero)
    let st_off = stress(mid, clkb, zero, zero)
    let st_hold = stress(mid, clkb, v(vdd), v(vdd))
    let st_main = stress(v(xdut.c1{$side}b), gate, node_in, zero)
    if $other = 0
      let st_main = larger(st_main, stress(v(xdut.c2{$side}b), gate, node_in, zero))
    end
    foreach device main pre bot top in xs xf xu cas off hold
      let value = st_$device
      echo "stress $kind$side $device $&value"
      let booster_stress_v = larger(booster_stress_v, value)
    end
  end
end
echo "booster_stress_v = $&booster_stress_v"

* pictures for the design description, kept in the run folder: the phases around one cycle (each
* offset by 2.5 V from the next) with the summing-node short and the boosted gates of the p side,
* and the outputs over the +/-200 mV cycles
set hcopydevtype = svg
set color0 = white
set color1 = black
let phi1_clock = v(phi1) + 7.5
let phi1e_clock = v(phi1e) + 5
let short_pulse = v(xdut.short) + 2.5
let phi2_clock = v(phi2)
let input_gate = v(xdut.gip) - 3.5
let c1_gate = v(xdut.gfp) - 3.5
hardcopy timing.svg phi1_clock phi1e_clock short_pulse phi2_clock input_gate c1_gate xlimit 290n 410n
hardcopy x2_cycle.svg v(voutp) v(voutn) v(vinp) v(vinn) xlimit 300n 500n

* R4: the same +200 mV case after a -200 mV cycle, with phi2 held for 200 ns. The error 47.6 ns
* into phi2 less the settled error is the settling part; the settled error is the static part,
* the finite gain's.
let supply = vecmax(v(vdd))
alter @vphi1[pulse] = [ $&supply 0 48.8n 0.2n 0.2n 201.8n 250n ]
alter @vphi1e[pulse] = [ $&supply 0 47.6n 0.2n 0.2n 208.2n 250n ]
alter @vphi2[pulse] = [ 0 $&supply 51n 0.2n 0.2n 197.6n 250n ]
alter @vload[pulse] = [ 0 1 51n 2n 0.2n 195.8n 250n ]
alter @vinp[pwl] = [ 0 0.7 225n 0.7 226n 1.1 ]
alter @vinn[pwl] = [ 0 1.1 225n 1.1 226n 0.7 ]
alter @vprep[pwl] = [ 0 1.4 225n 1.4 226n 0.4 ]
alter @vpren[pwl] = [ 0 0.4 225n 0.4 226n 1.4 ]
tran 0.1n 500n 250n
let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
meas tran vi_long find vid at=297n
meas tran vo_phase find vod at=348.7n
meas tran vo_settled find vod at=498.7n
let finite_gain_error_pct = (1 - vo_settled / vi_long / 2) * 100
let settling_error_pct = (vo_settled - vo_phase) / vi_long / 2 * 100
echo "finite_gain_error_pct = $&finite_gain_error_pct"
echo "settling_error_pct = $&settling_error_pct"
.endc
