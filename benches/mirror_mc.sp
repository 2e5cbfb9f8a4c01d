* mirror_mc: output current error of mirror_ota against its ratio, one mismatch sample a run
* Signed, at the OTA's output common mode of 0.9 V on both outputs, so the spread over
* samples keeps its sign. Only out1 (the vop sink) is printed: out2 has as many fingers
* of the same size, so its spread is the same, and taking the worse of the two in each
* sample would fold the signed figure that the 3 sigma row reads.

Vdd vdd 0 {vdd}

* mirror_ota: nfet 2:16:16 fingers of 5/2 with 5/1 cascodes, 10 uA into ibias as in the OTA,
* cascode gate from the OTA's Mgn (nfet 1.25/4) at 5 uA
Iin_ota vdd in_ota dc 10u
Ib_ota vdd cg_ota dc 5u
Xgn_ota cg_ota cg_ota 0 0 sky130_fd_pr__nfet_01v8 w=1.25 l=4
Vo_ota vo_ota 0 dc 0.9
Vm_ota_1 vo_ota out1_ota dc 0
Vm_ota_2 vo_ota out2_ota dc 0
xota in_ota ja_ota out1_ota j1_ota out2_ota j2_ota in_ota cg_ota 0 0 mirror_ota

.control
set num_threads=1
op
let pct = 100 * (i(vm_ota_1) / (8 * 10u) - 1)
echo "mirror_ota, out1 current error in %, signed:"
echo "error_pct = $&pct"
.endc
.end
