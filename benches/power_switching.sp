power_switching : power stage switching, dead times and drive charge
* ============================================================================
* power_switching.sp : power stage switching testbench
* ============================================================================
.csparam vdd_c={vdd} voa_c={voa} vob_c={vob}
.param run=1
.param ea={run == 1 ? voa : 0}
.param eq={run == 2 ? voa : 0}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xps    vin vdrv vdda 0 voutb lx1 lx2 vouta voa en1 en2 en3 en4 en5 g1 g3 sw3d
+      power_stage

* ----------------------------------------------------------------------------
* Cell and outputs
* ----------------------------------------------------------------------------
vcell  cell   0      {vdd}
rcell  cell   vin    20m
ccell  vin    0      10u
vmdrv  vin    vdrv   0
vmdda  vin    vdda   0

resa   vouta  ca     10m
cca    ca     0      4.7u
rla    vouta  0      {voa/10m}
vmoa   vouta  voa    0

resb   ob     cb     10m
ccb    cb     0      4.7u
rlb    ob     0      {vob/10m}
vmob   ob     voutb  0
.ic v(ca)={voa} v(cb)={vob}

* ----------------------------------------------------------------------------
* Inductor
* ----------------------------------------------------------------------------
* The drive-charge run (run 2) opens the inductor, so that every drain stays
* where the last switch left it and no load current flows in vmob.
vmil   lx1    la     0
l1     la     lb     4.7u
rdcr   lb     lx2    {run == 1 ? 150m : 1g}

* ----------------------------------------------------------------------------
* Sensor replica gates and sense node
* ----------------------------------------------------------------------------
cg1    g1     vin    20f
cg3    g3     0      20f
csw3d  sw3d   0      10f

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* Run 1 holds phase 2-1 from 2 ns to build up the inductor current, then steps
* every 45 ns from 100 ns through 1 2-1 3 4 1 2-2 3 4 1 3 4 1 2-1 4 1 2-2 4 1 4
* and turns every switch off at 975 ns. Run 2 pulses one switch at a time for
* 20 ns, twice, in 80 ns slots in the order SW3 SW4 SW5 SW1 SW2.
ven1   en1a   en1b   pwl(0 0 2n 0 2.5n {ea} 235n {ea} 235.5n 0 280n 0 280.5n {ea}
+      325n {ea} 325.5n 0 370n 0 370.5n {ea} 415n {ea} 415.5n 0 460n 0 460.5n {ea}
+      550n {ea} 550.5n 0 595n 0 595.5n {ea} 685n {ea} 685.5n 0 730n 0 730.5n {ea}
+      775n {ea} 775.5n 0 865n 0 865.5n {ea} 910n {ea} 910.5n 0)
vqg1   en1b   0      pwl(0 0 245n 0 245.5n {eq} 265n {eq} 265.5n 0 285n 0
+      285.5n {eq} 305n {eq} 305.5n 0)
ren1   en1a   en1    100
cen1   en1    0      5f

ven2   en2a   en2b   pwl(0 0 235n 0 235.5n {ea} 280n {ea} 280.5n 0 325n 0
+      325.5n {ea} 370n {ea} 370.5n 0 415n 0 415.5n {ea} 460n {ea} 460.5n 0 550n 0
+      550.5n {ea} 595n {ea} 595.5n 0 685n 0 685.5n {ea} 730n {ea} 730.5n 0 775n 0
+      775.5n {ea} 865n {ea} 865.5n 0 910n 0 910.5n {ea} 975n {ea} 975.5n 0)
vqg2   en2b   0      pwl(0 0 325n 0 325.5n {eq} 345n {eq} 345.5n 0 365n 0
+      365.5n {eq} 385n {eq} 385.5n 0)
ren2   en2a   en2    100
cen2   en2    0      5f

ven3   en3a   en3b   pwl(0 0 2n 0 2.5n {ea} 100n {ea} 100.5n 0 145n 0 145.5n {ea}
+      190n {ea} 190.5n 0 235n 0 235.5n {ea} 280n {ea} 280.5n 0 415n 0 415.5n {ea}
+      460n {ea} 460.5n 0 550n 0 550.5n {ea} 595n {ea} 595.5n 0 640n 0 640.5n {ea}
+      730n {ea} 730.5n 0 820n 0 820.5n {ea} 865n {ea} 865.5n 0 910n 0 910.5n {ea}
+      975n {ea} 975.5n 0)
vqg3   en3b   0      pwl(0 0 5n 0 5.5n {eq} 25n {eq} 25.5n 0 45n 0 45.5n {eq}
+      65n {eq} 65.5n 0)
ren3   en3a   en3    100
cen3   en3    0      5f

ven4   en4a   en4b   pwl(0 0 100n 0 100.5n {ea} 145n {ea} 145.5n 0 280n 0
+      280.5n {ea} 370n {ea} 370.5n 0 460n 0 460.5n {ea} 505n {ea} 505.5n 0 595n 0
+      595.5n {ea} 640n {ea} 640.5n 0 730n 0 730.5n {ea} 820n {ea} 820.5n 0 865n 0
+      865.5n {ea} 910n {ea} 910.5n 0)
vqg4   en4b   0      pwl(0 0 85n 0 85.5n {eq} 105n {eq} 105.5n 0 125n 0 125.5n {eq}
+      145n {eq} 145.5n 0)
ren4   en4a   en4    100
cen4   en4    0      5f

ven5   en5a   en5b   pwl(0 0 190n 0 190.5n {ea} 235n {ea} 235.5n 0 370n 0
+      370.5n {ea} 415n {ea} 415.5n 0 505n 0 505.5n {ea} 550n {ea} 550.5n 0)
vqg5   en5b   0      pwl(0 0 165n 0 165.5n {eq} 185n {eq} 185.5n 0 205n 0
+      205.5n {eq} 225n {eq} 225.5n 0)
ren5   en5a   en5    100
cen5   en5    0      5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(vin) v(lx1) v(lx2) v(vouta) v(voutb) v(sw3d) v(g1) v(g3) v(xps.g2)
+ v(xps.g4) v(xps.g5) v(xps.sw4d) v(en1) v(en2) v(en3) v(en4) v(en5) i(vmil)
tran 50p 1000n

* gates as drive above their off level
let on1 = v(vin)-v(g1)
let on2 = v(xps.g2)
let on3 = v(g3)
let on4 = v(xps.g4)
let on5 = v(voutb)-v(xps.g5)
compose half values $&vdd_c $&vdd_c $&vdd_c $&vob_c $&vob_c
let half = half/2
let hen = voa_c/2
let il = i(vmil)

* on-resistance near 40 mA
meas tran ia find il at=125n > /dev/null
let vsw1 = v(vin)-v(lx1)
let vsw4 = v(xps.sw4d)-v(vouta)
let vk4 = v(lx2)-v(xps.sw4d)
meas tran va find vsw1 at=125n > /dev/null
let ron_sw1 = va/ia
meas tran va find vsw4 at=125n > /dev/null
let ron_sw4 = va/ia
meas tran va find vk4 at=125n > /dev/null
let ron_k4 = va/ia

meas tran ia find il at=845n > /dev/null
let vsw2 = -v(lx1)
let vk3 = v(lx2)-v(sw3d)
meas tran va find vsw2 at=845n > /dev/null
let ron_sw2 = va/ia
meas tran va find v(sw3d) at=845n > /dev/null
let ron_sw3 = va/ia
meas tran va find vk3 at=845n > /dev/null
let ron_k3 = va/ia

meas tran ia find il at=385n > /dev/null
let vsw5 = v(lx2)-v(voutb)
meas tran va find vsw5 at=385n > /dev/null
let ron_sw5 = va/ia
print ron_sw1 ron_sw2 ron_sw3 ron_k3 ron_sw4 ron_k4 ron_sw5

* enable to gate delays, worst of every edge
compose edges values 7 7 8 6 3
let s = 1
while s <= 5
  let h = half[s-1]
  let n = edges[s-1]
  let ton = vector(n)*0
  let toff = vector(n)*0
  let k = 1
  while k <= n
    meas tran x trig v(en$&s) val=$&hen rise=$&k targ on$&s val=$&h rise=$&k > /dev/null
    let ton[k-1] = x
    meas tran x trig v(en$&s) val=$&hen fall=$&k targ on$&s val=$&h fall=$&k > /dev/null
    let toff[k-1] = x
    let k = k + 1
  end
  let ton_sw{$&s}_ns = vecmax(ton)*1e9
  let toff_sw{$&s}_ns = vecmax(toff)*1e9
  print ton_sw{$&s}_ns toff_sw{$&s}_ns
  let s = s + 1
end

* dead times, outgoing gate off to incoming gate on, on one node
compose step values 100 145 190 235 235 280 280 325 370 370 415 415 460 460 505
+ 550 550 595 595 640 685 730 730 775 820 865 865 910 910
compose outgoing values 3 4 3 1 5 2 3 1 2 4 1 5 2 3 4 1 5 2 3 4 1 2 3 1 4 2 3 1 4
compose incoming values 4 3 5 2 3 1 4 2 1 5 2 3 1 4 5 2 3 1 4 3 2 1 4 2 3 1 4 2 3
let dead = step*0
let k = 0
while k < length(step)
  let a = outgoing[k]
  let b = incoming[k]
  let ha = half[a-1]
  let hb = half[b-1]
  let td = step[k]*1n
  meas tran x trig on$&a val=$&ha fall=1 td=$&td targ on$&b val=$&hb rise=1 td=$&td > /dev/null
  let dead[k] = x
  let k = k + 1
end
let dead_min_ns = vecmin(dead)*1e9
let dead_max_ns = vecmax(dead)*1e9
print dead_min_ns dead_max_ns

* least and largest dead time before each switch turns on
let s = 1
while s <= 5
  let lo = 1
  let hi = 0
  let k = 0
  while k < length(step)
    if incoming[k] = s
      if dead[k] < lo
        let lo = dead[k]
      end
      if dead[k] > hi
        let hi = dead[k]
      end
    end
    let k = k + 1
  end
  let dead_sw{$&s}_min_ns = lo*1e9
  let dead_sw{$&s}_max_ns = hi*1e9
  print dead_sw{$&s}_min_ns dead_sw{$&s}_max_ns
  let s = s + 1
end

* gate oxide of every power device, |Vgs| and |Vgd|
let ox = vector(14)*0
let ox[0] = vecmax(abs(v(g1)-v(vin)))
let ox[1] = vecmax(abs(v(g1)-v(lx1)))
let ox[2] = vecmax(abs(v(xps.g2)))
let ox[3] = vecmax(abs(v(xps.g2)-v(lx1)))
let ox[4] = vecmax(abs(v(g3)))
let ox[5] = vecmax(abs(v(g3)-v(sw3d)))
let ox[6] = vecmax(abs(v(vin)-v(sw3d)))
let ox[7] = vecmax(abs(v(vin)-v(lx2)))
let ox[8] = vecmax(abs(v(xps.g4)-v(vouta)))
let ox[9] = vecmax(abs(v(xps.g4)-v(xps.sw4d)))
let ox[10] = vecmax(abs(v(voutb)-v(xps.sw4d)))
let ox[11] = vecmax(abs(v(voutb)-v(lx2)))
let ox[12] = vecmax(abs(v(xps.g5)-v(voutb)))
let ox[13] = vecmax(abs(v(xps.g5)-v(lx2)))
let oxide_max_v = vecmax(ox)
print oxide_max_v

* Run 2. Each switch is pulsed alone with its drain held still, so vmob carries
* drive current only. The second pulse of each slot is measured.
alterparam run=2
reset
save i(vmdrv) i(vmdda) i(vmoa) i(vmob)
tran 50p 405n

let sup1 = i(vmdrv)
let sup2 = i(vmdrv)
let sup3 = i(vmdrv)
let sup4 = i(vmob)
let sup5 = i(vmob)
let vdda_q = i(vmdda)
let voa_q = i(vmoa)
compose slot values 285 365 45 125 205
let q = vector(4)*0
let s = 1
while s <= 5
  let t1 = slot[s-1]*1n - 1n
  let t2 = t1 + 41n
  meas tran x integ sup$&s from=$&t1 to=$&t2 > /dev/null
  let qg_sw{$&s}_pc = x*1e12
  let d = 2 + (s gt 3)
  let q[d] = q[d] + x
  meas tran x integ vdda_q from=$&t1 to=$&t2 > /dev/null
  let q[0] = q[0] + x
  meas tran x integ voa_q from=$&t1 to=$&t2 > /dev/null
  let q[1] = q[1] + x
  let s = s + 1
end
print qg_sw1_pc qg_sw2_pc qg_sw3_pc qg_sw4_pc qg_sw5_pc

* supply currents with every switch pulsed once in 500 ns
let i_vdda_ua = q[0]/500n*1e6
let i_voa_ua = q[1]/500n*1e6
let i_vdrv_ua = q[2]/500n*1e6
let i_voutb_ua = q[3]/500n*1e6
let p_drive_uw = vdd_c*i_vdrv_ua + vob_c*i_voutb_ua
print i_vdda_ua i_voa_ua i_vdrv_ua i_voutb_ua p_drive_uw
.endc

.end
