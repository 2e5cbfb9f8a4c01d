* mirror: systematic output current error of each mirror size against its ratio
* Each output is swept over the range the OTA gives it while the input takes the
* reference current. mirror_ota and mirror_load sit on the OTA's outputs vop and von,
* which span 0.4 to 1.4 V a pin (the design's full scale). Their two outputs are swept
* twice: against each other as a differential signal moves them, and together as a
* common-mode move does. mirror_sm keeps 0.4 to 1.4 V and mirror_lg
* 0.9 to 1.4 V, the tail node of a PMOS tail. The cascode gates come from a
* diode-connected kit device: for mirror_ota and mirror_load the OTA's own Mgn
* (nfet 1.25/4) and Mgp (pfet 2/2) at 5 uA, and for mirror_sm and mirror_lg one at
* 1/16 of the input cascode's W/L fed with the reference current.
* The sweep is a transient ramp of 1 V a millisecond. A DC sweep fell back to gmin
* stepping at every point on the extracted mirror_load (25 s a point), because
* extraction lists half the parallel fingers with drain and source swapped, and in the
* hsa compatibility mode that signoff sets ngspice then fails to converge from the
* previous point. A ramp ten times slower moved no figure by more than 0.0005 % at tt.

Vdd vdd 0 {vdd}
Vsweep x 0 pwl(0 0 1m 1)

* mirror_sm: nfet 2:4 fingers of 4/1, 10 uA in, out 0.4 to 1.4 V
Iin_sm vdd in_sm dc 10u
Ib_sm vdd bias_sm dc 10u
Xbias_sm bias_sm bias_sm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
Vlo_sm lo_sm 0 dc 0.4
Eo_sm vo_sm lo_sm x 0 1.0
Vm_sm vo_sm out_sm dc 0
xsm in_sm out_sm bias_sm 0 0 mirror_sm

* mirror_ota: nfet 2:16:16 fingers of 5/2 with 5/1 cascodes, 10 uA into ibias as in the OTA
* outputs apart (a) and together (t), 0.4 to 1.4 V
Iin_ota vdd in_ota dc 10u
Ib_ota vdd cg_ota dc 5u
Xgn_ota cg_ota cg_ota 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4
Vlo_ota lo_ota 0 dc 0.4
Vhi_ota hi_ota 0 dc 1.4
Eup_ota up_ota lo_ota x 0 1.0
Edn_ota dn_ota hi_ota x 0 -1.0
Vm_ota_1a up_ota out1a_ota dc 0
Vm_ota_2a dn_ota out2a_ota dc 0
Vm_ota_1t up_ota out1t_ota dc 0
Vm_ota_2t up_ota out2t_ota dc 0
xotaa in_ota ja_ota_a out1a_ota j1_ota_a out2a_ota j2_ota_a in_ota cg_ota 0 0 mirror_ota
Iina_ota vdd ina_ota dc 10u
xotat ina_ota ja_ota_t out1t_ota j1_ota_t out2t_ota j2_ota_t ina_ota cg_ota 0 0 mirror_ota

* mirror_load: pfet 4:68:68 fingers of 5/2 with 5/2 cascodes, 5 uA out of vbpl as in the OTA
Iin_load in_load 0 dc 5u
Ib_load cg_load 0 dc 5u
Xgp_load cg_load cg_load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Vlo_load lo_load 0 dc 0.4
Vhi_load hi_load 0 dc 1.4
Eup_load up_load lo_load x 0 1.0
Edn_load dn_load hi_load x 0 -1.0
Vm_load_1a out1a_load up_load dc 0
Vm_load_2a out2a_load dn_load dc 0
Vm_load_1t out1t_load up_load dc 0
Vm_load_2t out2t_load up_load dc 0
xloada in_load ja_load_a out1a_load j1_load_a out2a_load j2_load_a in_load cg_load vdd vdd mirror_load
Iina_load ina_load 0 dc 5u
xloadt ina_load ja_load_t out1t_load j1_load_t out2t_load j2_load_t ina_load cg_load vdd vdd mirror_load

* mirror_lg: pfet 4:28 fingers of 10/2 with 10/1 cascodes, 20 uA in, out 0.9 to 1.4 V
Iin_lg in_lg 0 dc 20u
Ib_lg bias_lg 0 dc 20u
Xbias_lg bias_lg bias_lg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2
Vlo_lg lo_lg 0 dc 0.9
Eo_lg vo_lg lo_lg x 0 0.5
Vm_lg out_lg vo_lg dc 0
xlg in_lg out_lg bias_lg vdd vdd mirror_lg

.control
set num_threads=1
tran 10u 1m 0 10u

* error of each output in %, worst over the sweep
let err_sm = vecmax(100 * abs(i(vm_sm) / (2 * 10u) - 1))
let err_ota_1a = vecmax(100 * abs(i(vm_ota_1a) / (8 * 10u) - 1))
let err_ota_2a = vecmax(100 * abs(i(vm_ota_2a) / (8 * 10u) - 1))
let err_ota_1t = vecmax(100 * abs(i(vm_ota_1t) / (8 * 10u) - 1))
let err_ota_2t = vecmax(100 * abs(i(vm_ota_2t) / (8 * 10u) - 1))
let err_load_1a = vecmax(100 * abs(i(vm_load_1a) / (17 * 5u) - 1))
let err_load_2a = vecmax(100 * abs(i(vm_load_2a) / (17 * 5u) - 1))
let err_load_1t = vecmax(100 * abs(i(vm_load_1t) / (17 * 5u) - 1))
let err_load_2t = vecmax(100 * abs(i(vm_load_2t) / (17 * 5u) - 1))
let err_lg = vecmax(100 * abs(i(vm_lg) / (7 * 20u) - 1))

* worst output of each size
let err_ota = err_ota_1a
if err_ota_2a > err_ota
  let err_ota = err_ota_2a
end
if err_ota_1t > err_ota
  let err_ota = err_ota_1t
end
if err_ota_2t > err_ota
  let err_ota = err_ota_2t
end
let err_load = err_load_1a
if err_load_2a > err_load
  let err_load = err_load_2a
end
if err_load_1t > err_load
  let err_load = err_load_1t
end
if err_load_2t > err_load
  let err_load = err_load_2t
end

echo "mirror_ota outputs in %: out1 $&err_ota_1a and out2 $&err_ota_2a apart, $&err_ota_1t and $&err_ota_2t together"
echo "mirror_load outputs in %: out1 $&err_load_1a and out2 $&err_load_2a apart, $&err_load_1t and $&err_load_2t together"
foreach size sm ota load lg
  let pct = err_$size
  echo "mirror_$size, worst output current error in %:"
  echo "error_pct = $&pct"
end
.endc
.end
