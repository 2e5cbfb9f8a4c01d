* mirror_mc: output current error of mirror_ota against its ratio, one mismatch sample a run
* Signed, at 0.9 V on the output, so the spread over samples keeps its sign.

Vdd vdd 0 {vdd}

* mirror_ota: nfet 2:8 fingers of 10/4 with 10/2 cascodes, 20 uA in
Iin_ota vdd in_ota dc 20u
Ib_ota vdd bias_ota dc 20u
Xbias_ota bias_ota bias_ota 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2
Vm_ota vo_ota out_ota dc 0
Vo_ota vo_ota 0 dc 0.9
xota in_ota out_ota bias_ota 0 0 mirror_ota

.control
set num_threads=1
op
let pct = 100 * (i(vm_ota) / (4 * 20u) - 1)
echo "mirror_ota, output current error in %, signed:"
echo "error_pct = $&pct"
.endc
.end
