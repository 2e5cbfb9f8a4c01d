* divider: v(mid)/v(in) of each divider of the caparray bank sizes with its wiring, against 1/(1 + N)
* Each divider is driven alone by 1 V AC on its in, with its gnd, the dummy ring and the
* other divider's in and gnd at 0, and both mids open. Every lower unit equals the upper
* one, so N lower units give 1/(1 + N).

* caparray_bank_a: one 4 x 4 um unit over 15 a side
Va_p in_a_p 0 dc 0 ac 1
xa_p in_a_p mid_a_p 0 0 idle_a_n 0 0 caparray_bank_a
Va_n in_a_n 0 dc 0 ac 1
xa_n 0 idle_a_p 0 in_a_n mid_a_n 0 0 caparray_bank_a

* caparray_bank_b: one 8 x 8 um unit over 2 a side
Vb_p in_b_p 0 dc 0 ac 1
xb_p in_b_p mid_b_p 0 0 idle_b_n 0 0 caparray_bank_b
Vb_n in_b_n 0 dc 0 ac 1
xb_n 0 idle_b_p 0 in_b_n mid_b_n 0 0 caparray_bank_b

.control
set num_threads=1
ac lin 1 1meg 1meg

* fractions, and their errors against 1/(1 + N) in %
let f_a_p = mag(v(mid_a_p))
let f_a_n = mag(v(mid_a_n))
let f_b_p = mag(v(mid_b_p))
let f_b_n = mag(v(mid_b_n))
let e_a_p = 100 * (f_a_p * 16 - 1)
let e_a_n = 100 * (f_a_n * 16 - 1)
let e_b_p = 100 * (f_b_p * 3 - 1)
let e_b_n = 100 * (f_b_n * 3 - 1)
echo "caparray_bank_a p and n, fraction against 1/16 and its error in %:"
echo "fraction_a_p = $&f_a_p"
echo "signed_error_a_p_pct = $&e_a_p"
echo "fraction_a_n = $&f_a_n"
echo "signed_error_a_n_pct = $&e_a_n"
echo "caparray_bank_b p and n, fraction against 1/3 and its error in %:"
echo "fraction_b_p = $&f_b_p"
echo "signed_error_b_p_pct = $&e_b_p"
echo "fraction_b_n = $&f_b_n"
echo "signed_error_b_n_pct = $&e_b_n"

* worst magnitude of the four
let err = abs(e_a_p)
if abs(e_a_n) > err
  let err = abs(e_a_n)
end
if abs(e_b_p) > err
  let err = abs(e_b_p)
end
if abs(e_b_n) > err
  let err = abs(e_b_n)
end
echo "error_pct = $&err"
.endc
.end
