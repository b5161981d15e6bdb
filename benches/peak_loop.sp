peak_loop : peak sensor loop gain at 50 mA, Tian's method
* ============================================================================
* peak_loop.sp : peak sensor loop gain testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vdda   0      vin    lx1    g1     ib     vps    lp_out lp_in  peak_sensor

* ----------------------------------------------------------------------------
* Cell, bias and load
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vin    20m
ccell  vin    0      10u
vmdda  vin    vdda   0
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
xcmp   vdda   vps    vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1

* ----------------------------------------------------------------------------
* SW1 stand-in, on, carrying 50 mA
* ----------------------------------------------------------------------------
xsw1   lx1    g1     vin    vin    sg13_hv_pmos w=16u l=0.4u ng=4 m=1000
rg1    g1     0      20
il     lx1    0      50m

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinj   lp_out lp_in  dc 0 ac 1
iinj   0      lp_in  dc 0 ac 0

.control
save v(lp_out) v(lp_in) i(vinj)
ac dec 20 1k 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 10g

* Tian: tv from the voltage run, ti from the current run
let tv = -ac1.v(lp_out)/ac1.v(lp_in)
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
