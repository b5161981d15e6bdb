zcd_trip
* ============================================================================
* zcd_trip.sp : zero-current detector trips and phase 1 restart
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* run selects the stimulus: 1 and 2 ramp the current through SW1 and SW2
* down through zero to find the trips, 3 restarts phase 1 from zero current.
.param run=1
.param r1={run == 1} r2={run == 2} r3={run == 3}

* In the restart the inductor current rises at the phase 1 slope with VOUTA
* at 1.2 V, and zh is armed 40 ns after SW1 turns on. The arm comes three
* 64 MHz clocks after the phase change and SW1 turns on up to 6.2 ns after
* it (power_switching at ss_cold), which leaves 40.7 ns.
.param slope={(vdd - 1.2)/4.7u} ton=103.5n tarm=40n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvin  vin   0     {vdd}
vvoa  voa   0     {voa}
ibs   vin   ib    10u
rbs   vin   ib    10meg

* ----------------------------------------------------------------------------
* Switch node
* ----------------------------------------------------------------------------
* SW1 and SW2 copies of the power stage's arrays and the inductor current.
* The restart holds lx1 at pgnd through SW2 at zero current, opens SW2 at
* 100 ns and turns SW1 on at ton.
xsw1  lx    g1    vin   vin   sg13_hv_pmos w=16u l=0.4u ng=4 m=1000
xsw2  lx    g2    0     0     sg13_hv_nmos w=8u  l=0.45u ng=2 m=730
vg1   g1    0     pwl(0 {vdd*(1 - r1)} {ton - 1n} {vdd*(1 - r1)} {ton} {vdd*(1 - r1 - r3)})
vg2   g2    0     pwl(0 {vdd*(r2 + r3)} 100n {vdd*(r2 + r3)} 101n {vdd*r2})
ilx   lx    0     pwl(0 {(r1 + r2)*15m} {ton} {(r1 + r2)*15m} 120n
+                     {(r1 + r2)*15m + r3*slope*(120n - ton)} 3.12u
+                     {(r1 + r2)*(-2m) + r3*slope*(3.12u - ton)})

* ----------------------------------------------------------------------------
* Arms
* ----------------------------------------------------------------------------
varh  armh  0     pwl(0 0 50n 0 50.5n {voa*r1} {ton + tarm} {voa*r1}
+                     {ton + tarm + 0.5n} {voa*(r1 + r3)})
varl  arml  0     pwl(0 0 50n 0 50.5n {voa*r2})

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut  vin   0 voa vin lx 0 armh arml ib zh zl zcd
czh   zh    0     10f
czl   zl    0     10f

.save v(vin) v(voa) v(lx) v(zh) v(zl) v(xdut.seth)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
* trips, 15 mA falling to -2 mA in 3 us from 120 ns
alterparam run = 1
reset
tran 1n 3.2u
let half = v(voa)[0]/2
set halfv = $&half
meas tran thit when v(zh)=$halfv rise=1
let ih = 15m - 17m*(thit - 120n)/3u
meas tran vlxh find v(lx) at=$&thit
let trip_h_ma = ih*1e3
let trip_h_mv = (v(vin)[0] - vlxh)*1e3
set thma = $&trip_h_ma
set thmv = $&trip_h_mv

alterparam run = 2
reset
tran 1n 3.2u
meas tran tlot when v(zl)=$halfv rise=1
let il = 15m - 17m*(tlot - 120n)/3u
meas tran vlxl find v(lx) at=$&tlot
let trip_l_ma = il*1e3
let trip_l_mv = -vlxl*1e3
set tlma = $&trip_l_ma
set tlmv = $&trip_l_mv

* Phase 1 restart. The margin is the current at arming less the current at
* which zh's comparator last showed reverse current, up to 100 ns after the
* arm. A comparator that never showed it gives the whole current at arming.
alterparam run = 3
reset
tran 0.1n 243.5n
let slope = (v(vin)[0] - 1.2)/4.7u
let iarm = slope*40n
let vhalf = v(vin)[0]/2
meas tran sethmax max v(xdut.seth) from=103.5n to=243.5n
let irel = 0
if sethmax > vhalf
  meas tran trel when v(xdut.seth)=$&vhalf fall=LAST
  let irel = slope*(trel - 103.5n)
  let sethend = v(xdut.seth)[length(v(xdut.seth)) - 1]
  if sethend > vhalf
    let irel = slope*140n
  end
end
meas tran zhrest max v(zh) from=143.5n to=243.5n
let arming_ma = iarm*1e3
let arming_margin_h_ma = arming_ma - $thma
let restart_margin_h_ma = (iarm - irel)*1e3

echo "trip_h_mv = $thmv"
echo "trip_h_ma = $thma"
echo "trip_l_mv = $tlmv"
echo "trip_l_ma = $tlma"
echo "arming_ma = $&arming_ma"
echo "arming_margin_h_ma = $&arming_margin_h_ma"
echo "restart_margin_h_ma = $&restart_margin_h_ma"
echo "restart_latch_v = $&zhrest"
.endc
.end
