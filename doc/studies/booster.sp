* booster: bootstrapped nfet sampling switch of kit devices, on-resistance over its input range and the largest voltage across any booster device

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options rshunt=1e12

* The switch closes while clk is high. The boost capacitor is charged to VDD
* while the switch is open and then sits between the input and the gate.
*   Mmain   the switch, nfet 10/0.15
*   Mpre    pfet, charges the top plate to VDD; gate on the boosted gate, well on the top plate
*   Mbot    nfet, holds the bottom plate at ground while open
*   Mtop    pfet, joins the top plate to the gate; well on the top plate
*   Min     nfet, joins the bottom plate to the input; gate on the boosted gate
*   Mxs     nfet, pulls Mtop's gate to the bottom plate at clk rise
*   Mxf     nfet, holds Mtop's gate on the bottom plate while closed; gate on the boosted gate
*   Mxu     pfet, lifts Mtop's gate to VDD while open
*   Mcas    nfet, gate at VDD, keeps the boosted gate off Moff's drain
*   Moff    nfet, discharges the gate while open
*   Mhold   pfet, holds the node between Mcas and Moff at VDD while closed
.subckt booster in out clk clkb vdd vss
Xmain out g in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
Xcb top bot sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xpre top g vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xbot bot clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xtop g x top top sky130_fd_pr__pfet_01v8 w=1 l=1
Xin bot g in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xxs x clk bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xxf x g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xxu x clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcas g vdd mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xoff mid clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xhold mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

Vdd vdd 0 1.8
* closed 2 to 47 ns of each 100 ns, as phi1; clkb is its complement
Vclk clk 0 pulse(0 1.8 2n 0.2n 0.2n 44.8n 100n)
Vclkb clkb 0 pulse(1.8 0 2n 0.2n 0.2n 44.8n 100n)

* copy a: on-resistance, 1 mV across the switch at the level of vin
.param vin = 0.9
Va a 0 dc {vin + 0.0005}
Vb b 0 dc {vin - 0.0005}
xa a b clk clkb vdd 0 booster

* copy b: stress, 1.06 pF of MiM (C1 and C2 of one side) with the input stepping
* from 0.45 to 1.35 V and back at each open phase, as the residue bench's full-scale cycles
Vs src 0 pwl(0 0.45 60n 0.45 61n 1.35 160n 1.35 161n 0.45 260n 0.45 261n 1.35)
xb src load clk clkb vdd 0 booster
Xload load 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* copy c: the switch alone with its gate held by a source at the input plus a given boost,
* for the second simulation of the on-resistance
.param boost = 1.5
Vca ca 0 dc 1.4005
Vcb cb 0 dc 1.3995
Vcg cg 0 dc {1.4 + boost}
Xc cb cg ca 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15

.control
set num_threads=1

* on-resistance at mid-phase of the second closing, over the input range
let ron_max = 0
let ron_at = 0
foreach level 0.4 0.6 0.8 0.9 1.0 1.2 1.4
  alterparam vin = $level
  reset
  tran 0.1n 130n
  meas tran ia find i(va) at=125n
  let ron = 0.001 / abs(ia)
  echo "ron_$level = $&ron"
  if ron > ron_max
    let ron_max = ron
    let ron_at = $level
  end
end
echo "ron_max_ohm = $&ron_max"
echo "ron_max_at_v = $&ron_at"

* stress over the second and third closings of copy b (the first one starts from op):
* for each booster device the largest of |VGS|, |VGD|, |VDS| and |VBS| with its
* terminals as drawn, then the largest over the devices
alterparam vin = 0.9
reset
tran 0.05n 330n 50n
define larger(p1, p2) ((p1) + (p2) + abs((p1) - (p2))) / 2
define span(p1, p2) vecmax(abs((p1) - (p2)))
define stress(nd, ng, ns, nb) larger(larger(span(ng, ns), span(ng, nd)), larger(span(nd, ns), span(nb, ns)))
let zero = 0 * v(src)
let st_main = stress(v(load), v(xb.g), v(src), zero)
let st_pre = stress(v(xb.top), v(xb.g), v(vdd), v(xb.top))
let st_bot = stress(v(xb.bot), v(clkb), zero, zero)
let st_top = stress(v(xb.g), v(xb.x), v(xb.top), v(xb.top))
let st_in = stress(v(xb.bot), v(xb.g), v(src), zero)
let st_xs = stress(v(xb.x), v(clk), v(xb.bot), zero)
let st_xf = stress(v(xb.x), v(xb.g), v(xb.bot), zero)
let st_xu = stress(v(xb.x), v(clk), v(vdd), v(vdd))
let st_cas = stress(v(xb.g), v(vdd), v(xb.mid), zero)
let st_off = stress(v(xb.mid), v(clkb), zero, zero)
foreach device main pre bot top in xs xf xu cas off
  let value = st_$device
  echo "stress_$device = $&value"
end
let worst = larger(larger(larger(larger(st_main, st_pre), larger(st_bot, st_top)), larger(larger(st_in, st_xs), larger(st_xf, st_xu))), larger(st_cas, st_off))
echo "booster_stress_v = $&worst"

* boost and tracking at the end of the third closing, input at 1.35 V
meas tran gate_end find v(xb.g) at=146n
let boost_v = gate_end - 1.35
echo "boost_v = $&boost_v"
meas tran held find v(load) at=146n
let track_error_mv = abs(1.35 - held) * 1000
echo "track_error_mv = $&track_error_mv"

* the switch alone at 1.4 V with the boost just measured
set boost = "$&boost_v"
alterparam boost = $boost
reset
op
let ron_check_ohm = 0.001 / abs(i(vca))
echo "ron_check_ohm = $&ron_check_ohm"
.endc
