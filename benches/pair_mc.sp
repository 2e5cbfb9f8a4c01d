* pair_mc: input offset of diffpair_ota under mismatch, signed, at its 140 uA tail

Vdd vdd 0 {vdd}
Vsweep x 0 dc 0

* gates at 0.2 V, drains held at 0.4 V, well at the source
Vcm cm 0 dc 0.2
Ega ga cm x 0 1
Vgb gb cm dc 0
Vda da vd dc 0
Vdb db vd dc 0
Vd vd 0 dc 0.4
Itail vdd s dc 140u
xota da db ga gb s diffpair_ota

.control
set num_threads=1
dc Vsweep -20m 20m 10u
let idiff = i(vda) - i(vdb)
meas dc vos when idiff=0
let offset = vos * 1e3
echo "offset_mv = $&offset"
.endc
.end
