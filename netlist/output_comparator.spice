* ============================================================================
* output_comparator.spice : latched output comparator with slope ramp
* ============================================================================
.subckt output_comparator vdda vss voa vfb vref ramp_en arm ibias ok

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ibias termination, 2 uA a finger
xmb0  ibias ibias vss   vss   sg13_hv_nmos w=10u  l=1u    ng=5  m=1
* 2 uA into the PMOS reference
xmb1  pbias ibias vss   vss   sg13_hv_nmos w=2u   l=1u    ng=1  m=1
xmb2  pbias pbias vdda  vdda  sg13_hv_pmos w=2u   l=1u    ng=1  m=1

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* 10 uA tail: 15 ns at 5 mV overdrive
xmt   tail  pbias vdda  vdda  sg13_hv_pmos w=10u  l=1u    ng=5  m=1
* input pair, 1.1 mV threshold sigma each
* The vfb device sits in its own well, which is the slope ramp node.
xm1   d1    vref  tail  tail  sg13_hv_pmos w=16u  l=1u    ng=4  m=1
xm2   d2    vfb   tail  ramp  sg13_hv_pmos w=16u  l=1u    ng=4  m=1
* 0.5 uA a finger at balance, moderate inversion
xm3   d1    d1    vss   vss   sg13_hv_nmos w=5u   l=1u    ng=10 m=1
xm4   d2    d1    vss   vss   sg13_hv_nmos w=4.5u l=1u    ng=9  m=1
* The mirror copies nine tenths of d1 and this diode takes the rest, which
* limits the swing of d2 and the Miller charge drawn from vfb.
xmc   d2    d2    vss   vss   sg13_hv_nmos w=0.5u l=1u    ng=1  m=1

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* 4 uA, eight copies of the clamp diode
xm5   set   d2    vss   vss   sg13_hv_nmos w=4u   l=1u    ng=8  m=1
xm6   set   pbias vdda  vdda  sg13_hv_pmos w=4u   l=1u    ng=2  m=1

* ----------------------------------------------------------------------------
* Slope ramp
* ----------------------------------------------------------------------------
* While ramp_en is low the well of xm2 is held at its source. While it is
* high, 5 nA charges the well against the tail, and the body effect raises
* the threshold of xm2 by about 1 mV in 400 ns, so ok trips earlier. The
* capacitor goes to the tail, not to ground, so that the well follows the
* source during input steps.
xrc   ramp  pbias vdda  vdda  sg13_hv_pmos w=0.5u l=100u  ng=1  m=1
* The well is reset to the tail, which sits at 0.95 V or more, high enough
* for a PMOS switch driven by ramp_en, and below voa plus a threshold.
xrs   ramp  ramp_en tail tail sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1
xcr   ramp  tail  cap_cmim w=30u l=30u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
xl1   nx    arm   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xl2   x     set   nx    vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xl3   x     ok    nx    vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xl4   x     arm   voa   voa   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
* weak keeper, only against leakage
xl5   x     ok    voa   voa   sg13_hv_pmos w=0.5u l=2u    ng=1  m=1
* output driver, 10 fF load
xl6   ok    x     vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xl7   ok    x     voa   voa   sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xc1   pbias vss   cparasitic c=10f
xc2   tail  vss   cparasitic c=5f
xc3   d1    vss   cparasitic c=3f
xc4   d2    vss   cparasitic c=3f
xc5   set   vss   cparasitic c=3f
xc6   x     vss   cparasitic c=2f
xc7   ok    vss   cparasitic c=5f
xc8   ramp  vss   cparasitic c=5f
.ends output_comparator
