* powerup: the stage from a supply at 0 V, no operating point and no initial conditions
* Two runs: the supply rising over 1 us, and over 5 ns with a 200 ns drop-out later. The clocks run
* from t = 0 at 10 MHz with the timing of the x2 bench; clocks, references, vcm and the bias source
* all follow the supply. x2 and common-mode error are read at the end of phi2 of fixed cycles after
* the supply is up: cycles 26 to 29 of the slow run, 8 to 11 and 26 to 29 of the fast one.

Vdd vdd 0 pwl(0 0 1u {vdd})
Bvcm vcm 0 v = v(vdd) / 2
Brefp refp 0 v = v(vdd) * 7 / 9
Brefn refn 0 v = v(vdd) * 2 / 9
Vdp dp 0 dc 0
Bdz dz 0 v = v(vdd)
Vdn dn 0 dc 0

* 10 uA into ibias from a pfet mirror on VDD, so that the pin cannot pass the supply; its
* reference sink rises with the supply and cannot pull the diode below ground
XMbr bref bref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
XMbo ibias bref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
Bref bref 0 i = 10u * max(0, min(1, v(vdd) / 1.8)) * max(0, min(1, v(bref) / 0.1))

* phases of the x2 bench from t = 0, scaled to the supply
Vu1 u1 0 pulse(1 0 48.8n 0.2n 0.2n 51.8n 100n)
Vu1e u1e 0 pulse(1 0 47.6n 0.2n 0.2n 58.2n 100n)
Vu2 u2 0 pulse(0 1 51n 0.2n 0.2n 47.6n 100n)
Bphi1 phi1 0 v = v(vdd) * v(u1)
Bphi1e phi1e 0 v = v(vdd) * v(u1e)
Bphi2 phi2 0 v = v(vdd) * v(u2)

* inputs about vcm, set in the middle of phi2 for the next cycle: +200, -200, +100, -100 mV a side
Vdin din 0 pwl(0 0.2 75n 0.2 76n -0.2 175n -0.2 176n 0.1 275n 0.1 276n -0.1 375n -0.1 376n 0.2 400n 0.2 r=0)
Bvinp vinp 0 v = v(vcm) + v(din) * v(vdd) / 1.8
Bvinn vinn 0 v = v(vcm) - v(din) * v(vdd) / 1.8

xdut vdd 0 ibias vinp vinn voutp voutn refp refn vcm phi1 phi1e phi2 dp dz dn mdac

* the next stage's sampling network, as in the x2 bench: 1 pF a side precharged in phi1 to the far
* end of the range and joined in phi2 through an nfet driven 1.5 V above the output
.model swload sw vt=0.5 vh=0.1 ron=100 roff=1e12
Vload load 0 pulse(0 1 51n 2n 0.2n 45.8n 100n)
Bglp glp 0 v = (v(voutp) + 1.5 * v(vdd) / 1.8) * v(load)
Bgln gln 0 v = (v(voutn) + 1.5 * v(vdd) / 1.8) * v(load)
XSlp voutp glp clp 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
XSln voutn gln cln 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15
Sprp clp prep u1 0 swload
Sprn cln pren u1 0 swload
XCLp clp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCLn cln 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
Bprep prep 0 v = (v(din) > 0 ? 0.4 : 1.4) * v(vdd) / 1.8
Bpren pren 0 v = (v(din) > 0 ? 1.4 : 0.4) * v(vdd) / 1.8

.control
set num_threads=1
save v(voutp) v(voutn) v(vinp) v(vinn) v(vdd) v(ibias) i(vdd)
save v(xdut.xota.vbnc) v(xdut.xota.vbpl) v(xdut.xota.vr) v(xdut.xota.tail)
define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2
set hcopydevtype = svg
set color0 = white
set color1 = black

foreach run slow fast
  strcmp slow $run slow
  if $slow = 0
    set cycles = ( 26 27 28 29 )
    set shown = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 )
    set stop = 3000n
  else
    * off from 1210 to 1410 ns, falling and rising in 10 ns
    let supply = vecmax(v(vdd))
    alter @vdd[pwl] = [ 0 0 5n $&supply 1200n $&supply 1210n 0 1410n 0 1420n $&supply ]
    set cycles = ( 8 9 10 11 26 27 28 29 )
    set shown = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 )
    set stop = 3000n
  end
  tran 0.5n $stop uic

  * readout: x2 and CM error of every cycle at the end of its phi2, against the input at the end
  * of its phi1; the worst over the counted cycles
  let vod = v(voutp) - v(voutn)
  let vid = v(vinp) - v(vinn)
  let vocm = (v(voutp) + v(voutn)) / 2
  let counted = vector(40) * 0
  foreach k $cycles
    let counted[$k] = 1
  end
  let run_x2_error = 0
  let run_cm_error = 0
  foreach k $shown
    let t_out = $k * 100n + 98.7n
    let t_in = $k * 100n + 47n
    meas tran vo_{$run}_$k find vod at=$&t_out
    meas tran vi_{$run}_$k find vid at=$&t_in
    meas tran cm_{$run}_$k find vocm at=$&t_out
    * a cycle sampled with the supply off has no input; it reads 1000 %
    let vi = vi_{$run}_$k
    let error = 1000
    if abs(vi) > 0.01
      let error = abs(vo_{$run}_$k / vi / 2 - 1) * 100
    end
    let cmerr = abs(cm_{$run}_$k - 0.9) * 1000
    echo "$run cycle $k: x2_error_pct $&error cm_error_mv $&cmerr"
    if counted[$k] > 0
      let run_x2_error = larger(run_x2_error, error)
      let run_cm_error = larger(run_cm_error, cmerr)
    end
  end
  * end of readout

  echo "{$run}_x2_error_pct = $&run_x2_error"
  echo "{$run}_cm_error_mv = $&run_cm_error"
  if $slow = 0
    set slow_x2 = "$&run_x2_error"
    set slow_cm = "$&run_cm_error"
  else
    set fast_x2 = "$&run_x2_error"
    set fast_cm = "$&run_cm_error"
  end
  meas tran {$run}_bias_up when v(xdut.xota.vbnc)=0.5 rise=1
  hardcopy powerup_{$run}.svg v(vdd) v(xdut.xota.vbnc) v(xdut.xota.vbpl) v(ibias) v(voutp) v(voutn)
end

* the worse of the two runs
let x2_error_pct = larger($slow_x2, $fast_x2)
let cm_error_mv = larger($slow_cm, $fast_cm)
echo "x2_error_pct = $&x2_error_pct"
echo "cm_error_mv = $&cm_error_mv"
.endc
