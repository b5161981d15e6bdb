* ============================================================================
* zcd.spice : high- and low-side zero-current detectors
* ============================================================================
.subckt zcd vdda vss voa vin lx1 pgnd arm_h arm_l ibias zh zl

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias termination, 0.87 V at ss, -20 C, inside the bias block's compliance
xb0   ibias ibias vss   vss   sg13_hv_nmos w=10u  l=2u    ng=2  m=1
* 2 uA PMOS reference
xb1   pb    ibias vss   vss   sg13_hv_nmos w=2u   l=2u    ng=1  m=1
xb2   pb    pb    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1  m=1
* long-channel NMOS reference for the high-side sinks, also the low-side
* cascode and pass gates
xb3   nbs   pb    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1  m=1
xb4   nbs   nbs   vss   vss   sg13_hv_nmos w=4u   l=16u   ng=1  m=1  $ fifth of xhs1
* long-channel PMOS reference for the low-side sources
xb5   pbs   ibias vss   vss   sg13_hv_nmos w=2u   l=2u    ng=1  m=1
xb6   pbs   pbs   vdda  vdda  sg13_hv_pmos w=6u   l=10u   ng=1  m=1  $ quarter of xls1
* high-side cascode gates, about vin - 1.2 V
xb7   gch   ibias vss   vss   sg13_hv_nmos w=1u   l=2u    ng=1  m=1
xb8   gch   gch   vin   vin   sg13_hv_pmos w=1u   l=4u    ng=1  m=1
* Clamp level: one gain-stage threshold from the wide diode xb13 plus one
* follower drop, so the clamps hold the outputs 0.1 to 0.2 V below the point
* where xh4 and xl4 switch.
xb11  glo   pb    vdda  vdda  sg13_hv_pmos w=1u   l=2u    ng=1  m=1
xb12  glo   glo   gm1   vss   sg13_hv_nmos w=2u   l=0.5u  ng=1  m=1
xb13  gm1   gm1   vss   vss   sg13_hv_nmos w=6u   l=0.5u  ng=1  m=1

* gbh is left without a decoupling cap. With 1.5 pF on it, zh caught 2 mA of
* reverse current three times later after a phase entry.
xcd2  gch   vin   cap_cmim w=26u l=26u
xcd3  gl    vss   cap_cmim w=32u l=32u
xcd4  nbs   vss   cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* High side: common-gate pair, trips when lx1 rises within about 1 mV of vin
* ----------------------------------------------------------------------------
* Pass devices, matched. xhpb follows lx1 through the inverter and opens
* while lx1 is low, and xhqa, xhqb then keep 7.5 of the 10 uA in the pair.
* The big devices so never lose their channel charge, which would otherwise
* be drawn from gbh and blind the detector for tens of ns after each entry.
xhpa  sa    vss   vin   vin   sg13_hv_pmos w=40u  l=0.5u  ng=4  m=1
xhpb  sb    gpb   lx1   vin   sg13_hv_pmos w=40u  l=0.5u  ng=4  m=1
xhia  gpb   lx1   vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xhib  gpb   lx1   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
xhqa  sa    pb    vdda  vdda  sg13_hv_pmos w=15u  l=2u    ng=1  m=1
xhqb  sb    pb    vdda  vdda  sg13_hv_pmos w=15u  l=2u    ng=1  m=1
* Built-in trip: the reference leg's full 10 uA through xhr. An IR trip
* stays flat over temperature.
xhr   sa    sr    vss   rppd  w=4u  l=1.04u b=0
* 400 um2 each for a 0.3 mV offset sigma. L = 1 um (W/L 400) keeps the pair
* in weak inversion, for more gm and less gate charge coupled into gbh when
* lx1 steps, together 1.5 ns less delay at ss, 85 C than at L = 2 um.
xha   ha    gbh   sr    vin   sg13_hv_pmos w=400u l=1u    ng=40 m=1
xhb   hb    gbh   sb    vin   sg13_hv_pmos w=400u l=1u    ng=40 m=1
* cascodes keep the pair's drain capacitance off gbh and oh
xhc   gbh   gch   ha    vin   sg13_hv_pmos w=10u  l=0.5u  ng=2  m=1
xhd   oh    gch   hb    vin   sg13_hv_pmos w=10u  l=0.5u  ng=2  m=1
* 10 uA sinks, 320 um2: 0.1 mV of input offset. 10 uA rather than 8 uA
* buys the last 0.45 ns of delay at ss, 85 C.
xhs1  gbh   nbs   vss   vss   sg13_hv_nmos w=20u  l=16u   ng=2  m=1
xhs2  oh    nbs   vss   vss   sg13_hv_nmos w=20u  l=16u   ng=2  m=1

* Output clamps: xhk holds oh just below the switching point while the
* current is forward, xhu stops it near 1 V on reverse current, so oh swings
* about 0.3 V and recovers in a few ns.
xhk   vdda  glo   oh    vss   sg13_hv_nmos w=4u   l=0.5u  ng=1  m=1
xhu   vss   vss   oh    vdda  sg13_hv_pmos w=1u   l=2u    ng=1  m=1

* Gain stage, 2 uA. A wider xh4 loads oh more than it gains, and was slower.
xh4   sethb oh    vss   vss   sg13_hv_nmos w=2u   l=0.5u  ng=1  m=1
xh5   sethb pb    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1  m=1
* inverter skewed high, so that seth rises early in sethb's slow fall
xh6   seth  sethb vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1  m=1
xh7   seth  sethb vdda  vdda  sg13_hv_pmos w=3u   l=0.4u  ng=1  m=1

* ----------------------------------------------------------------------------
* Low side: common-gate pair, trips when lx1 rises within about 1.5 mV of pgnd
* ----------------------------------------------------------------------------
xlpa  pa    nbs   pgnd  vss   sg13_hv_nmos w=40u  l=0.45u ng=4  m=1
xlpb  rl    nbs   lx1   vss   sg13_hv_nmos w=40u  l=0.45u ng=4  m=1
* built-in trip, 8 uA
xlr   rl    sl    vss   rppd  w=4u  l=2.4u  b=0
* 400 um2 each for a 0.4 mV offset sigma, at L = 1 um as on the high side
xla   la    gl    pa    vss   sg13_hv_nmos w=400u l=1u    ng=40 m=1
xlb   lb    gl    sl    vss   sg13_hv_nmos w=400u l=1u    ng=40 m=1
xlc   gl    nbs   la    vss   sg13_hv_nmos w=10u  l=0.45u ng=2  m=1
xld   ol    nbs   lb    vss   sg13_hv_nmos w=10u  l=0.45u ng=2  m=1
* 8 uA sources, 240 um2, cascoded to keep their drain capacitance, a third
* of ol's, off gl and ol
xls1  gls   pbs   vdda  vdda  sg13_hv_pmos w=24u  l=10u   ng=2  m=1
xls2  ols   pbs   vdda  vdda  sg13_hv_pmos w=24u  l=10u   ng=2  m=1
xle1  gl    pbs   gls   vdda  sg13_hv_pmos w=16u  l=0.4u  ng=2  m=1
xle2  ol    pbs   ols   vdda  sg13_hv_pmos w=16u  l=0.4u  ng=2  m=1

xlk   vdda  glo   ol    vss   sg13_hv_nmos w=4u   l=0.5u  ng=1  m=1
xlu   vss   vss   ol    vdda  sg13_hv_pmos w=1u   l=2u    ng=1  m=1

xl4   setlb ol    vss   vss   sg13_hv_nmos w=2u   l=0.5u  ng=1  m=1
xl5   setlb pb    vdda  vdda  sg13_hv_pmos w=4u   l=2u    ng=1  m=1
xl6   setl  setlb vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1  m=1
xl7   setl  setlb vdda  vdda  sg13_hv_pmos w=3u   l=0.4u  ng=1  m=1

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
xhl1  nxh   arm_h vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xhl2  xh    seth  nxh   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xhl3  xh    zh    nxh   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xhl4  xh    arm_h voa   voa   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
xhl5  xh    zh    voa   voa   sg13_hv_pmos w=0.5u l=2u    ng=1  m=1
xhl6  zh    xh    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xhl7  zh    xh    voa   voa   sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1

xll1  nxl   arm_l vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xll2  xl    setl  nxl   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xll3  xl    zl    nxl   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xll4  xl    arm_l voa   voa   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
xll5  xl    zl    voa   voa   sg13_hv_pmos w=0.5u l=2u    ng=1  m=1
xll6  zl    xl    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xll7  zl    xl    voa   voa   sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* lx1 and vin run along the power stage
xc1   lx1   vss   cparasitic c=20f
xc13  vin   vss   cparasitic c=20f
xc2   sb    vss   cparasitic c=10f
xc3   rl    vss   cparasitic c=10f
xc4   gbh   vss   cparasitic c=10f
xc5   gl    vss   cparasitic c=10f
xc6   oh    vss   cparasitic c=5f
xc7   ol    vss   cparasitic c=5f
xc8   sethb vss   cparasitic c=3f
xc9   setlb vss   cparasitic c=3f
xc10  xh    vss   cparasitic c=2f
xc11  xl    vss   cparasitic c=2f
xc12  zh    vss   cparasitic c=5f
xc14  zl    vss   cparasitic c=5f
.ends zcd
