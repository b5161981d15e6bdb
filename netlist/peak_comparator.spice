* ============================================================================
* peak_comparator.spice : latched peak-current comparator
* ============================================================================
.subckt peak_comparator vdda vss voa vps vc arm ibias pk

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
* 20 uA tail: 6 ns at 5 mV overdrive into the d2 load
xmt   tail  pbias vdda  vdda  sg13_hv_pmos w=20u  l=1u    ng=10 m=1
* input pair, weak inversion
* Wells go to vdda: the body effect keeps the pair saturated down to 0.1 V.
xm1   d1    vc    tail  vdda  sg13_hv_pmos w=30u  l=0.4u  ng=6  m=1
xm2   d2    vps   tail  vdda  sg13_hv_pmos w=30u  l=0.4u  ng=6  m=1
* 0.5 um load fingers, 1 uA each at balance
xm3   d1    d1    vss   vss   sg13_hv_nmos w=5u   l=0.45u ng=10 m=1
xm4   d2    d1    vss   vss   sg13_hv_nmos w=4.5u l=0.45u ng=9  m=1
* The mirror copies only nine tenths of d1, and this diode takes the rest.
* It caps the swing of d2 at about 0.1 V, so the stage recovers from a
* 100 mV underdrive in a few ns, and still gives a gain of about five.
xmc   d2    d2    vss   vss   sg13_hv_nmos w=0.5u l=0.45u ng=1  m=1

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* 4 uA, four copies of the clamp diode
xm5   set   d2    vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=4  m=1
xm6   set   pbias vdda  vdda  sg13_hv_pmos w=4u   l=1u    ng=2  m=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
xl1   nx    arm   vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xl2   x     set   nx    vss   sg13_hv_nmos w=2u   l=0.45u ng=1  m=1
xl3   x     pk    nx    vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xl4   x     arm   voa   voa   sg13_hv_pmos w=1u   l=0.4u  ng=1  m=1
* weak keeper, only against leakage
xl5   x     pk    voa   voa   sg13_hv_pmos w=0.5u l=2u    ng=1  m=1
* output driver, 10 fF load
xl6   pk    x     vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  m=1
xl7   pk    x     voa   voa   sg13_hv_pmos w=2u   l=0.4u  ng=1  m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xc1   pbias vss   cparasitic c=10f
xc2   tail  vss   cparasitic c=5f
xc3   d1    vss   cparasitic c=3f
xc4   d2    vss   cparasitic c=3f
xc5   set   vss   cparasitic c=3f
xc6   x     vss   cparasitic c=2f
xc7   pk    vss   cparasitic c=5f
.ends peak_comparator
