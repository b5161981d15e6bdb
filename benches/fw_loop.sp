fw_loop : freewheel sensor loop gain at 50 mA, Tian's method
* ============================================================================
* fw_loop.sp : freewheel sense amplifier loop gain testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      voa    sw3d   0      g3     p4     ib     iref   rst    0      vc
+      ls_out ls_in  li     li     fw_core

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

* ----------------------------------------------------------------------------
* SW3 and K3 stand-ins, phase 4 at 50 mA
* ----------------------------------------------------------------------------
* The integrator is held in preset so that the sense node sits at a defined
* level while the sense loop is measured.
xsw3   sw3d   g3     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
xk3    lx2    vdda   sw3d   0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
rg3    vdda   g3     20
il     0      lx2    50m
vp4    p4s    0      {voa}
rp4    p4s    p4     1k
vrst   rsts   0      0
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinj   ls_out ls_in  dc 0 ac 1
iinj   0      ls_in  dc 0 ac 0

.control
save v(ls_out) v(ls_in) i(vinj)
ac dec 20 1k 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 10g

* Tian: tv from the voltage run, ti from the current run
let tv = -ac1.v(ls_out)/ac1.v(ls_in)
let iab = ac2.i(vinj)
let ti = -iab/(iab+1)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*ph(loop)
meas ac gain_crossover_hz when loop_db=0 cross=last
meas ac phase_at_crossover find loop_ph at=gain_crossover_hz
let phase_margin_deg = 180+phase_at_crossover
if phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg-360
end
let dc_gain_db = loop_db[0]
print phase_margin_deg gain_crossover_hz dc_gain_db
.endc

.end
