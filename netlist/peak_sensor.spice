* ============================================================================
* peak_sensor.spice : SW1 replica current sensor
* ============================================================================
.subckt peak_sensor vdda vss vin lx1 g1 ibias vps lp_out lp_in

* ----------------------------------------------------------------------------
* Replica, cascode and sense resistor
* ----------------------------------------------------------------------------
xmr   rd     g1     vin    vin    sg13_hv_pmos w=16u  l=0.4u ng=4  m=1  $ one U1, N = 1000
xmc   vps    lp_in  rd     rd     sg13_hv_pmos w=192u l=0.4u ng=24 m=1  $ 0.85 V gate drive at 110 uA
xrps  vps    vss    vss    rppd   w=2u l=30.5u b=0                      $ 4 kOhm: 0.44 V at 110 mA

* ----------------------------------------------------------------------------
* Common-gate amplifier
* ----------------------------------------------------------------------------
* The pair takes its inputs at the sources, which can sit at vin. An NMOS
* pair at that common mode keeps under 0.1 V of drain headroom at 1.6 V, ss.
xma   lp_out gb     lx1    vin    sg13_hv_pmos w=40u  l=2u   ng=4  m=1  $ 80 um2: 0.7 mV offset
xmb   gb     gb     rd     vin    sg13_hv_pmos w=40u  l=2u   ng=4  m=1  $ diode, matched to xma
xna   lp_out ibias  vss    vss    sg13_hv_nmos w=8u   l=16u  ng=1  m=1  $ 10 uA, long: 0.2 mV from sinks

* The gb sink returns to g1, so it stops when SW1 turns off and gb keeps its
* level for the next on time. xmf parks lp_out one threshold below vin
* meanwhile, which keeps the cascode near its operating point.
xnb   gb     ibias  g1     vss    sg13_hv_nmos w=8u   l=16u  ng=1  m=1  $ 10 uA, matched to xna
xmf   vdda   g1     lp_out vss    sg13_hv_nmos w=8u   l=0.45u ng=1 m=1  $ lp_out near vin - 0.9 V

* ----------------------------------------------------------------------------
* Bias and sink current return
* ----------------------------------------------------------------------------
* xmb draws 10 uA from the replica drain, so that current is missing in the
* cascode. xpc puts it back into vps, gated by g1 so that vps drops to zero
* while SW1 is off.
xnd   ibias  ibias  vss    vss    sg13_hv_nmos w=8u   l=16u  ng=1  m=1  $ 10 uA input diode
xnp   pb     ibias  vss    vss    sg13_hv_nmos w=8u   l=16u  ng=1  m=1  $ 10 uA to the PMOS side
xpd   pb     pb     vdda   vdda   sg13_hv_pmos w=8u   l=4u   ng=1  m=1  $ 10 uA diode
xpc   rc     pb     vdda   vdda   sg13_hv_pmos w=8u   l=4u   ng=1  m=1  $ 10 uA return, matched to xpd
xps   vps    g1     rc     vdda   sg13_hv_pmos w=2u   l=0.4u ng=1  m=1  $ switch, 50 mV at 10 uA

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw1   rd     vss    cparasitic c=20f
xw2   lp_out vss    cparasitic c=10f
xw3   lp_in  vss    cparasitic c=15f
xw4   gb     vss    cparasitic c=5f
xw5   vps    vss    cparasitic c=15f
xw6   lx1    vss    cparasitic c=10f
xw7   pb     vss    cparasitic c=3f

.ends peak_sensor
