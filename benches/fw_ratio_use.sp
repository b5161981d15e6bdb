fw_ratio_use : freewheel sensor ratio in use, phase 4 of two and six clocks
* ============================================================================
* fw_ratio_use.sp : freewheel sensor ratio in use testbench
* ============================================================================
.csparam voa_c={voa}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The integrator is held in preset as in fw_ratio, so the sensed current is
* the sum of Rp's current in vret and Ri's in vli.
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
vob    vob    0      {vob}
ibias  vdda   ib     10u
rbias  vdda   ib     10meg
iref   vdda   iref   15u
rref   vdda   iref   10meg
xcmp   vdda   vc     vdda   vdda   sg13_hv_pmos w=8u l=1u ng=1 m=1
vrst   rsts   0      0
rrst   rsts   rst    1k

* ----------------------------------------------------------------------------
* SW3, K3 and SW5 at 50 mA
* ----------------------------------------------------------------------------
* The power stage's devices, with g3 at the driver's VIN level. The 50 mA
* enters LX2 and leaves through K3 and SW3, or through SW5 to vob.
xsw3   sw3d   g3     0      0      sg13_hv_nmos w=8u l=0.45u ng=2 m=1000
xk3    lk     vdda   sw3d   0      sg13_hv_nmos w=8u l=0.45u ng=2 m=2000
vmk    lx2    lk     0
xsw5   lx2    g5     vob    vob    sg13_hv_pmos w=16u l=0.4u ng=4 m=600
il     0      lx2    50m

* ----------------------------------------------------------------------------
* Phases, 500 ns cycle
* ----------------------------------------------------------------------------
* 2-1 from 0 to 100 ns (SW3 on, p4 low), 3 up to 250 ns (SW5 on), 4 (SW3
* on, p4 high), then 1 with SW5 on. p4 leads g3 by 2 ns at both edges,
* taken at half swing. Phase 4 lasts two clocks for eight cycles and six
* clocks for eight more. The change falls on a cycle boundary, where both
* forms of each source agree.
.param ta=31.25n tb=93.75n tsw=4u

vg3    g3a    0      pulse(0 {vdd} 0 1n 1n 99n 500n)
vg3a   g3b    0      pulse(0 {vdd} 251.75n 1n 1n {ta-1n} 500n)
vg3b   g3c    0      pulse(0 {vdd} 251.75n 1n 1n {tb-1n} 500n)
bg3    g3s    0      v=max(v(g3a), time < {tsw} ? v(g3b) : v(g3c))
rg3    g3s    g3     20

vg5    g5a    0      pulse({vob} 0 102n 1n 1n 146n 500n)
vg5a   g5b    0      pulse({vob} 0 {253.75n+ta} 1n 1n {244.25n-ta} 500n)
vg5b   g5c    0      pulse({vob} 0 {253.75n+tb} 1n 1n {244.25n-tb} 500n)
bg5    g5s    0      v=min(v(g5a), time < {tsw} ? v(g5b) : v(g5c))
rg5    g5s    g5     20

vp4a   p4a    0      pulse(0 {voa} 250n 0.5n 0.5n {ta-0.5n} 500n)
vp4b   p4b    0      pulse(0 {voa} 250n 0.5n 0.5n {tb-0.5n} 500n)
bp4    p4s    0      v=time < {tsw} ? v(p4a) : v(p4b)
rp4    p4s    p4     1k
cp4    p4     0      5f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(p4) i(vmk) i(vret) i(vli)
tran 2n 8.24u

* Cp holds part of each phase 4's charge into the next cycle, so the sensed
* current is integrated from just before one phase 4 to just before the next,
* where Cp's charge repeats. The switch's charge is taken while p4 is high.
* With two clocks the sensed charge can alternate from cycle to cycle, so
* that figure is taken over two pairs of cycles.
let sensed = i(vret)-i(vli)
let half = voa_c/2
compose first values 4 13
compose count values 4 3
let ratio = vector(2)
let g = 0
while g < 2
  let q_sensed = 0
  let q_switch = 0
  let k = first[g]
  while k < first[g] + count[g]
    let t1 = k*500n + 240n
    let t2 = t1 + 500n
    meas tran x integ sensed from=$&t1 to=$&t2 > /dev/null
    let q_sensed = q_sensed + x
    meas tran ton when v(p4)=$&half rise=1 td=$&t1 > /dev/null
    meas tran toff when v(p4)=$&half fall=1 td=$&t1 > /dev/null
    meas tran x integ i(vmk) from=$&ton to=$&toff > /dev/null
    let q_switch = q_switch + x
    let k = k + 1
  end
  let ratio[g] = 100*(1000*q_sensed/q_switch-1)
  let g = g + 1
end
let ratio_use_2clk_pct = ratio[0]
let ratio_use_6clk_pct = ratio[1]
print ratio_use_2clk_pct ratio_use_6clk_pct
.endc

.end
