* tgate: on-resistance of each tgate size against the voltage it passes

Vdd vdd 0 {vdd}

* Both ends sit 0.5 mV either side of the swept level x. Ron is 1 mV over the mean of
* the currents in and out, so leakage from the ends to the rails, equal on both sides,
* drops out.
Vx x 0 dc 0.9
Vhi hi x dc 0.5m
Vlo x lo dc 0.5m

* switches on: en at VDD, enb at VSS
Va_sm hi a_sm dc 0
Vb_sm b_sm lo dc 0
xsm a_sm b_sm vdd 0 vdd 0 tgate_sm

Va_dac hi a_dac dc 0
Vb_dac b_dac lo dc 0
xdac a_dac b_dac vdd 0 vdd 0 tgate_dac

Va_lg hi a_lg dc 0
Vb_lg b_lg lo dc 0
xlg a_lg b_lg vdd 0 vdd 0 tgate_lg

.control
set num_threads=1
dc Vx 0.2 1.6 0.05

foreach size sm dac lg
  let ron_$size = 1e-3 / ((i(va_$size) + i(vb_$size)) / 2)
end

* table in ohm, to 0.1 ohm
echo "tgate on-resistance in ohm"
echo "     volts  tgate_sm  tgate_dac  tgate_lg"
let k = 0
while k < length(v(x))
  let level = floor(v(x)[k] * 100 + 0.5) / 100
  let rsm = floor(ron_sm[k] * 10 + 0.5) / 10
  let rdac = floor(ron_dac[k] * 10 + 0.5) / 10
  let rlg = floor(ron_lg[k] * 10 + 0.5) / 10
  echo "row $&level $&rsm $&rdac $&rlg"
  let k = k + 1
end
echo "end of table"

* worst case on a 10 mV grid over 0.4 to 1.4 V, so the peak near 1 V is not missed
dc Vx 0.4 1.4 0.01
foreach size sm dac lg
  let r = 1e-3 / ((i(va_$size) + i(vb_$size)) / 2)
  let ron_$size = r
  let worst_$size = vecmax(r)
  let at_$size = v(x)[0]
  let k = 0
  while k < length(r)
    if r[k] >= vecmax(r)
      let at_$size = v(x)[k]
    end
    let k = k + 1
  end
end
echo "tgate_sm, worst over 0.4 to 1.4 V, at $&at_sm V:"
echo "ron_max_ohm = $&worst_sm"
echo "ron_max_sm_ohm = $&worst_sm"
echo "tgate_dac, worst over 0.4 to 1.4 V, at $&at_dac V:"
echo "ron_max_ohm = $&worst_dac"
echo "ron_max_dac_ohm = $&worst_dac"
echo "tgate_lg, worst over 0.4 to 1.4 V, at $&at_lg V:"
echo "ron_max_ohm = $&worst_lg"
echo "ron_max_lg_ohm = $&worst_lg"

* DAC switch at refn, vcm and refp
let refn = ron_dac[0]
let vcm = ron_dac[50]
let refp = ron_dac[100]
let refs = refn
if vcm > refs
  let refs = vcm
end
if refp > refs
  let refs = refp
end
echo "tgate_dac at refn 0.4 V, vcm 0.9 V and refp 1.4 V: $&refn $&vcm $&refp ohm"
echo "ron_ref_dac_ohm = $&refs"
.endc
.end
