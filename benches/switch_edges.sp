switch_edges : SW1 edge energy and the charge of LX2
* ============================================================================
* switch_edges.sp : switching energy testbench
* ============================================================================
.csparam voa_c={voa} vob_c={vob}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xps    vin vdrv vdda 0 voutb lx1 lx2 vouta vouta en1 en2 en3 en4 en5 g1 g3 sw3d
+      power_stage

* ----------------------------------------------------------------------------
* Cell and outputs
* ----------------------------------------------------------------------------
* vmsw1 carries SW1's channel current only: the stage's vin pin feeds SW1 and
* the gate of K3, which sees no current while LX2 is held still. LX2 is held
* at ground, then ramped slowly to VOUTB + 0.3 V with SW3 to SW5 off, which
* charges every capacitance on LX2 and below K3 and K4.
vcell  cell   0      {vdd}
rcell  cell   vcap   20m
ccell  vcap   0      10u
vmsw1  vcap   vin    0
vmdrv  vcap   vdrv   0
vmdda  vcap   vdda   0
vouta  vouta  0      {voa}
voutb  voutb  0      {vob}
vlx2   lx2    0      pwl(0 0 470n 0 700n {vob+0.3})

cg1    g1     vin    20f
cg3    g3     0      20f
csw3d  sw3d   0      10f

* ----------------------------------------------------------------------------
* Inductor current and enables
* ----------------------------------------------------------------------------
* The inductor is a current source out of LX1: 20 mA up to 250 ns, then 60 mA
* while SW2 conducts. SW1 turns on at 100 and 300 ns (from SW2's body diode)
* and off at 200 and 400 ns, each time through the stage's own dead time.
il     lx1    0      pwl(0 20m 250n 20m 260n 60m)
ven1   en1s   0      pwl(0 0 100n 0 100.5n {voa} 200n {voa} 200.5n 0
+                        300n 0 300.5n {voa} 400n {voa} 400.5n 0)
ven2   en2s   0      pwl(0 0 2n 0 2.5n {voa} 100n {voa} 100.5n 0 200n 0 200.5n {voa}
+                        300n {voa} 300.5n 0 400n 0 400.5n {voa})
ren1   en1s   en1    100
cen1   en1    0      5f
ren2   en2s   en2    100
cen2   en2    0      5f
ven3   en3    0      0
ven4   en4    0      0
ven5   en5    0      0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(vin) v(lx1) v(g1) i(vmsw1) v(lx2) i(vlx2)
tran 0.1n 700n

let isw = i(vmsw1)
let vds = v(vin)-v(lx1)
let psw = vds*isw
let isq = isw*isw

* SW1's resistance on each plateau, then the edge energy above its conduction
meas tran va find vds at=190n > /dev/null
meas tran ia find isw at=190n > /dev/null
let ron20 = va/ia
meas tran va find vds at=390n > /dev/null
meas tran ia find isw at=390n > /dev/null
let ron60 = va/ia

compose start values 100 200 300 400
let edge = vector(4)*0
let k = 0
while k < 4
  let t1 = start[k]*1n
  let t2 = t1 + 60n
  let r = ron20
  if k > 1
    let r = ron60
  end
  meas tran e integ psw from=$&t1 to=$&t2 > /dev/null
  meas tran q integ isq from=$&t1 to=$&t2 > /dev/null
  let edge[k] = (e - r*q)*1e12
  let k = k + 1
end
let e_on_20ma_pj = edge[0]
let e_off_20ma_pj = edge[1]
let e_on_60ma_pj = edge[2]
let e_off_60ma_pj = edge[3]
let ron_sw1_20ma = ron20
print e_on_20ma_pj e_off_20ma_pj e_on_60ma_pj e_off_60ma_pj ron_sw1_20ma

* LX1 edges, 10 to 90 % of the swing from the diode level to VIN
meas tran lo find v(lx1) at=150n > /dev/null
let top = lo
meas tran lo min v(lx1) from=100n to=110n > /dev/null
let v10 = lo + 0.1*(top-lo)
let v90 = lo + 0.9*(top-lo)
meas tran ta when v(lx1)=$&v10 rise=1 td=100n > /dev/null
meas tran tb when v(lx1)=$&v90 rise=1 td=100n > /dev/null
let lx1_rise_ns = (tb-ta)*1e9
meas tran ta when v(lx1)=$&v90 fall=1 td=200n > /dev/null
meas tran tb when v(lx1)=$&v10 fall=1 td=200n > /dev/null
let lx1_fall_ns = (tb-ta)*1e9
print lx1_rise_ns lx1_fall_ns

* Energy that SW3 dissipates when it pulls LX2 from the top of the ramp to
* ground, and SW4 when it pulls it to VOUTA
let top = vob_c + 0.3
let iq = -i(vlx2)
let p3 = v(lx2)*iq
let p4 = (v(lx2)-voa_c)*iq*(v(lx2) gt voa_c)
meas tran e3 integ p3 from=470n to=700n > /dev/null
meas tran e4 integ p4 from=470n to=700n > /dev/null
let e_lx2_ground_pj = e3*1e12
let e_lx2_vouta_pj = e4*1e12
let c_lx2_ground_pf = 2*e3/top^2*1e12
let c_lx2_vouta_pf = 2*e4/(top-voa_c)^2*1e12
print e_lx2_ground_pj e_lx2_vouta_pj c_lx2_ground_pf c_lx2_vouta_pf
.endc

.end
