integrator_loop : integrator amplifier loop gain in its feedback network
* ============================================================================
* integrator_loop.sp : averaging integrator loop gain testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      voa    sw3d   0      g3     p4     ib     iref   rst    0      vc
+      ls     ls     li_out li_in  fw_core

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
vrst   rsts   0      {voa}
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* Converter stand-in at its cycle average
* ----------------------------------------------------------------------------
* SW3 conducts all the time with p4 high and carries the cycle average of the
* freewheel current, 0.125 A per volt of vc. At vc = 0.3 V that is the 15 mA
* the integrator asks for, which sets the bias point.
xsw3   sw3d   g3     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
xk3    lx2    vdda   sw3d   0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
rg3    vdda   g3     20
gplant 0      lx2    vc     0      0.125
iplant lx2    0      22.5m
vp4    p4s    0      {voa}
rp4    p4s    p4     1k

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinj   li_out li_in  dc 0 ac 1
iinj   0      li_in  dc 0 ac 0

.control
save v(li_out) v(li_in) i(vinj)
ac dec 20 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g

* Tian: tv from the voltage run, ti from the current run. Cc blocks DC, so
* the gain rises from zero and the upper crossing is the one that counts.
let tv = -ac1.v(li_out)/ac1.v(li_in)
let iab = ac2.i(vinj)
let ti = -iab/(iab+1)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_ph = 180/pi*ph(loop)
meas ac peak_gain_db max loop_db

* A loop gain that never reaches 0 dB has no crossover to take a margin at,
* as when the amplifier sits at a rail. The margin is then printed as -180
* degrees, so that the row fails rather than going unmeasured.
if peak_gain_db < 0
  let gain_crossover_hz = 0
  let phase_margin_deg = -180
else
  meas ac gain_crossover_hz when loop_db=0 cross=last
  meas ac phase_at_crossover find loop_ph at=gain_crossover_hz
  let phase_margin_deg = 180+phase_at_crossover
  if phase_margin_deg > 180
    let phase_margin_deg = phase_margin_deg-360
  end
end
let dc_gain_db = loop_db[0]
print phase_margin_deg gain_crossover_hz dc_gain_db peak_gain_db
.endc

.end
