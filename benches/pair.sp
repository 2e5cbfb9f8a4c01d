* pair: systematic input offset of each diffpair size, equal drains, tail at its bench current
* The offset is the differential gate voltage at which both drain currents are equal,
* found on a fine DC sweep of ga against gb.

Vdd vdd 0 {vdd}
Vsweep x 0 dc 0

* diffpair_sm: nfet 4 x 0.5/0.15 per side, 20 uA tail, gates at 0.9 V, drains at 1.2 V
Vcm_sm cm_sm 0 dc 0.9
Ega_sm ga_sm cm_sm x 0 1
Vgb_sm gb_sm cm_sm dc 0
Vda_sm vd_sm da_sm dc 0
Vdb_sm vd_sm db_sm dc 0
Vd_sm vd_sm 0 dc 1.2
Itail_sm s_sm 0 dc 20u
xsm da_sm db_sm ga_sm gb_sm s_sm 0 diffpair_sm

* diffpair_ota: pfet 16 x 5/0.5 per side, well at the source, 140 uA tail, gates at 0.2 V, drains at 0.4 V
Vcm_ota cm_ota 0 dc 0.2
Ega_ota ga_ota cm_ota x 0 1
Vgb_ota gb_ota cm_ota dc 0
Vda_ota da_ota vd_ota dc 0
Vdb_ota db_ota vd_ota dc 0
Vd_ota vd_ota 0 dc 0.4
Itail_ota vdd s_ota dc 140u
xota da_ota db_ota ga_ota gb_ota s_ota diffpair_ota

* diffpair_lg: pfet 16 x 5/1 per side, well on VDD, 200 uA tail, gates at 0.2 V, drains at 0.4 V
Vcm_lg cm_lg 0 dc 0.2
Ega_lg ga_lg cm_lg x 0 1
Vgb_lg gb_lg cm_lg dc 0
Vda_lg da_lg vd_lg dc 0
Vdb_lg db_lg vd_lg dc 0
Vd_lg vd_lg 0 dc 0.4
Itail_lg vdd s_lg dc 200u
xlg da_lg db_lg ga_lg gb_lg s_lg vdd diffpair_lg

.control
set num_threads=1
dc Vsweep -5m 5m 5u
foreach size sm ota lg
  let idiff_$size = i(vda_$size) - i(vdb_$size)
  meas dc vos_$size when idiff_$size=0
  let off = abs(vos_$size) * 1e6
  echo "diffpair_$size, offset in uV:"
  echo "offset_uv = $&off"
end
.endc
.end
