* mirror: systematic output current error of each mirror size against its ratio
* The output is swept over the range the OTA gives it while the input takes the
* reference current. The cascode bias comes from a diode-connected kit device fed
* with the reference current, as a bias branch of the OTA would make it. Its W/L is
* 1/16 of the input cascode's for mirror_sm and mirror_lg and 1/8 for mirror_ota,
* which put the mirror devices at |VDS| of 0.18 to 0.37 V on the schematic over the corners.

Vdd vdd 0 {vdd}
Vsweep x 0 dc 0

* mirror_sm: nfet 2:4 fingers of 4/1, 10 uA in, out 0.4 to 1.4 V
Iin_sm vdd in_sm dc 10u
Ib_sm vdd bias_sm dc 10u
Xbias_sm bias_sm bias_sm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
Vlo_sm lo_sm 0 dc 0.4
Eo_sm vo_sm lo_sm x 0 1.0
Vm_sm vo_sm out_sm dc 0
xsm in_sm out_sm bias_sm 0 0 mirror_sm

* mirror_ota: nfet 2:8 fingers of 10/4 with 10/2 cascodes, 20 uA in, out 0.4 to 1.4 V
Iin_ota vdd in_ota dc 20u
Ib_ota vdd bias_ota dc 20u
Xbias_ota bias_ota bias_ota 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2
Vlo_ota lo_ota 0 dc 0.4
Eo_ota vo_ota lo_ota x 0 1.0
Vm_ota vo_ota out_ota dc 0
xota in_ota out_ota bias_ota 0 0 mirror_ota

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
dc Vsweep 0 1 0.01
let ratio_sm = 2
let ratio_ota = 4
let ratio_lg = 7
let iref_sm = 10u
let iref_ota = 20u
let iref_lg = 20u
foreach size sm ota lg
  let err_$size = 100 * abs(i(vm_$size) / (ratio_$size * iref_$size) - 1)
  meas dc worst_$size max err_$size
  let pct = worst_$size
  echo "mirror_$size, worst output current error in %:"
  echo "error_pct = $&pct"
end
.endc
.end
