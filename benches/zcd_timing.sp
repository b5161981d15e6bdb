zcd_timing
* ============================================================================
* zcd_timing.sp : zero-current detector delays, arming and recovery
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* run selects the stimulus: 1 and 2 ramp the current through SW1 and SW2
* to find the trips, 3 and 4 step it around them, 5 drives lx1 through the
* phases. ith and itl are the trips found by the ramps, dih and dil the
* steps that give 5 mV on the switches.
.param run=1 ith=3m itl=3m dih=10m dil=12m big=100m
.param r1={run == 1} r2={run == 2} r3={run == 3} r4={run == 4} r5={run == 5}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvin  vin   0     {vdd}
vmda  vin   vdut  0
vmin  vin   vinp  0
vvoa  voa   0     {voa}
ibs   vin   ib    10u
rbs   vin   ib    10meg

* ----------------------------------------------------------------------------
* Switch node
* ----------------------------------------------------------------------------
* SW1 and SW2 copies of the power stage's arrays, one stepped current for the
* inductor, and a forced path for the phase run
xsw1  lx    g1    vin   vin   sg13_hv_pmos w=16u l=0.4u ng=4 m=1000
xsw2  lx    g2    0     0     sg13_hv_nmos w=8u  l=0.45u ng=2 m=730
vg1   g1    0     {vdd*(1 - r1 - r3)}
vg2   g2    0     {vdd*(r2 + r4)}
ilx   lx    0     pwl(0 {(r1 + r2)*15m + r3*(ith + dih) + r4*(itl + dil)}
+                     100n {(r1 + r2)*15m + r3*(ith + dih) + r4*(itl + dil)}
+                     101n {(r1 + r2)*15m + r3*(ith - dih) + r4*(itl - dil)}
+                     120n {(r1 + r2)*15m + r3*(ith - dih) + r4*(itl - dil)}
+                     160n {(r1 + r2)*(15m - 17m*40n/3u) + r3*(ith - dih) + r4*(itl - dil)}
+                     161n {(r1 + r2)*(15m - 17m*41n/3u) + r3*(ith + big) + r4*(itl + big)}
+                     300n {(r1 + r2)*(15m - 17m*180n/3u) + r3*(ith + big) + r4*(itl + big)}
+                     301n {(r1 + r2)*(15m - 17m*181n/3u) + r3*(ith - dih) + r4*(itl - dil)}
+                     3.12u {(r1 + r2)*(-2m) + r3*(ith - dih) + r4*(itl - dil)})

* 2-2 (SW2, 50 mA), dead time at -0.7 V, 1 (SW1, 60 mA), ramp to -1 mA,
* dead time at vin + 0.7 V, 2-2 again, ramp to -2 mA; then both entries once
* more with 2 mA of reverse current. Arms follow 47 ns after each entry, as
* the sequencer blanks three clocks.
vlx   lxf   vin   pwl(0 {-vdd-20m} 200n {-vdd-20m} 201n {-vdd-0.7} 205n {-vdd-0.7}
+                     206n -30m 300n -30m 350n 0.5m 400n 0.5m 401n 0.7 405n 0.7
+                     406n {-vdd-20m} 500n {-vdd-20m} 550n {-vdd+1m} 600n {-vdd+1m}
+                     601n {-vdd-0.7} 605n {-vdd-0.7} 606n 1m 700n 1m
+                     701n 0.7 705n 0.7 706n {-vdd+1m})
rlx   lxf   lx    {r5 ? 1 : 1e9}

* ----------------------------------------------------------------------------
* Arms
* ----------------------------------------------------------------------------
* 0.5 ns edges. The event runs re-arm at 200 ns and 450 ns, the phase run
* arms each detector 47 ns after its entries.
varh  armh  0     pwl(0 0 50n 0 50.5n {voa*(r1 + r3)} 150n {voa*(r1 + r3)}
+                     150.5n {voa*r1} 200n {voa*r1} 200.5n {voa*(r1 + r3)}
+                     252n {voa*(r1 + r3)} 252.5n {voa*(r1 + r3 + r5)}
+                     350n {voa*(r1 + r3 + r5)} 350.5n {voa*(r1 + r5)}
+                     400n {voa*(r1 + r5)} 400.5n {voa*r1} 450n {voa*r1}
+                     450.5n {voa*(r1 + r3)} 652n {voa*(r1 + r3)}
+                     652.5n {voa*(r1 + r3 + r5)} 700n {voa*(r1 + r3 + r5)}
+                     700.5n {voa*(r1 + r3)})
varl  arml  0     pwl(0n 0 50n 0 50.5n {voa*(r2 + r4)} 150n {voa*(r2 + r4)}
+                     150.5n {voa*r2} 200n {voa*r2} 200.5n {voa*(r2 + r4)}
+                     350n {voa*(r2 + r4)} 350.5n {voa*r2} 450n {voa*r2}
+                     450.5n {voa*(r2 + r4)} 452n {voa*(r2 + r4)}
+                     452.5n {voa*(r2 + r4 + r5)} 600n {voa*(r2 + r4 + r5)}
+                     600.5n {voa*(r2 + r4)} 752n {voa*(r2 + r4)}
+                     752.5n {voa*(r2 + r4 + r5)})

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut  vdut  0 voa vinp lx 0 armh arml ib zh zl zcd
czh   zh    0     10f
czl   zl    0     10f

.save v(vin) v(voa) v(lx) v(zh) v(zl) v(armh) v(arml) i(vmda) i(vmin)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
* trips, on slow ramps, to centre the steps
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
set ithv = $&ih
set thmv = $&trip_h_mv
let dh = 5m*trip_h_ma/trip_h_mv
set dhv = $&dh

alterparam run = 2
reset
tran 1n 3.2u
meas tran tlot when v(zl)=$halfv rise=1
let il = 15m - 17m*(tlot - 120n)/3u
meas tran vlxl find v(lx) at=$&tlot
let trip_l_ma = il*1e3
let trip_l_mv = -vlxl*1e3
set itlv = $&il
set tlmv = $&trip_l_mv
let dl = 5m*trip_l_ma/trip_l_mv
set dlv = $&dl

* events around the trips
alterparam ith = $ithv
alterparam dih = $dhv
alterparam run = 3
reset
tran 0.1n 500n
let vth = v(vin)[0] - $thmv*1e-3
meas tran tx1 when v(lx)=$&vth rise=1
meas tran tz1 when v(zh)=$halfv rise=1
meas tran tx2 when v(lx)=$&vth rise=2
meas tran tz2 when v(zh)=$halfv rise=2
meas tran ta1 when v(armh)=$halfv fall=1
meas tran tr1 when v(zh)=$halfv fall=1
meas tran ta3 when v(armh)=$halfv rise=3
meas tran tz3 when v(zh)=$halfv rise=3
meas tran dish max v(zh) from=355n to=450n
let delay_h_ns = (tz1 - tx1)*1e9
let delay_large_h_ns = (tz2 - tx2)*1e9
let reset_h_ns = (tr1 - ta1)*1e9
let arm_set_h_ns = (tz3 - ta3)*1e9
set d1 = $&delay_h_ns
set d2 = $&delay_large_h_ns
set d3 = $&reset_h_ns
set d4 = $&arm_set_h_ns
set d5 = $&dish

alterparam itl = $itlv
alterparam dil = $dlv
alterparam run = 4
reset
tran 0.1n 500n
let vtl = -$tlmv*1e-3
meas tran ty1 when v(lx)=$&vtl rise=1
meas tran tw1 when v(zl)=$halfv rise=1
meas tran ty2 when v(lx)=$&vtl rise=2
meas tran tw2 when v(zl)=$halfv rise=2
meas tran ta1 when v(arml)=$halfv fall=1
meas tran tr2 when v(zl)=$halfv fall=1
meas tran ta3 when v(arml)=$halfv rise=3
meas tran tw3 when v(zl)=$halfv rise=3
meas tran disl max v(zl) from=355n to=450n
let delay_l_ns = (tw1 - ty1)*1e9
let delay_large_l_ns = (tw2 - ty2)*1e9
let reset_l_ns = (tr2 - ta1)*1e9
let arm_set_l_ns = (tw3 - ta3)*1e9
set e1 = $&delay_l_ns
set e2 = $&delay_large_l_ns
set e3 = $&reset_l_ns
set e4 = $&arm_set_l_ns
set e5 = $&disl

* phases
alterparam run = 5
reset
tran 0.1n 800n
meas tran falseh max v(zh) from=253n to=300n
meas tran falsel max v(zl) from=453n to=500n
meas tran tah when v(armh)=$halfv rise=1 td=600n
meas tran tzh when v(zh)=$halfv rise=1 td=600n
meas tran tal when v(arml)=$halfv rise=1 td=700n
meas tran tzl when v(zl)=$halfv rise=1 td=700n
let isup = i(vmda) + i(vmin)
meas tran iph avg isup from=260n to=295n
meas tran ipl avg isup from=460n to=495n
let rec_set_h_ns = (tzh - tah)*1e9
let rec_set_l_ns = (tzl - tal)*1e9
let idd = iph
if ipl > iph
  let idd = ipl
end
let idd_ua = idd*1e6
set f1 = $&falseh
set f2 = $&falsel
set f3 = $&rec_set_h_ns
set f4 = $&rec_set_l_ns
set f5 = $&idd_ua

echo "delay_h_ns = $d1"
echo "delay_l_ns = $e1"
echo "delay_large_h_ns = $d2"
echo "delay_large_l_ns = $e2"
echo "reset_h_ns = $d3"
echo "reset_l_ns = $e3"
echo "arm_set_h_ns = $d4"
echo "arm_set_l_ns = $e4"
echo "disarmed_max_h_v = $d5"
echo "disarmed_max_l_v = $e5"
echo "recovery_false_h_v = $f1"
echo "recovery_false_l_v = $f2"
echo "recovery_set_h_ns = $f3"
echo "recovery_set_l_ns = $f4"
echo "idd_ua = $f5"
.endc
.end
