divider_ratio
* ============================================================================
* divider_ratio.sp : divider ratio, trim steps and string current
* ============================================================================

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
.param b0=0 b1=0 b2=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vouta outa  0     {voa}
vmeasa outa oa    0
voutb outb  0     {vob}
vmeasb outb ob    0
* trim pins are static at 0 or the cell voltage
vt0   t0    0     {b0*vdd}
vt1   t1    0     {b1*vdd}
vt2   t2    0     {b2*vdd}

* ----------------------------------------------------------------------------
* Buck and boost instances
* ----------------------------------------------------------------------------
xbuck  oa   0 t0 t1 t2 fba divider ratio=0.33333
xboost ob   0 t0 t1 t2 fbb divider ratio=0.13333
* comparator inputs
cfba  fba   0     30f
cfbb  fbb   0     30f

.save v(fba) v(fbb) v(outa) v(outb) i(vmeasa) i(vmeasb)

* ----------------------------------------------------------------------------
* Codes 0 to 7, one instance each, so a mismatch run keeps its own string
* ----------------------------------------------------------------------------
.control
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra0 = $&x
set rb0 = $&y

alterparam b0 = 1
alterparam b1 = 0
alterparam b2 = 0
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra1 = $&x
set rb1 = $&y

alterparam b0 = 0
alterparam b1 = 1
alterparam b2 = 0
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra2 = $&x
set rb2 = $&y

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra3 = $&x
set rb3 = $&y

alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra4 = $&x
set rb4 = $&y
let x = i(vmeasa)*1e6
let y = i(vmeasb)*1e6
set ia = $&x
set ib = $&y

alterparam b0 = 1
alterparam b1 = 0
alterparam b2 = 1
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra5 = $&x
set rb5 = $&y

alterparam b0 = 0
alterparam b1 = 1
alterparam b2 = 1
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra6 = $&x
set rb6 = $&y

alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
reset
op
let x = v(fba)/v(outa)
let y = v(fbb)/v(outb)
set ra7 = $&x
set rb7 = $&y

let ra = vector(8)
let rb = vector(8)
let ra[0] = $ra0
let rb[0] = $rb0
let ra[1] = $ra1
let rb[1] = $rb1
let ra[2] = $ra2
let rb[2] = $rb2
let ra[3] = $ra3
let rb[3] = $rb3
let ra[4] = $ra4
let rb[4] = $rb4
let ra[5] = $ra5
let rb[5] = $rb5
let ra[6] = $ra6
let rb[6] = $rb6
let ra[7] = $ra7
let rb[7] = $rb7
* regulated output relative to code 4 is ratio(4)/ratio(code)
let outa = (ra[4]/ra - 1)*100
let outb = (rb[4]/rb - 1)*100
let stepa = (ra[0,6]/ra[1,7] - 1)*100
let stepb = (rb[0,6]/rb[1,7] - 1)*100
let oa0 = outa[0]
let oa7 = outa[7]
let ob0 = outb[0]
let ob7 = outb[7]
let samin = vecmin(stepa)
let samax = vecmax(stepa)
let sbmin = vecmin(stepb)
let sbmax = vecmax(stepb)
echo "ratio_code0_buck = $ra0"
echo "ratio_code4_buck = $ra4"
echo "ratio_code7_buck = $ra7"
echo "ratio_code0_boost = $rb0"
echo "ratio_code4_boost = $rb4"
echo "ratio_code7_boost = $rb7"
echo "out_code0_buck_pct = $&oa0"
echo "out_code7_buck_pct = $&oa7"
echo "out_code0_boost_pct = $&ob0"
echo "out_code7_boost_pct = $&ob7"
echo "step_min_buck_pct = $&samin"
echo "step_max_buck_pct = $&samax"
echo "step_min_boost_pct = $&sbmin"
echo "step_max_boost_pct = $&sbmax"
echo "istring_buck_ua = $ia"
echo "istring_boost_ua = $ib"

* code 4 against the nominal 1/3 and 2/15
let ea = (ra[4]*3 - 1)*100
let eb = (rb[4]*7.5 - 1)*100
echo "ratio_error_code4_buck_pct = $&ea"
echo "ratio_error_code4_boost_pct = $&eb"
.endc
.end
