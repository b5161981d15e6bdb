* ============================================================================
* fw_core.spice : freewheel current sensor and averaging integrator
* ============================================================================
.subckt fw_core vdda vss voa sw3d sw3s g3 p4 ibias iref_fw rst_n rp_ret vc ls_out ls_in
+ li_out li_in

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xb0   ibias  ibias  vss    vss    sg13_hv_nmos w=8u   l=4u    ng=1  m=1  $ 10 uA input
xb1   pb     ibias  vss    vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ 5 uA to the PMOS side
xb2   pb     pb     vdda   vdda   sg13_hv_pmos w=5u   l=2u    ng=1  m=1  $ 1 uA per um of PMOS width

* ----------------------------------------------------------------------------
* Phase 4 level shifter
* ----------------------------------------------------------------------------
* p4 arrives at the VOA level. The hold and steering switches are driven from
* p4h and p4hb at the vdda level, so the hold passes vc up to the clamp level
* at ss_cold and xga turns off within a nanosecond of p4. The sense input
* switches stay on p4 itself, because they must open ahead of g3 and the
* shifter's delay would put them level with it.
xpi   p4n    p4     voa    voa    sg13_hv_pmos w=4u   l=0.4u  ng=1  m=1
xni   p4n    p4     vss    vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xla   lsb    p4     vss    vss    sg13_hv_nmos w=4u   l=0.45u ng=1  m=1  $ 4x the pull-up at 1.18 V
xlb   lso    p4n    vss    vss    sg13_hv_nmos w=4u   l=0.45u ng=1  m=1
xlc   lsb    lso    vdda   vdda   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
xld   lso    lsb    vdda   vdda   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
xhp   p4h    lsb    vdda   vdda   sg13_hv_pmos w=8u   l=0.4u  ng=1  m=1  $ 0.1 pF of switch gates
xhn   p4h    lsb    vss    vss    sg13_hv_nmos w=4u   l=0.45u ng=1  m=1
xhbp  p4hb   lso    vdda   vdda   sg13_hv_pmos w=8u   l=0.4u  ng=1  m=1
xhbn  p4hb   lso    vss    vss    sg13_hv_nmos w=4u   l=0.45u ng=1  m=1

* ----------------------------------------------------------------------------
* Replica and sense amplifier
* ----------------------------------------------------------------------------
* The replica's source and the sense switch reach SW3 through their own
* Kelvin pins, so the ratio does not see the power stage's array metal.
xrep  rd     g3     sw3s   vss    sg13_hv_nmos w=8u   l=0.45u ng=2  m=1  $ one U3, N = 1000
xcas  n2     ls_in  rd     vss    sg13_hv_nmos w=32u  l=0.45u ng=4  m=1  $ gate level matches nd at 50 uA

* Both inputs pass two switches in series and are held on the pair gates
* outside phase 4. The p4 switch opens first, while SW3 still conducts, so the
* amplifier keeps the state of the last phase 4 and starts the next one close
* to it. The g3 switch keeps sw3d off the pair while p4 leads g3.
xsw   s1     g3     sw3d   vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ 0.2 kOhm into 2 pF
xswp  sh     p4     s1     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ 0.3 kOhm at the VOA level
xsw2  r1     g3     rd     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ matched to xsw
xsw2p rh     p4     r1     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ matched to xswp

* The pair is drawn ABBA (xsa1 xsb1 xsb2 xsa2) and its mirror the same way,
* each row with a dummy at both ends. The pair wells sit at vdda. The body
* effect lifts the tail to about 1 V, which leaves room for the NMOS mirror
* below the pair drains.
xsa1  nd     sh     tail   vdda   sg13_hv_pmos w=400u l=2u    ng=20 m=1  $ 1600 um2 a side: 0.22 mV offset
xsb1  ls_out rh     tail   vdda   sg13_hv_pmos w=400u l=2u    ng=20 m=1
xsb2  ls_out rh     tail   vdda   sg13_hv_pmos w=400u l=2u    ng=20 m=1
xsa2  nd     sh     tail   vdda   sg13_hv_pmos w=400u l=2u    ng=20 m=1
xsd1  vdda   vdda   vdda   vdda   sg13_hv_pmos w=20u  l=2u    ng=1  m=1  $ dummy, one finger
xsd2  vdda   vdda   vdda   vdda   sg13_hv_pmos w=20u  l=2u    ng=1  m=1  $ dummy, one finger
xsma1 nd     nd     vss    vss    sg13_hv_nmos w=40u  l=10u   ng=4  m=1  $ 800 um2 a side, low gm: 0.2 mV
xsmb1 ls_out nd     vss    vss    sg13_hv_nmos w=40u  l=10u   ng=4  m=1
xsmb2 ls_out nd     vss    vss    sg13_hv_nmos w=40u  l=10u   ng=4  m=1
xsma2 nd     nd     vss    vss    sg13_hv_nmos w=40u  l=10u   ng=4  m=1
xsmd1 vss    vss    vss    vss    sg13_hv_nmos w=10u  l=10u   ng=1  m=1  $ dummy, one finger
xsmd2 vss    vss    vss    vss    sg13_hv_nmos w=10u  l=10u   ng=1  m=1  $ dummy, one finger
xst   tail   pb     vdda   vdda   sg13_hv_pmos w=24u  l=2u    ng=2  m=1  $ 24 uA tail
xcso  ls_out vss    cap_cmim w=20u l=20u                                 $ 0.6 pF: 5 MHz, 60 deg margin

* ----------------------------------------------------------------------------
* Sense mirror
* ----------------------------------------------------------------------------
* Self-cascoded, so the output top device copies the Vds of the input one.
xmt1  m1     n2     vdda   vdda   sg13_hv_pmos w=48u  l=2u    ng=2  m=1  $ 96 um2: 0.3 % ratio error
xmb1  n2     n2     m1     vdda   sg13_hv_pmos w=96u  l=0.5u  ng=4  m=1  $ 8x the top W/L
xmt2  m2     n2     vdda   vdda   sg13_hv_pmos w=48u  l=2u    ng=2  m=1  $ matched to xmt1
xmb2  x      n2     m2     vdda   sg13_hv_pmos w=96u  l=0.5u  ng=4  m=1  $ matched to xmb1

* ----------------------------------------------------------------------------
* Phase 4 steering
* ----------------------------------------------------------------------------
* The keeper returns to p4h, so it only draws current while p4 is low. It
* holds n2 near its working level between phase 4 periods.
xkeep n2     ibias  p4h    vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ 5 uA while p4 is low
xga   p      p4hb   x      vdda   sg13_hv_pmos w=60u  l=0.4u  ng=2  m=1  $ 1 V on x at 110 uA
xgb   vss    p4h    x      vdda   sg13_hv_pmos w=60u  l=0.4u  ng=2  m=1  $ dump, matched to xga

* ----------------------------------------------------------------------------
* Averaging integrator
* ----------------------------------------------------------------------------
* Rp and Ri split the gated sense current, so only 6 % of it reaches the
* virtual ground. That gives vc 2 mV/us for each mA of freewheel error.
* Every resistor is written as the bent units that are drawn, with Rp and
* Rpr, Ri and its copy, and Rc and its copy interleaved unit by unit.
xrp1  p      rpm    vss    rppd   w=2u l=22u     b=1                     $ 12 kOhm in two units
xrp2  rpm    rp_ret vss    rppd   w=2u l=22u     b=1
xrpr1 vref   rprm   vss    rppd   w=2u l=22u     b=1                     $ matched to Rp
xrpr2 rprm   vss    vss    rppd   w=2u l=22u     b=1
xrtop iref_fw vref  vss    rppd   w=2u l=31.5u   b=3                     $ 17.3 kOhm: 0.44 V clamp level
xri1  p      ri1    vss    rppd   w=1u l=46u     b=3                     $ 195 kOhm in four units
xri2  ri1    ri2    vss    rppd   w=1u l=46u     b=3
xri3  ri2    ri3    vss    rppd   w=1u l=46u     b=3
xri4  ri3    sum    vss    rppd   w=1u l=46u     b=3
xcp1  p      vss    cap_cmim w=58u l=58u                                 $ 20 pF in four units: 0.2 us smoothing
xcp2  p      vss    cap_cmim w=58u l=58u
xcp3  p      vss    cap_cmim w=58u l=58u
xcp4  p      vss    cap_cmim w=58u l=58u

* The pair is drawn ABBA (xia1 xib1 xib2 xia2) with a dummy at both ends.
xia1  ia     sum    itail  vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1  $ 40 um2 a side: 1 mV offset
xib1  o1     plus   itail  vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1
xib2  o1     plus   itail  vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1
xia2  ia     sum    itail  vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1
xid1  vdda   vdda   vdda   vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1  $ dummy
xid2  vdda   vdda   vdda   vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1  $ dummy
xim1  ia     ia     vss    vss    sg13_hv_nmos w=10u  l=4u    ng=1  m=1  $ first stage mirror
xim2  o1     ia     vss    vss    sg13_hv_nmos w=10u  l=4u    ng=1  m=1  $ matched to xim1
xit   itail  pb     vdda   vdda   sg13_hv_pmos w=5u   l=2u    ng=1  m=1  $ 5 uA tail
xi2   li_out o1     vss    vss    sg13_hv_nmos w=10u  l=1u    ng=1  m=1  $ second stage
xil   li_out pb     vdda   vdda   sg13_hv_pmos w=6u   l=2u    ng=1  m=1  $ 6 uA load
xrm   o1     om     vss    rppd   w=1u l=29.365u b=1                     $ 15.6 kOhm Miller zero
xcm   om     li_out cap_cmim w=32u l=32u                                 $ 1.5 pF: 2 MHz, 70 deg margin
xriso li_out vt     vss    rppd   w=1u l=1.165u  b=1                     $ 1 kOhm, keeps vt off the break
xrc1  li_in  rcm    vss    rppd   w=1u l=11u     b=1                     $ 12 kOhm: clamp loop zero
xrc2  rcm    mc     vss    rppd   w=1u l=11u     b=1

* Both copies of Cc have their bottom plates on the Rc side (mc and mcp), so
* the plate's substrate capacitance loads the same node in each, and the
* units of the two are interleaved.
xcc1  sum    mc     cap_cmim w=70.5u l=70.5u                             $ 30 pF integrator in four units
xcc2  sum    mc     cap_cmim w=70.5u l=70.5u
xcc3  sum    mc     cap_cmim w=70.5u l=70.5u
xcc4  sum    mc     cap_cmim w=70.5u l=70.5u

* The reference reaches the amplifier through a copy of the input network, so
* a step of IREF_FW is integrated like a step of the freewheel current and
* does not pass straight to vc.
xrip1 vref   rip1   vss    rppd   w=1u l=46u     b=3                     $ matched to Ri
xrip2 rip1   rip2   vss    rppd   w=1u l=46u     b=3
xrip3 rip2   rip3   vss    rppd   w=1u l=46u     b=3
xrip4 rip3   plus   vss    rppd   w=1u l=46u     b=3
xrcp1 plus   rcpm   vss    rppd   w=1u l=11u     b=1                     $ matched to Rc
xrcp2 rcpm   mcp    vss    rppd   w=1u l=11u     b=1
xccp1 vss    mcp    cap_cmim w=70.5u l=70.5u                             $ matched to Cc
xccp2 vss    mcp    cap_cmim w=70.5u l=70.5u
xccp3 vss    mcp    cap_cmim w=70.5u l=70.5u
xccp4 vss    mcp    cap_cmim w=70.5u l=70.5u

* ----------------------------------------------------------------------------
* Threshold hold
* ----------------------------------------------------------------------------
* vc follows the integrator only in phase 4 and in reset, and holds through
* phases 1 to 3. Both kinds of cycle then meet the same threshold, where the
* integrator's own ripple would set the peak of a 2-2 cycle, reached early in
* the cycle, apart from that of a 2-1 cycle, reached late.
xsh1  vc     p4h    vt     vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ transmission gate at the vdda level
xsh1p vc     p4hb   vt     vdda   sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1  $ cancels part of the NMOS charge
xsh2  vc     rstb   vt     vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ tracks through reset
xch   vc     vss    cap_cmim w=26u l=26u                                 $ 1 pF: 3 mV of switch charge

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
* The switch shorts Rc and Cc together, so the amplifier follows vref and vc
* starts at V_REF_FW without a drop on Rc. The second switch brings the
* reference copy of Cc to V_REF_FW, which its 195 kOhm would take 6 us to do.
xpre  li_in  rstb   sum    vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ 5 kOhm at vdda gate drive
xprp  vref   rstb   mcp    vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ charges the reference copy of Cc
xrn   rstb   rst_n  vss    vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ rst_n inverter on vdda
xrsp  rstb   pb     vdda   vdda   sg13_hv_pmos w=1u   l=4u    ng=1  m=1  $ 0.5 uA pull-up

* ----------------------------------------------------------------------------
* Clamp at 0.44 V
* ----------------------------------------------------------------------------
* When vc passes the iref_fw level, co falls and xci feeds the virtual ground,
* so the integrator itself holds vc and does not wind up. xci takes its
* current from the clamp tail and stays off below the clamp level.
xca   co     vt     ctail  vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1  $ clamp pair
xcb   cd     iref_fw ctail vdda   sg13_hv_pmos w=10u  l=2u    ng=1  m=1  $ matched to xca
xcm1  cd     cd     vss    vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ clamp mirror
xcm2  co     cd     vss    vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ matched to xcm1
xct   ctail  pb     vdda   vdda   sg13_hv_pmos w=4u   l=2u    ng=1  m=1  $ 4 uA, above the 2.3 uA need
xci   sum    co     cs     vdda   sg13_hv_pmos w=10u  l=1u    ng=1  m=1  $ injector
xrdg  ctail  cs     vss    rppd   w=1u l=47.05u  b=3                     $ 50 kOhm: lowers the clamp loop gain
xcco  co     vss    cap_cmim w=12u l=12u                                 $ 0.2 pF: crossover above the Rc zero

.ends fw_core
