output_comparator_delay
* ============================================================================
* output_comparator_delay.sp : output comparator delay, offset, arming, ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ka selects the offset ramp, kb the event run and kc the ramp run, in which
* a slow servo holds vfb on the threshold while the slope ramp moves it.
.param vrf=0.4 thr=0.4 ovd=5m big=100m ka=1 kb=0 kc=0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda  vdda  0     {vdd}
vmeas vdda  vddut 0
vvoa  voa   0     {voa}
ibias vdda  ibias 10u
rbias vdda  ibias 10meg

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
xdut  vddut 0 voa vfb vref ren arm ibias ok output_comparator
* sequencer input
cok   ok    0     10f

* shared reference
vvref vrs   0     {vrf}
rvref vrs   vref  1k
cvref vref  0     1p

* divider tap, 150 kOhm Thevenin
vramp vf1   srv   pwl(0 {ka*(vrf-30m)} 2u {ka*(vrf+30m)})
vstep vf2   vf1   pwl(0 {kb*(thr-ovd)} 100n {kb*(thr-ovd)} 101n {kb*(thr+ovd)}
+                     160n {kb*(thr+ovd)} 161n {kb*(thr-big)} 300n {kb*(thr-big)}
+                     301n {kb*(thr+ovd)})
rvfb  vf2   vfb   150k
cvfb  vfb   0     3f

* servo, 8 MHz loop, idle unless kc = 1
bsrv  srv   0     i = {kc}*1e-7*(v(xdut.set)-0.6)
csrv  srv   0     1p
rsrv  srv   0     1g

* arm and ramp_en, 0.5 ns edges
varm  arm   0     pwl(0 0 50n 0 50.5n {(ka+kb)*voa} 150n {(ka+kb)*voa}
+                     150.5n {ka*voa} 200n {ka*voa} 200.5n {(ka+kb)*voa}
+                     350n {(ka+kb)*voa} 350.5n {ka*voa} 450n {ka*voa}
+                     450.5n {(ka+kb)*voa})
vren  ren   0     pwl(0 0 500n 0 500.5n {kc*voa} 1000n {kc*voa} 1000.5n 0)

.save v(vfb) v(vref) v(ok) v(arm) v(ren) v(voa) v(xdut.ramp) v(xdut.tail)
+     i(vmeas)

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
* offset
alterparam ka = 1
alterparam kb = 0
alterparam kc = 0
reset
tran 0.1n 2.05u
let half = v(voa)[0]/2
set halfv = $&half
meas tran vtrip find v(vfb) when v(ok)=$halfv rise=1
meas tran vrtrip find v(vref) when v(ok)=$halfv rise=1
let offset_mv = (vtrip - vrtrip)*1e3
set offset = $&offset_mv
set thrv = $&vtrip

* events
alterparam thr = $thrv
alterparam ka = 0
alterparam kb = 1
reset
tran 0.05n 500n
meas tran tx1 when v(vfb)=$thrv rise=1
meas tran to1 when v(ok)=$halfv rise=1
meas tran ta1 when v(arm)=$halfv fall=1
meas tran tr1 when v(ok)=$halfv fall=1
meas tran tx2 when v(vfb)=$thrv rise=2
meas tran to2 when v(ok)=$halfv rise=2
meas tran ta3 when v(arm)=$halfv rise=3
meas tran to3 when v(ok)=$halfv rise=3
meas tran okmax max v(ok) from=355n to=450n
meas tran iavg avg i(vmeas) from=60n to=95n
let delay_ns = (to1 - tx1)*1e9
let delay_large_ns = (to2 - tx2)*1e9
let reset_ns = (tr1 - ta1)*1e9
let arm_set_ns = (to3 - ta3)*1e9
let idd_ua = iavg*1e6
set delay = $&delay_ns
set large = $&delay_large_ns
set rst = $&reset_ns
set armset = $&arm_set_ns
set okm = $&okmax
set idd = $&idd_ua

* slope ramp
alterparam kb = 0
alterparam kc = 1
reset
tran 0.2n 1.1u
meas tran v0 avg v(vfb) from=450n to=500n
meas tran v100 find v(vfb) at=600n
meas tran v200 find v(vfb) at=700n
meas tran v400 find v(vfb) at=900n
let r100 = (v0 - v100)*1e3
let r200 = (v0 - v200)*1e3
let r400 = (v0 - v400)*1e3
let well = v(xdut.ramp) - v(xdut.tail)
meas tran wtop find well at=1000n
meas tran wend find well at=1020n
let ramp_left_pct = wend/wtop*100
set ra = $&r100
set rb = $&r200
set rc = $&r400
set rr = $&ramp_left_pct

echo "delay_ns = $delay"
echo "delay_large_ns = $large"
echo "offset_mv = $offset"
echo "reset_ns = $rst"
echo "arm_set_ns = $armset"
echo "disarmed_max_v = $okm"
echo "idd_ua = $idd"
echo "ramp_mv_100ns = $ra"
echo "ramp_mv_200ns = $rb"
echo "ramp_mv_400ns = $rc"
echo "ramp_left_20ns_pct = $rr"
.endc
.end
