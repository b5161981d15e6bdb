fw_hold : threshold hold switch on-resistance over the vc range
* ============================================================================
* fw_hold.sp : threshold hold switch testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      voa    sw3d   0      g3     p4     ib     iref   rst    0      vc
+      ls     ls     li     li     fw_core

* ----------------------------------------------------------------------------
* Supply, references and phase 4
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vdda   20m
ccell  vdda   0      10u
vvoa   voa    0      {voa}
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
iref   vdda   iref   15u
rref   vdda   iref   10meg
rg3    0      g3     20
vp4    p4s    0      {voa}
rp4    p4s    p4     1k
vrst   rsts   0      {voa}
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* Forced levels
* ----------------------------------------------------------------------------
* vli overrides the integrator output and vc is held 10 mV below it, so the
* hold switch carries the current that voff reads. xriso's 1 kOhm is in
* series, and the figure takes the switch alone from the probed vt.
vli    li     0      0.3
evc    vcm    0      li     0      1
voff   vcm    vc     10m

.control
save i(voff) v(vc) v(xdut.vt)
dc vli 0.1 0.48 0.01
let r_kohm = 1e-3*(v(xdut.vt)-v(vc))/(-i(voff))
meas dc hold_r_max_kohm max r_kohm
meas dc hold_r_010_kohm find r_kohm at=0.1
meas dc hold_r_044_kohm find r_kohm at=0.44
meas dc hold_r_048_kohm find r_kohm at=0.48
print hold_r_max_kohm hold_r_010_kohm hold_r_044_kohm hold_r_048_kohm
.endc

.end
