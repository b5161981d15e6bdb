peak_sensor_track : peak sensor tracking lag, gain error and recovery
* ============================================================================
* peak_sensor_track.sp : peak sensor tracking testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      vins   lx1    g1     ib     vps    lp     lp     peak_sensor

* ----------------------------------------------------------------------------
* Cell, bias and load
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vin    20m
ccell  vin    0      10u
vmdda  vin    vdda   0
vmvin  vin    vins   0
ibias  vin    ib     10u
rbias  vin    ib     10meg
xcmp   vdda   vps    vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1

* ----------------------------------------------------------------------------
* SW1 and SW2 stand-ins
* ----------------------------------------------------------------------------
xsw1   lx1    g1     vin    vin    sg13_hv_pmos w=16u l=0.4u ng=4 m=1000
xsw2   lx1    g2     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
vg1    g1s    0      pwl(0 0 20n 0 21n {vdd} 101.5n {vdd} 102.5n 0)
rg1    g1s    g1     20
vg2    g2s    0      pwl(0 0 23n 0 24n {vdd} 99n {vdd} 100n 0)
rg2    g2s    g2     20

* ----------------------------------------------------------------------------
* Inductor current
* ----------------------------------------------------------------------------
* 110 mA until SW1 opens at 20 ns, 20 mA at the phase 1 entry at 102 ns, then
* the phase 2-1 slope of 0.38 A/us up to 110 mA. Two slow steps down to 100
* and 50 mA give the static gain.
il     lx1    0      pwl(0 110m 22n 110m 60n 20m 102n 20m 338.8n 110m 440n 110m 466.3n 100m
+                        616n 100m 747.6n 50m 900n 50m)

.tran 0.05n 900n

.control
save v(vps) v(g1) i(vmdda) i(vmvin)
run

* static gain at the end of each plateau
meas tran v100 avg v(vps) from=580n to=615n
meas tran v50 avg v(vps) from=860n to=899n
let gain_error_50_pct = 100*(v50/0.2-1)
let gain_error_100_pct = 100*(v100/0.4-1)

* lag against the static level on the ramp, which passes 50 mA at 180.9 ns
* and 100 mA at 312.5 ns
meas tran t50 when v(vps)=v50 rise=1 td=130n
meas tran t100 when v(vps)=v100 rise=1 td=250n
let lag_50_ns = (t50-180.9e-9)*1e9
let lag_100_ns = (t100-312.5e-9)*1e9

* recovery: last time the ramp error exceeds 10 mV (2.5 mA) after the entry
let ideal = v50/0.05*(20m+0.38e6*(time-102n-lag_50_ns*1e-9))
let err = abs(v(vps)-ideal)*(time gt 103n)*(time lt 330n)+(time lt 103n)*(time gt 102n)
meas tran trec when err=0.01 fall=last
let recovery_ns = (trec-102.5e-9)*1e9

* supply: vdda pin and the replica beyond its sensed 50 uA
meas tran idda avg i(vmdda) from=860n to=899n
meas tran ivin avg i(vmvin) from=860n to=899n
let idda_ua = idda*1e6
let ivin_extra_ua = ivin*1e6-50
meas tran vps_off max v(vps) from=60n to=100n

print lag_50_ns lag_100_ns gain_error_50_pct gain_error_100_pct recovery_ns
print idda_ua ivin_extra_ua vps_off
.endc

.end
