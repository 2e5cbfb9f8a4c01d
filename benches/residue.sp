* residue: the stage's residue against 2 Vin - D Vref on both sides of +/-Vref/4, at 0, +/-0.6 and +/-0.9 V, D from the 1.5-bit
* table, the sign alternating, a cycle at -0.9 V with dn followed by one at +0.9 V with dp; booster stress, switch resistance

Vdd vdd 0 dc {vdd}
Ibias 0 ibias dc 10u
Vcm vcm 0 dc 0.9
Vrefp refp 0 dc 1.4
Vrefn refn 0 dc 0.4

* 10 MHz, 2 ns of non-overlap; phi1e rises 5 ns after phi1 and falls 1.2 ns before it. The run
* starts inside the first phi1 with phi2 also high in the operating point, so that both CMFB
* banks start refreshed; a bank left floating in op dumps its charge into vr at the first swap.
Vphi1 phi1 0 pulse({vdd} 0 48.8n 0.2n 0.2n 51.8n 100n)
Vphi1e phi1e 0 pulse({vdd} 0 47.6n 0.2n 0.2n 58.2n 100n)
Vphi2 phi2 phi2x pulse(0 {vdd} 51n 0.2n 0.2n 47.6n 100n)
Vphi2x phi2x 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)

* One case a cycle, set in the middle of the previous phi2: a warm-up at -0.24 V, then 0, +0.26,
* -0.26, +0.24, -0.24, +0.6, -0.6, +0.9, -0.9 and +0.9 V. The code of each cycle changes 1.3 ns
* before its phi2 rises and holds until the next one.
Vinp vinp 0 pwl(0 0.78 75n 0.78 76n 0.9 175n 0.9 176n 1.03 275n 1.03 276n 0.77 375n 0.77 376n 1.02
+ 475n 1.02 476n 0.78 575n 0.78 576n 1.2 675n 1.2 676n 0.6 775n 0.6 776n 1.35 875n 1.35 876n 0.45
+ 975n 0.45 976n 1.35)
Vinn vinn 0 pwl(0 1.02 75n 1.02 76n 0.9 175n 0.9 176n 0.77 275n 0.77 276n 1.03 375n 1.03 376n 0.78
+ 475n 0.78 476n 1.02 575n 1.02 576n 0.6 675n 0.6 676n 1.2 775n 1.2 776n 0.45 875n 0.45 876n 1.35
+ 975n 1.35 976n 0.45)
Vdp dp 0 pwl(0 0 249.5n 0 249.7n {vdd} 349.5n {vdd} 349.7n 0 649.5n 0 649.7n {vdd} 749.5n {vdd} 749.7n 0
+ 849.5n 0 849.7n {vdd} 949.5n {vdd} 949.7n 0 1049.5n 0 1049.7n {vdd})
Vdz dz 0 pwl(0 {vdd} 249.5n {vdd} 249.7n 0 449.5n 0 449.7n {vdd} 649.5n {vdd} 649.7n 0)
Vdn dn 0 pwl(0 0 349.5n 0 349.7n {vdd} 449.5n {vdd} 449.7n 0 749.5n 0 749.7n {vdd} 849.5n {vdd} 849.7n 0
+ 949.5n 0 949.7n {vdd} 1049.5n {vdd} 1049.7n 0)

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
Vprep prep 0 pwl(0 1.4 75n 1.4 76n 0.4 175n 0.4 176n 1.4 275n 1.4 276n 0.4 375n 0.4 376n 0.4 475n 0.4
+ 476n 1.4 575n 1.4 576n 0.4 675n 0.4 676n 1.4 775n 1.4 776n 0.4 875n 0.4 876n 1.4 975n 1.4 976n 0.4)
Vpren pren 0 pwl(0 0.4 75n 0.4 76n 1.4 175n 1.4 176n 0.4 275n 0.4 276n 1.4 375n 1.4 376n 1.4 475n 1.4
+ 476n 0.4 575n 0.4 576n 1.4 675n 1.4 676n 0.4 775n 0.4 776n 1.4 875n 1.4 876n 0.4 975n 0.4 976n 1.4)

* Replicas of one input switch and one C1 switch of the p side, with 1 mV across, for the
* on-resistance at the end of each phase that closes them: one at the switch's own level, and two at
* the ends of the 0.4 to 1.4 V range with the gate as far above them as the booster puts it.
Evinp vinp_copy 0 vinp 0 1
Evoutp voutp_copy 0 voutp 0 1
Egin gin_copy 0 xdut.gip 0 1
Egfb gfb_copy 0 xdut.gfp 0 1
Bgin_lo gin_lo 0 v = 0.4 + v(xdut.gip) - v(vinp)
Bgin_hi gin_hi 0 v = 1.4 + v(xdut.gip) - v(vinp)
Bgfb_lo gfb_lo 0 v = 0.4 + v(xdut.gfp) - v(voutp)
Bgfb_hi gfb_hi 0 v = 1.4 + v(xdut.gfp) - v(voutp)
Vlo range_lo 0 dc 0.4
Vhi range_hi 0 dc 1.4
Vdin vinp_copy din 1m
Vdfb voutp_copy dfb 1m
Vdin_lo range_lo din_lo 1m
Vdin_hi range_hi din_hi 1m
Vdfb_lo range_lo dfb_lo 1m
Vdfb_hi range_hi dfb_hi 1m
XRin din gin_copy vinp_copy 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
XRin_lo din_lo gin_lo range_lo 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
XRin_hi din_hi gin_hi range_hi 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15
XRfb dfb gfb_copy voutp_copy 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
XRfb_lo dfb_lo gfb_lo range_lo 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
XRfb_hi dfb_hi gfb_hi range_hi 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15

* the follower switch (nfet 2/0.15, gate at VDD in phi1e) at the ends of its 0.1 to 0.4 V range
Vfo_lo fo_lo 0 dc 0.1
Vfo_hi fo_hi 0 dc 0.4
Vdfo_lo fo_lo dfo_lo 1m
Vdfo_hi fo_hi dfo_hi 1m
XRfo_lo dfo_lo vdd fo_lo 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XRfo_hi dfo_hi vdd fo_hi 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15

.nodeset v(voutp)=0.9 v(voutn)=0.9 v(xdut.sump)=0.24 v(xdut.sumn)=0.24 v(xdut.xota.vr)=1.17

.control
set num_threads=1
tran 0.1n 1100n 100n
define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2

let vod = v(voutp) - v(voutn)
let vid = v(vinp) - v(vinn)
let vref = v(refp) - v(refn)

* each case at the end of its phi2 against 2 Vin - D Vref, Vin sampled at the end of its phi1
* D + 1 of each cycle
compose codes values 1 1 2 0 1 1 2 0 2 0 2
foreach k 1 2 3 4 5 6 7 8 9 10
  let t_out = $k * 100n + 98.7n
  let t_in = $k * 100n + 47n
  meas tran vo_$k find vod at=$&t_out
  meas tran vi_$k find vid at=$&t_in
  meas tran vr_$k find vref at=$&t_out
  foreach replica din din_lo din_hi
    meas tran i_$k$replica find i(v$replica) at=$&t_in
  end
  foreach replica dfb dfb_lo dfb_hi
    meas tran i_$k$replica find i(v$replica) at=$&t_out
  end
  let code = codes[$k] - 1
  let ideal = 2 * vi_$k - code * vr_$k
  let error_$k = abs(vo_$k - ideal) * 1000
  let value = error_$k
  let input = vi_$k
  let output = vo_$k
  echo "case $k: vin $&input code $&code residue $&output ideal $&ideal error_mv $&value"
end
compose errors values error_1 error_2 error_3 error_4 error_5 error_6 error_7 error_8 error_9 error_10
let error_mv = vecmax(errors)
let case1_error_mv = error_10
echo "error_mv = $&error_mv"
echo "case1_error_mv = $&case1_error_mv"

* picture for the design description, kept in the run folder: input and residue over the run
set hcopydevtype = svg
set color0 = white
set color1 = black
let residue = vod
let input = vid
hardcopy residue.svg input residue

* on-resistance: the largest of each switch over its cases and the range ends
let ron_input_ohm = 0
let ron_feedback_ohm = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  foreach replica din din_lo din_hi
    let ron = 1m / abs(i_$k$replica)
    let ron_input_ohm = larger(ron_input_ohm, ron)
  end
  foreach replica dfb dfb_lo dfb_hi
    let ron = 1m / abs(i_$k$replica)
    let ron_feedback_ohm = larger(ron_feedback_ohm, ron)
  end
end
meas tran i_fo_lo find i(vdfo_lo) at=1000n
meas tran i_fo_hi find i(vdfo_hi) at=1000n
let ron_follower_ohm = 2m / (abs(i_fo_lo) + abs(i_fo_hi) - abs(abs(i_fo_lo) - abs(i_fo_hi)))
echo "ron_follower_ohm = $&ron_follower_ohm"
echo "ron_input_ohm = $&ron_input_ohm"
echo "ron_feedback_ohm = $&ron_feedback_ohm"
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

.endc
