* ============================================================================
* zcd.spice : high- and low-side zero-current detectors
* ============================================================================
.subckt zcd vdda vss voa vin lx1 pgnd arm_h arm_l ibias zh zl

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias termination, 2 uA a finger
xb0   ibias ibias vss   vss   sg13_hv_nmos w=10u  l=1u    ng=5  m=1

* ----------------------------------------------------------------------------
* High side: trips when lx1 comes within about 1.7 mV of vin
* ----------------------------------------------------------------------------
* 14 uA tail: 9 ns at 5 mV overdrive
xht   th    ibias vss   vss   sg13_hv_nmos w=14u  l=1u    ng=7  m=1
* input pair at the top of the supply
xha   dh1   vin   sh1   vss   sg13_hv_nmos w=16u  l=0.5u  ng=4  m=1
xhb   dh2   lx1   th    vss   sg13_hv_nmos w=16u  l=0.5u  ng=4  m=1
* Built-in trip: half the tail through this resistor, about 1.7 mV. An IR
* trip is flat over temperature, where a width ratio would be PTAT.
xhr   sh1   th    vss   rppd w=2u l=1.09u b=0
* Wide PMOS loads keep the pair 90 mV out of triode at 1.6 V, ss, -20 C.
xh1   dh1   dh1   vdda  vdda  sg13_hv_pmos w=14u  l=0.5u  ng=14 m=1
xh2   dh2   dh1   vdda  vdda  sg13_hv_pmos w=14u  l=0.5u  ng=14 m=1
* gain stage, 2 uA
xh4   seth  dh2   vdda  vdda  sg13_hv_pmos w=4u   l=0.5u  ng=4  m=1
xh5   seth  ibias vss   vss   sg13_hv_nmos w=2u   l=1u    ng=1  m=1

* ----------------------------------------------------------------------------
* Low side: trips when lx1 comes within about 1.6 mV of pgnd
* ----------------------------------------------------------------------------
* The low side borrows its PMOS bias from dh1. While zl is armed, lx1 is near
* pgnd, xhb is off and the whole high-side tail flows in xh1, 1 uA a finger.
* 10 uA tail
xlt   tl    dh1   vdda  vdda  sg13_hv_pmos w=10u  l=0.5u  ng=10 m=1
* input pair near ground; wells at vdda keep it saturated at 0 V
xlc   dl1   pgnd  tl    vdda  sg13_hv_pmos w=30u  l=0.4u  ng=6  m=1
xld   dl2   lx1   sl1   vdda  sg13_hv_pmos w=30u  l=0.4u  ng=6  m=1
* built-in trip, 5 uA through this resistor
xlr   tl    sl1   vss   rppd w=2u l=1.5u b=0
xl1   dl1   dl1   vss   vss   sg13_hv_nmos w=5u   l=0.45u ng=10 m=1
xl2   dl2   dl1   vss   vss   sg13_hv_nmos w=5u   l=0.45u ng=10 m=1
* gain stage, 2 uA
xl3   setl  dl2   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=4  m=1
xl4   setl  dh1   vdda  vdda  sg13_hv_pmos w=2u   l=0.5u  ng=2  m=1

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
xc2   th    vss   cparasitic c=5f
xc3   dh1   vss   cparasitic c=5f
xc4   dh2   vss   cparasitic c=3f
xc5   seth  vss   cparasitic c=3f
xc6   tl    vss   cparasitic c=5f
xc7   dl2   vss   cparasitic c=3f
xc8   setl  vss   cparasitic c=3f
xc9   xh    vss   cparasitic c=2f
xc10  xl    vss   cparasitic c=2f
xc11  zh    vss   cparasitic c=5f
xc12  zl    vss   cparasitic c=5f
.ends zcd
