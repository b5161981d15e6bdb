zcd_trip
* ============================================================================
* zcd_trip.sp : zero-current detector trips, delays, arming and recovery
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ka selects the trip ramp, kb the event run. ith and itl are the trip
* currents found by the ramp, dih and dil the currents that give 5 mV on
* the switches.
.param ka=1 kb=0 ith=3m itl=3m dih=10m dil=12m big=100m

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvin  vin   0     {vdd}
vmeas vin   vddr  0
vvoa  voa   0     {voa}
ibh   vin   ibh   10u
rbh   vin   ibh   10meg
ibl   vin   ibl   10u
rbl   vin   ibl   10meg
ibr   vin   ibr   10u
rbr   vin   ibr   10meg

* ----------------------------------------------------------------------------
* High side through a replica of SW1
* ----------------------------------------------------------------------------
xsw1  lxh   0     vin   vin   sg13_hv_pmos w=16u l=0.4u ng=4 m=1000
ilh1  lxh   0     pwl(0 {ka*15m} 200n {ka*15m} 3.2u {-ka*2m})
ilh2  lxh   0     pwl(0 {kb*(ith+dih)} 100n {kb*(ith+dih)} 101n {kb*(ith-dih)}
+                     160n {kb*(ith-dih)} 161n {kb*(ith+big)} 300n {kb*(ith+big)}
+                     301n {kb*(ith-dih)})
xh    vin   0 voa vin lxh 0 arm 0 ibh zh1 zl1 zcd

* ----------------------------------------------------------------------------
* Low side through a 0.4 Ohm SW2
* ----------------------------------------------------------------------------
xsw2  lxl   vin   0     0     sg13_hv_nmos w=8u l=0.45u ng=2 m=720
ill1  lxl   0     pwl(0 {ka*15m} 200n {ka*15m} 3.2u {-ka*2m})
ill2  lxl   0     pwl(0 {kb*(itl+dil)} 100n {kb*(itl+dil)} 101n {kb*(itl-dil)}
+                     160n {kb*(itl-dil)} 161n {kb*(itl+big)} 300n {kb*(itl+big)}
+                     301n {kb*(itl-dil)})
xl    vin   0 voa vin lxl 0 0 arm ibl zh2 zl2 zcd

* shared arm, 0.5 ns edges
varm  arm   0     pwl(0 0 50n 0 50.5n {voa} 150n {voa} 150.5n {ka*voa}
+                     200n {ka*voa} 200.5n {voa} 350n {voa} 350.5n {ka*voa}
+                     450n {ka*voa} 450.5n {voa})

* sequencer inputs
czh1  zh1   0     10f
czl2  zl2   0     10f

* ----------------------------------------------------------------------------
* Recovery: lx1 driven through the phases
* ----------------------------------------------------------------------------
* 2-2 (SW2, 50 mA), dead time at -0.7 V, 1 (SW1, 60 mA), ramp to -1 mA,
* dead time at vin + 0.7 V, 2-2 again, ramp to -2 mA; then both entries once
* more with the current already below the trip. Arms follow 47 ns after
* each entry, as the sequencer blanks three clocks.
vlx   lxr   vin   pwl(0 {-vdd-20m} 200n {-vdd-20m} 201n {-vdd-0.7} 205n {-vdd-0.7}
+                     206n -30m 300n -30m 350n 0.5m 400n 0.5m 401n 0.7 405n 0.7
+                     406n {-vdd-20m} 500n {-vdd-20m} 550n {-vdd+1m} 600n {-vdd+1m}
+                     601n {-vdd-0.7} 605n {-vdd-0.7} 606n -0.5m 700n -0.5m
+                     701n 0.7 705n 0.7 706n {-vdd+0.3m})
rlx   lxr   lxd   1
varh  armh  0     pwl(0 0 252n 0 252.5n {voa} 400n {voa} 400.5n 0
+                     652n 0 652.5n {voa} 700n {voa} 700.5n 0)
varl  arml  0     pwl(0 0 452n 0 452.5n {voa} 600n {voa} 600.5n 0
+                     752n 0 752.5n {voa})
xr    vddr  0 voa vin lxd 0 armh arml ibr zhr zlr zcd
czhr  zhr   0     10f
czlr  zlr   0     10f

.save v(vin) v(voa) v(lxh) v(lxl) v(zh1) v(zl2) v(arm) v(zhr) v(zlr)
+     v(armh) v(arml) v(lxd) i(vmeas)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
* trip ramps and recovery
alterparam ka = 1
alterparam kb = 0
reset
tran 0.1n 3.2u
let half = v(voa)[0]/2
set halfv = $&half
meas tran thit when v(zh1)=$halfv rise=1
meas tran tlot when v(zl2)=$halfv rise=1
let ih = 15m - 17m*(thit - 200n)/3u
let il = 15m - 17m*(tlot - 200n)/3u
meas tran vlxh find v(lxh) at=$&thit
meas tran vlxl find v(lxl) at=$&tlot
let trip_h_ma = ih*1e3
let trip_l_ma = il*1e3
let trip_h_mv = (v(vin)[0] - vlxh)*1e3
let trip_l_mv = -vlxl*1e3
let ron_h = trip_h_mv/trip_h_ma
let ron_l = trip_l_mv/trip_l_ma
let dh = 5m/ron_h
let dl = 5m/ron_l
set tha = $&trip_h_ma
set thv = $&trip_h_mv
set tla = $&trip_l_ma
set tlv = $&trip_l_mv
set ithv = $&ih
set itlv = $&il
set dhv = $&dh
set dlv = $&dl

meas tran falseh max v(zhr) from=253n to=300n
meas tran falsel max v(zlr) from=453n to=500n
meas tran tah when v(armh)=$halfv rise=1 td=600n
meas tran tzh when v(zhr)=$halfv rise=1 td=600n
meas tran tal when v(arml)=$halfv rise=1 td=700n
meas tran tzl when v(zlr)=$halfv rise=1 td=700n
meas tran iph avg i(vmeas) from=260n to=295n
meas tran ipl avg i(vmeas) from=460n to=495n
let rec_set_h_ns = (tzh - tah)*1e9
let rec_set_l_ns = (tzl - tal)*1e9
let idd = iph
if ipl > iph
  let idd = ipl
end
let idd_ua = idd*1e6
set fh = $&falseh
set fl = $&falsel
set rsh = $&rec_set_h_ns
set rsl = $&rec_set_l_ns
set iddv = $&idd_ua

* events
alterparam ith = $ithv
alterparam itl = $itlv
alterparam dih = $dhv
alterparam dil = $dlv
alterparam ka = 0
alterparam kb = 1
reset
tran 0.05n 500n
let vth = v(vin)[0] - $thv*1e-3
let vtl = -$tlv*1e-3
meas tran tx1 when v(lxh)=$&vth rise=1
meas tran tz1 when v(zh1)=$halfv rise=1
meas tran tx2 when v(lxh)=$&vth rise=2
meas tran tz2 when v(zh1)=$halfv rise=2
meas tran ty1 when v(lxl)=$&vtl rise=1
meas tran tw1 when v(zl2)=$halfv rise=1
meas tran ty2 when v(lxl)=$&vtl rise=2
meas tran tw2 when v(zl2)=$halfv rise=2
meas tran ta1 when v(arm)=$halfv fall=1
meas tran tr1 when v(zh1)=$halfv fall=1
meas tran tr2 when v(zl2)=$halfv fall=1
meas tran ta3 when v(arm)=$halfv rise=3
meas tran tz3 when v(zh1)=$halfv rise=3
meas tran tw3 when v(zl2)=$halfv rise=3
meas tran dish max v(zh1) from=355n to=450n
meas tran disl max v(zl2) from=355n to=450n
let delay_h_ns = (tz1 - tx1)*1e9
let delay_l_ns = (tw1 - ty1)*1e9
let delay_large_h_ns = (tz2 - tx2)*1e9
let delay_large_l_ns = (tw2 - ty2)*1e9
let reset_h_ns = (tr1 - ta1)*1e9
let reset_l_ns = (tr2 - ta1)*1e9
let arm_set_h_ns = (tz3 - ta3)*1e9
let arm_set_l_ns = (tw3 - ta3)*1e9

echo "trip_h_mv = $thv"
echo "trip_h_ma = $tha"
echo "trip_l_mv = $tlv"
echo "trip_l_ma = $tla"
echo "delay_h_ns = $&delay_h_ns"
echo "delay_l_ns = $&delay_l_ns"
echo "delay_large_h_ns = $&delay_large_h_ns"
echo "delay_large_l_ns = $&delay_large_l_ns"
echo "reset_h_ns = $&reset_h_ns"
echo "reset_l_ns = $&reset_l_ns"
echo "arm_set_h_ns = $&arm_set_h_ns"
echo "arm_set_l_ns = $&arm_set_l_ns"
echo "disarmed_max_h_v = $&dish"
echo "disarmed_max_l_v = $&disl"
echo "recovery_false_h_v = $fh"
echo "recovery_false_l_v = $fl"
echo "recovery_set_h_ns = $rsh"
echo "recovery_set_l_ns = $rsl"
echo "idd_ua = $iddv"
.endc
.end
