fw_ratio : freewheel sensor ratio error at 50 mA in phase 4
* ============================================================================
* fw_ratio.sp : freewheel sensor ratio testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The integrator is held in preset, a follower at V_REF_FW, so every node has
* a defined DC level. The sensed current then splits into Rp, which returns
* through vret, and Ri, whose current reaches the amplifier output through
* the preset switch and vli.
xdut   vdda   0      voa    sw3d   0      g3     p4     ib     iref   rst    ret    vc
+      ls     ls     lo     li     fw_core
vret   ret    0      0
vli    lo     li     0

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vdda   20m
ccell  vdda   0      10u
vvoa   voa    0      {voa}
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
iref   vdda   iref   15u
rref   vdda   iref   10meg
xcmp   vdda   vc     vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1
vp4    p4s    0      {voa}
rp4    p4s    p4     1k
vrst   rsts   0      0
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* SW3 and K3 in phase 4 at 50 mA
* ----------------------------------------------------------------------------
* The switches are the power stage's devices, with g3 at the driver's VIN
* level. The 50 mA enters LX2 and leaves through K3 and SW3.
xsw3   sw3d   g3     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
xk3    lx2    vdda   sw3d   0      sg13_hv_nmos w=8u l=0.45u ng=2 m=2000
rg3    vdda   g3     20
il     0      lx2    50m

.control
save i(vret) i(vli) v(sw3d)
op
let sensed = i(vret)-i(vli)
let ratio_error_pct = 100*(1000*sensed/50m-1)
let ri_share_pct = -100*i(vli)/sensed
let sw3_drop_mv = 1000*v(sw3d)
print ratio_error_pct ri_share_pct sw3_drop_mv
.endc

.end
