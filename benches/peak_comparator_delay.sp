peak_comparator_delay
* ============================================================================
* peak_comparator_delay.sp : peak comparator delay, offset and arming
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ka selects the offset ramp, kb the event run. thr is the threshold found by
* the ramp, so the 5 mV steps are taken about the real trip point.
.param vcm=0.3 thr=0.3 ovd=5m big=100m ka=1 kb=0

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
xdut  vddut 0 voa vps vc arm ibias pk peak_comparator
* sequencer input
cpk   pk    0     10f

* integrator output
vvc   vcs   0     {vcm}
rvc   vcs   vc    1k
cvc   vc    0     2p

* sensor output through its 4 kOhm resistor
vramp vp1   0     pwl(0 {ka*(vcm-30m)} 3u {ka*(vcm+30m)})
vstep vp2   vp1   pwl(0 {kb*(thr-ovd)} 100n {kb*(thr-ovd)} 101n {kb*(thr+ovd)}
+                     160n {kb*(thr+ovd)} 161n {kb*(thr-big)} 300n {kb*(thr-big)}
+                     301n {kb*(thr+ovd)})
rvps  vp2   vps   4k

* arm, 0.5 ns edges
varm1 arm1  0     pwl(0 0 50n 0 50.5n {ka*voa})
varm2 arm   arm1  pwl(0 0 50n 0 50.5n {kb*voa} 150n {kb*voa} 150.5n 0
+                     200n 0 200.5n {kb*voa} 350n {kb*voa} 350.5n 0
+                     450n 0 450.5n {kb*voa})

.save v(vps) v(vc) v(pk) v(arm) v(voa) i(vmeas)

* ----------------------------------------------------------------------------
* Runs: offset ramp, then events, from vc = 0.1 V to above the clamp
* ----------------------------------------------------------------------------
.control
set delay = 0
set large = 0
set rst = 0
set armset = 0
set dismax = 0
set offmin = 1e3
set offmax = -1e3
set off30 = 0
set idd = 0
foreach cm 0.1 0.3 0.44 0.5
  alterparam vcm = $cm
  alterparam ka = 1
  alterparam kb = 0
  reset
  tran 0.1n 3.05u
  let half = v(voa)[0]/2
  set halfv = $&half
  meas tran vtrip find v(vps) when v(pk)=$halfv rise=1
  meas tran vcref find v(vc) when v(pk)=$halfv rise=1
  let off = (vtrip - vcref)*1e3
  if off < $offmin
    set offmin = $&off
  end
  if off > $offmax
    set offmax = $&off
  end
  if $cm = 0.3
    set off30 = $&off
  end
  set thrv = $&vtrip
  alterparam thr = $thrv
  alterparam ka = 0
  alterparam kb = 1
  reset
  tran 0.05n 500n
  meas tran tx1 when v(vps)=$thrv rise=1
  meas tran tp1 when v(pk)=$halfv rise=1
  meas tran ta1 when v(arm)=$halfv fall=1
  meas tran tr1 when v(pk)=$halfv fall=1
  meas tran tx2 when v(vps)=$thrv rise=2
  meas tran tp2 when v(pk)=$halfv rise=2
  meas tran ta3 when v(arm)=$halfv rise=3
  meas tran tp3 when v(pk)=$halfv rise=3
  meas tran pkmax max v(pk) from=355n to=450n
  let d1 = (tp1 - tx1)*1e9
  let d2 = (tp2 - tx2)*1e9
  let d3 = (tr1 - ta1)*1e9
  let d4 = (tp3 - ta3)*1e9
  if d1 > $delay
    set delay = $&d1
  end
  if d2 > $large
    set large = $&d2
  end
  if d3 > $rst
    set rst = $&d3
  end
  if d4 > $armset
    set armset = $&d4
  end
  if pkmax > $dismax
    set dismax = $&pkmax
  end
  if $cm = 0.3
    meas tran iavg avg i(vmeas) from=60n to=95n
    let iua = iavg*1e6
    set idd = $&iua
  end
end
echo "delay_ns = $delay"
echo "delay_large_ns = $large"
echo "offset_mv = $off30"
echo "offset_min_mv = $offmin"
echo "offset_max_mv = $offmax"
echo "reset_ns = $rst"
echo "arm_set_ns = $armset"
echo "disarmed_max_v = $dismax"
echo "idd_ua = $idd"
.endc
.end
