fw_core_settle : freewheel loop start from preset, settling, ripple and clamp
* ============================================================================
* fw_core_settle.sp : freewheel core settling testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      voa    sw3d   0      g3     p4     ib     iref   rst    0      vc
+      ls     ls     li     li     fw_core

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vdda   20m
ccell  vdda   0      10u
vvoa   voa    0      {voa}
vob    vob    0      {vob}
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
iref   vdda   iref   15u
rref   vdda   iref   10meg
xcmp   vdda   vc     vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1

* ----------------------------------------------------------------------------
* Switch stand-ins
* ----------------------------------------------------------------------------
xsw3   sw3d   g3     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
xk3    lk     vdda   sw3d   0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
vmk    lx2    lk     0
xsw5   lx2    g5     vob    vob    sg13_hv_pmos w=16u l=0.4u ng=4 m=1000

* ----------------------------------------------------------------------------
* Phases, 500 ns cycle
* ----------------------------------------------------------------------------
* 2-1 from 0 to 100 ns (SW3 on, p4 low), 3 up to 250 ns (SW5 on), 4 up to
* 450 ns (SW3 on, p4 high), then 1 with SW5 standing in for the LX2 path. p4
* leads g3 by 2 ns at both edges, as the gate driver delay does.
vg3a   g3a    0      pulse(0 {vdd} 252n 1n 1n 197n 500n)
vg3b   g3b    0      pulse(0 {vdd} 0 1n 1n 99n 500n)
bg3    g3s    0      v=max(v(g3a),v(g3b))
rg3    g3s    g3     20
vg5a   g5a    0      pulse({vob} 0 102n 1n 1n 146n 500n)
vg5b   g5b    0      pulse({vob} 0 453n 1n 1n 45n 500n)
bg5    g5s    0      v=min(v(g5a),v(g5b))
rg5    g5s    g5     20
vp4    p4s    0      pulse(0 {voa} 250n 0.5n 0.5n 199n 500n)
rp4    p4s    p4     1k
cp4    p4     0      5f
vrst   rsts   0      pwl(0 0 2u 0 2.0005u {voa})
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* Inductor current
* ----------------------------------------------------------------------------
* The peak set by vc (0.25 A/V) less the drop over phases 2 and 3, 40 mA. From
* 20 to 30 us the drop is 130 mA, which starves the freewheel current at any
* vc and drives the loop into the clamp.
vdrop  drop   0      pwl(0 40m 20u 40m 20.01u 130m 30u 130m 30.01u 40m)
bil    0      lx2    i=max(0, 0.25*v(vc)-v(drop))

.tran 1n 40u

.control
save v(vc) v(p4) i(vmk)
run
meas tran vc_preset_v avg v(vc) from=1.5u to=2u
meas tran vc_settled_v avg v(vc) from=19.5u to=20u
meas tran vc_high max v(vc) from=19.5u to=20u
meas tran vc_low min v(vc) from=19.5u to=20u
let vc_ripple_mv = 1000*(vc_high-vc_low)
meas tran vc_clamp_v avg v(vc) from=29.5u to=30u
meas tran vc_peak_v max v(vc) from=20u to=30u
meas tran vc_end_v avg v(vc) from=39.5u to=40u

* freewheel current averaged over the phase 4 windows of one cycle
let ip4 = i(vmk)*(v(p4) gt 0.5)
meas tran ip4_avg avg ip4 from=19.5u to=20u
let fw_avg_ma = 1000*ip4_avg

* settling: last time vc leaves its ripple band widened by 10 mV
let band = 0.5*(vc_high-vc_low)+0.01
let dev = abs(v(vc)-vc_settled_v)*(time lt 19u)+(time lt 2.1u)
meas tran t_settle when dev=band fall=last
let settle_us = (t_settle-2e-6)*1e6
print vc_preset_v vc_settled_v vc_ripple_mv vc_clamp_v vc_peak_v vc_end_v fw_avg_ma settle_us
.endc

.end
