fw_ratio : freewheel sensor ratio error at 50 mA in phase 4
* ============================================================================
* fw_ratio.sp : freewheel sensor ratio testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* Rp returns through vret, so i(vret) is the sensed current. At the operating
* point Cc blocks Ri, and all of it flows in Rp.
xdut   vdda   0      0      sw3d   g3     p4     ib     iref   rst    ret    vc
+      ls     ls     li     li     fw_core
vret   ret    0      0

* ----------------------------------------------------------------------------
* Supply, references and load
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vdda   20m
ccell  vdda   0      10u
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
iref   vdda   iref   15u
rref   vdda   iref   10meg
xcmp   vdda   vc     vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1
vrst   rsts   0      {voa}
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* Power stage in phase 4 at 50 mA
* ----------------------------------------------------------------------------
* SW3 is driven through its own chain with en3 high. SW2 stays open, so the
* 50 mA enters LX2 from the bench and leaves through K3 and SW3.
xps    vdda   vdda   vdda   0      voutb  lx1    lx2    vouta  voa
+      en1    en2    en3    en4    en5    g1     g3     sw3d   power_stage
vob    voutb  0      {vob}
voa    vouta  0      {voa}
rvoa   vouta  voa    1
ven    en3s   0      {voa}
ren    en3s   en3    1k
ren1   en1    0      1k
ren2   en2    0      1k
ren4   en4    0      1k
ren5   en5    0      1k
rlx1   lx1    0      1meg
il     0      lx2    50m
vp4    p4s    0      {voa}
rp4    p4s    p4     1k

* The bench current rises from zero in a DC sweep, so each point starts from
* the solution of the one before. One mismatch sample at ss_cold still finds
* no operating point, already at zero current; it stands in the pending list.
.control
save i(vret)
dc il 0 50m 2.5m
let sensed = i(vret)
let last = length(sensed) - 1
let ratio_error_pct = 100*(1000*sensed[last]/50m-1)
print ratio_error_pct
.endc

.end
