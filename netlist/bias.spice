* ============================================================================
* bias.spice : IBIAS mirror to six 10 uA block currents
* ============================================================================
.subckt bias vdda vss ibias ib_ps ib_fw ib_pc ib_oa ib_ob ib_zcd

* ----------------------------------------------------------------------------
* Input and PMOS reference
* ----------------------------------------------------------------------------
xm0   ibias  ibias  vss    vss    sg13_hv_nmos w=8u  l=8u ng=1 m=1  $ 10 uA input diode, 64 um2
xm1   pb     ibias  vss    vss    sg13_hv_nmos w=8u  l=8u ng=1 m=1  $ matched to xm0
xm2   pb     pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ W/L 8: 0.2 V saturation voltage

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* Long channels instead of cascodes. Each output stays within 2 % of 10 uA
* from 0.5 V to vdda - 0.4 V, which a block input diode never leaves.
xm3   ib_ps  pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ peak sensor
xm4   ib_fw  pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ freewheel core
xm5   ib_pc  pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ peak comparator
xm6   ib_oa  pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ VOUTA comparator
xm7   ib_ob  pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ VOUTB comparator
xm8   ib_zcd pb     vdda   vdda   sg13_hv_pmos w=32u l=4u ng=4 m=1  $ zero-current detectors

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw1   ibias  vss    cparasitic c=20f
xw2   pb     vss    cparasitic c=30f
xw3   ib_ps  vss    cparasitic c=50f
xw4   ib_fw  vss    cparasitic c=50f
xw5   ib_pc  vss    cparasitic c=50f
xw6   ib_oa  vss    cparasitic c=50f
xw7   ib_ob  vss    cparasitic c=50f
xw8   ib_zcd vss    cparasitic c=50f

.ends bias
