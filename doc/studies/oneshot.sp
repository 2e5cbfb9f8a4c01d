* oneshot: summing-node short from the rising edge of phi1, of kit devices, width over corners and no closing at the end of phi1

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options rshunt=1e12

.subckt inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* slow stage: long devices into a MiM load
.subckt slow a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
Xc y vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
.ends

.subckt nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xpb y b m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends

.subckt nand2 a b y vdd vss
Xna y a m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* The latch is armed by phi2 and disarmed by phi1 delayed, so the short closes only
* while phi1 is high and its delayed copy is not, once after each phi2.
.subckt oneshot phi1 phi2 short shortb vdd vss
xd1 phi1 d1 vdd vss slow
xd2 d1 late vdd vss inv
xr late qb armed vdd vss nor2
xs phi2 armed qb vdd vss nor2
xg phi1 armed shortb vdd vss nand2
xo shortb short vdd vss inv
.ends

Vdd vdd 0 1.8
* 10 MHz: phi2 0.5 to 47.5 ns, phi1 51 to 98 ns, phi1e 56 to 97 ns. In the third period
* phi1 drops for 3 ns and rises again without a phi2 between, which must not close the short.
Vphi2 phi2 0 pulse(0 1.8 0.5n 0.2n 0.2n 46.8n 100n)
Vphi1 phi1 0 pwl(0 0 51n 0 51.2n 1.8 98n 1.8 98.2n 0 151n 0 151.2n 1.8 198n 1.8 198.2n 0
+ 251n 0 251.2n 1.8 270n 1.8 270.2n 0 273n 0 273.2n 1.8 298n 1.8 298.2n 0 351n 0 351.2n 1.8 398n 1.8 398.2n 0)
Vphi1e phi1e 0 pwl(0 0 56n 0 56.2n 1.8 97n 1.8 97.2n 0 156n 0 156.2n 1.8 197n 1.8 197.2n 0
+ 256n 0 256.2n 1.8 297n 1.8 297.2n 0 356n 0 356.2n 1.8 397n 1.8 397.2n 0)
xshot phi1 phi2 short shortb vdd 0 oneshot

* the short itself between two summing nodes that the phi1 kick left 0.6 V apart,
* 0.53 pF each (C1 and C2 of one side)
Xsn sump short sumn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
Xsp sump shortb sumn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
Xcp sump 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xcn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ic v(sump)=0.54 v(sumn)=-0.06

.control
set num_threads=1
tran 0.02n 420n uic

* width of the short after the first phi1 rise, and its end against phi1e
meas tran rise1 when v(short)=0.9 rise=1
meas tran fall1 when v(short)=0.9 fall=1
let width_ns = (fall1 - rise1) * 1e9
let before_phi1e_ns = (56.1e-9 - fall1) * 1e9
echo "width_ns = $&width_ns"
echo "end_before_phi1e_ns = $&before_phi1e_ns"

* the delayed copy of phi1 that disarms the latch, from phi1's own crossing
meas tran phi1_mid when v(phi1)=0.9 rise=1
meas tran late_mid when v(xshot.late)=0.9 rise=1
let late_ns = (late_mid - phi1_mid) * 1e9
echo "late_delay_ns = $&late_ns"

* the short in each window: closed once at each phi1 that follows a phi2 (51, 151 and
* 351 ns), open at each end of phi1 and at the second rise of the third period
meas tran peak_first max v(short) from=50n to=60n
meas tran peak_end1 max v(short) from=90n to=150n
meas tran peak_second max v(short) from=150n to=160n
meas tran peak_end2 max v(short) from=190n to=250n
meas tran peak_third max v(short) from=250n to=260n
meas tran peak_bounce max v(short) from=260n to=350n
meas tran peak_fourth max v(short) from=350n to=360n
meas tran peak_end4 max v(short) from=390n to=420n
let open_peak = peak_end1
if peak_end2 > open_peak
  let open_peak = peak_end2
end
if peak_bounce > open_peak
  let open_peak = peak_bounce
end
if peak_end4 > open_peak
  let open_peak = peak_end4
end
let closed_low = peak_first
if peak_second < closed_low
  let closed_low = peak_second
end
if peak_third < closed_low
  let closed_low = peak_third
end
if peak_fourth < closed_low
  let closed_low = peak_fourth
end
echo "closed_peak_least_v = $&closed_low"
echo "open_peak_most_v = $&open_peak"

* what the short does: the summing nodes' difference at phi1e rise
meas tran gap_p find v(sump) at=56n
meas tran gap_n find v(sumn) at=56n
let gap_mv = (gap_p - gap_n) * 1000
echo "summing_gap_at_phi1e_mv = $&gap_mv"
.endc
