* ============================================================================
* fw_core.spice : freewheel current sensor and averaging integrator
* ============================================================================
.subckt fw_core vdda vss pgnd sw3d g3 p4 ibias iref_fw rst_n rp_ret vc ls_out ls_in
+ li_out li_in

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xb0   ibias  ibias  vss    vss    sg13_hv_nmos w=8u   l=4u    ng=1  m=1  $ 10 uA input
xb1   pb     ibias  vss    vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ 5 uA to the PMOS side
xb2   pb     pb     vdda   vdda   sg13_hv_pmos w=5u   l=2u    ng=1  m=1  $ 1 uA per um of PMOS width

* ----------------------------------------------------------------------------
* Replica and sense amplifier
* ----------------------------------------------------------------------------
xrep  rd     g3     pgnd   pgnd   sg13_hv_nmos w=8u   l=0.45u ng=2  m=1  $ one U3, N = 1000
xcas  n2     ls_in  rd     vss    sg13_hv_nmos w=32u  l=0.45u ng=4  m=1  $ gate level matches nd at 50 uA

* Both inputs pass two switches in series and are held on the pair gates
* outside phase 4. The p4 switch opens first, while SW3 still conducts, so the
* amplifier keeps the state of the last phase 4 and starts the next one close
* to it. The g3 switch keeps sw3d off the pair while p4 leads g3.
xsw   s1     g3     sw3d   vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ 0.2 kOhm into 2 pF
xswp  sh     p4     s1     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ 0.3 kOhm at the VOA level
xsw2  r1     g3     rd     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ matched to xsw
xsw2p rh     p4     r1     vss    sg13_hv_nmos w=16u  l=0.45u ng=1  m=1  $ matched to xswp

* The pair wells sit at vdda. The body effect lifts the tail to about 1 V,
* which leaves room for the NMOS mirror below the pair drains.
xsa   nd     sh     tail   vdda   sg13_hv_pmos w=800u l=2u    ng=40 m=1  $ 1600 um2: 0.22 mV offset
xsb   ls_out rh     tail   vdda   sg13_hv_pmos w=800u l=2u    ng=40 m=1  $ matched to xsa
xsm1  nd     nd     vss    vss    sg13_hv_nmos w=80u  l=10u   ng=8  m=1  $ 800 um2, low gm: 0.2 mV
xsm2  ls_out nd     vss    vss    sg13_hv_nmos w=80u  l=10u   ng=8  m=1  $ matched to xsm1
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
* The keeper returns to p4, so it only draws current while p4 is low. It
* holds n2 near its working level between phase 4 periods.
xkeep n2     ibias  p4     vss    sg13_hv_nmos w=4u   l=4u    ng=1  m=1  $ 5 uA while p4 is low
xga   p      p4b    x      vdda   sg13_hv_pmos w=60u  l=0.4u  ng=2  m=1  $ 1 V on x at 110 uA
xgb   vss    p4     x      vdda   sg13_hv_pmos w=60u  l=0.4u  ng=2  m=1  $ dump, matched to xga
xgn   p4b    p4     vss    vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ p4 inverter on vdda
xgp   p4b    pb     vdda   vdda   sg13_hv_pmos w=2u   l=2u    ng=1  m=1  $ 2 uA pull-up

* ----------------------------------------------------------------------------
* Averaging integrator
* ----------------------------------------------------------------------------
* Rp and Ri split the gated sense current, so only 6 % of it reaches the
* virtual ground. That gives vc 2 mV/us for each mA of freewheel error.
xrp   p      rp_ret vss    rppd   w=2u l=92u  b=0                        $ 12 kOhm
xri   p      sum    vss    rppd   w=1u l=750u b=0                        $ 195 kOhm
xcp   p      vss    cap_cmim w=116u l=116u                               $ 20 pF: 0.2 us smoothing
xrpr  vref   vss    vss    rppd   w=2u l=92u  b=0                        $ 12 kOhm, matched to Rp
xrtop iref_fw vref  vss    rppd   w=2u l=133u b=0                        $ 17.3 kOhm: 0.44 V clamp level

xia   ia     sum    itail  vdda   sg13_hv_pmos w=20u  l=2u    ng=2  m=1  $ 40 um2: 1 mV offset
xib   o1     plus   itail  vdda   sg13_hv_pmos w=20u  l=2u    ng=2  m=1  $ matched to xia
xim1  ia     ia     vss    vss    sg13_hv_nmos w=10u  l=4u    ng=1  m=1  $ first stage mirror
xim2  o1     ia     vss    vss    sg13_hv_nmos w=10u  l=4u    ng=1  m=1  $ matched to xim1
xit   itail  pb     vdda   vdda   sg13_hv_pmos w=5u   l=2u    ng=1  m=1  $ 5 uA tail
xi2   li_out o1     vss    vss    sg13_hv_nmos w=10u  l=1u    ng=1  m=1  $ second stage
xil   li_out pb     vdda   vdda   sg13_hv_pmos w=6u   l=2u    ng=1  m=1  $ 6 uA load
xrm   o1     om     vss    rppd   w=1u l=60u  b=0                        $ 15.6 kOhm Miller zero
xcm   om     li_out cap_cmim w=32u l=32u                                 $ 1.5 pF: 2 MHz, 70 deg margin
xriso li_out vt     vss    rppd   w=1u l=3.6u b=0                        $ 1 kOhm, keeps vt off the break
xrc   li_in  mc     vss    rppd   w=1u l=46u  b=0                        $ 12 kOhm: clamp loop zero
xcc   mc     sum    cap_cmim w=141u l=141u                               $ 30 pF integrator

* The reference reaches the amplifier through a copy of the input network, so
* a step of IREF_FW is integrated like a step of the freewheel current and
* does not pass straight to vc.
xrip  vref   plus   vss    rppd   w=1u l=750u b=0                        $ matched to Ri
xrcp  plus   mcp    vss    rppd   w=1u l=46u  b=0                        $ matched to Rc
xccp  mcp    vss    cap_cmim w=141u l=141u                               $ matched to Cc

* ----------------------------------------------------------------------------
* Threshold hold
* ----------------------------------------------------------------------------
* vc follows the integrator only in phase 4 and in reset, and holds through
* phases 1 to 3. Both kinds of cycle then meet the same threshold, where the
* integrator's own ripple would set the peak of a 2-2 cycle, reached early in
* the cycle, apart from that of a 2-1 cycle, reached late.
xsh1  vc     p4     vt     vss    sg13_hv_nmos w=2u   l=0.45u ng=1  m=1  $ 10 kOhm: 10 ns into the hold cap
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
xrp2  rstb   pb     vdda   vdda   sg13_hv_pmos w=1u   l=4u    ng=1  m=1  $ 0.5 uA pull-up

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
xrdg  ctail  cs     vss    rppd   w=1u l=192u b=0                        $ 50 kOhm: lowers the clamp loop gain
xcco  co     vss    cap_cmim w=12u l=12u                                 $ 0.2 pF: crossover above the Rc zero

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw1   rd     vss    cparasitic c=20f
xw2   ls_out vss    cparasitic c=10f
xw3   ls_in  vss    cparasitic c=10f
xw4   tail   vss    cparasitic c=20f
xw5   nd     vss    cparasitic c=10f
xw6   sh     vss    cparasitic c=5f
xw7   rh     vss    cparasitic c=5f
xw8   n2     vss    cparasitic c=10f
xw9   x      vss    cparasitic c=10f
xw10  p      vss    cparasitic c=20f
xw11  p4b    vss    cparasitic c=5f
xw12  sum    vss    cparasitic c=20f
xw13  vref   vss    cparasitic c=5f
xw20  plus   vss    cparasitic c=20f
xw14  o1     vss    cparasitic c=5f
xw15  li_out vss    cparasitic c=10f
xw16  li_in  vss    cparasitic c=10f
xw17  vc     vss    cparasitic c=10f
xw21  vt     vss    cparasitic c=10f
xw18  co     vss    cparasitic c=5f
xw19  sw3d   vss    cparasitic c=20f

.ends fw_core
