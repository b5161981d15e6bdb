* ============================================================================
* power_stage.spice : power switches, cascodes and gate drivers
* ============================================================================
.subckt power_stage vin vdrv vdda pgnd voutb lx1 lx2 vouta voa
+ en1 en2 en3 en4 en5 g1 g3 sw3d

* ----------------------------------------------------------------------------
* Power switches and cascodes
* ----------------------------------------------------------------------------
xsw1  lx1   g1    vin   vin   sg13_hv_pmos w=16u  l=0.4u  ng=4 m=1000  $ 1000 x U1, sensor ratio
xsw2  lx1   g2    pgnd  pgnd  sg13_hv_nmos w=8u   l=0.45u ng=2 m=730   $ 0.40 Ohm, zl trip assumes it
xsw3  sw3d  g3    pgnd  pgnd  sg13_hv_nmos w=8u   l=0.45u ng=2 m=1000  $ 1000 x U3, sensor ratio
xk3   lx2   vin   sw3d  pgnd  sg13_hv_nmos w=8u   l=0.45u ng=2 m=2000  $ 0.15 Ohm, lx2 charge limit
xsw4  sw4d  g4    vouta pgnd  sg13_hv_nmos w=8u   l=0.45u ng=2 m=900   $ 0.39 Ohm, drive = conduction
xk4   lx2   voutb sw4d  pgnd  sg13_hv_nmos w=8u   l=0.45u ng=2 m=2400  $ 0.15 Ohm, lx2 charge limit
xsw5  lx2   g5    voutb voutb sg13_hv_pmos w=16u  l=0.4u  ng=4 m=600   $ 0.51 Ohm at Vgs -3 V

* ----------------------------------------------------------------------------
* SW1 drive, vdrv domain, gate low is on
* ----------------------------------------------------------------------------
* input inverter
xi1p  en1b  en1   voa   voa   sg13_hv_pmos w=8u   l=0.4u  ng=1         $ 0.25 ns into the shifter
xi1n  en1b  en1   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

* level shifter
xl1a  ls1b  en1   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1         $ 4x the pull-up at 1.2 V
xl1b  ls1   en1b  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl1c  ls1b  ls1   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1
xl1d  ls1   ls1b  vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1

* turn-on delay
* SW1 keeps a plain RC delay, which holds 2 to 4 ns after SW2 at every corner.
* A hold on g2, as on the other delays, stopped the drive-charge run of
* power_switching at its first time step at ss_hot.
xd1p  r1    ls1b  vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1         $ small beside the resistor
xr1   r1    dl1   pgnd  rppd  w=0.5u l=38u                              $ 19.7 kOhm, 2.8 ns
xc1   dl1   pgnd  cap_cmim    w=8u   l=8u
xd1n  dl1   ls1b  pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1

* dead-time gate
xn1a  n1    ls1   vdrv  vdrv  sg13_hv_pmos w=12u  l=0.4u  ng=2         $ turn-off path
xn1b  n1    dl1   vdrv  vdrv  sg13_hv_pmos w=6u   l=0.4u  ng=1         $ sets the trip on dl1
xn1c  n1    dl1   s1    pgnd  sg13_hv_nmos w=10u  l=0.45u ng=1
xn1d  s1    ls1   pgnd  pgnd  sg13_hv_nmos w=10u  l=0.45u ng=1

* drivers, taper near 4
xa1p  a1    n1    vdrv  vdrv  sg13_hv_pmos w=24u  l=0.4u  ng=4
xa1n  a1    n1    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=2
xb1p  b1    a1    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=5
xb1n  b1    a1    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=2
xc1p  c1    b1    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=8
xc1n  c1    b1    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=10
xf1p  g1    c1    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=60    $ turn-off, 56 pC in 1 ns
xf1n  g1    c1    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=20

* ----------------------------------------------------------------------------
* SW2 drive, vdrv domain
* ----------------------------------------------------------------------------
xi2p  en2b  en2   voa   voa   sg13_hv_pmos w=8u   l=0.4u  ng=1
xi2n  en2b  en2   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xl2a  ls2b  en2   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl2b  ls2   en2b  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl2c  ls2b  ls2   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1
xl2d  ls2   ls2b  vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1

* turn-on delay, held until SW1 is off
* Each held delay stays at ground until the gates of the switches that it
* follows are below an NMOS threshold, so the dead time follows their turn-off
* at every corner and the resistor adds only a short fixed part. While a held
* gate is still high, the resistor's current flows into the hold device.
xe2p  on1   g1    vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1
xe2n  on1   g1    pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xd2p  r2    ls2b  vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1
xr2   r2    dl2   pgnd  rppd  w=0.5u l=10.5u                            $ 5.6 kOhm, 0.4 ns
xc2   dl2   pgnd  cap_cmim    w=8u   l=8u
xd2n  dl2   ls2b  pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xh2a  dl2   on1   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1         $ holds dl2 well below the trip

xn2a  n2    ls2   vdrv  vdrv  sg13_hv_pmos w=8u   l=0.4u  ng=2
xn2b  n2    dl2   vdrv  vdrv  sg13_hv_pmos w=6u   l=0.4u  ng=1
xn2c  n2    dl2   s2    pgnd  sg13_hv_nmos w=8u   l=0.45u ng=1
xn2d  s2    ls2   pgnd  pgnd  sg13_hv_nmos w=8u   l=0.45u ng=1

xa2p  a2    n2    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4
xa2n  a2    n2    pgnd  pgnd  sg13_hv_nmos w=30u  l=0.45u ng=4
xb2p  b2    a2    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=5
xb2n  b2    a2    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=2
xf2p  g2    b2    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=15
xf2n  g2    b2    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=8     $ turn-off, 23 pC in 0.5 ns

* ----------------------------------------------------------------------------
* SW3 drive, vdrv domain
* ----------------------------------------------------------------------------
xi3p  en3b  en3   voa   voa   sg13_hv_pmos w=8u   l=0.4u  ng=1
xi3n  en3b  en3   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xl3a  ls3b  en3   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl3b  ls3   en3b  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl3c  ls3b  ls3   vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1
xl3d  ls3   ls3b  vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1

* turn-on delay, held until SW4 and SW5 are off
xe3p  on5l  g5    vdda  vdda  sg13_hv_pmos w=1u   l=0.4u  ng=1         $ off with g5 above vdda
xe3n  on5l  g5    pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xd3p  r3    ls3b  vdda  vdda  sg13_hv_pmos w=4u   l=0.4u  ng=1
xr3   r3    dl3   pgnd  rppd  w=0.5u l=12.5u                            $ 6.6 kOhm, 0.45 ns
xc3   dl3   pgnd  cap_cmim    w=8u   l=8u
xd3n  dl3   ls3b  pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xh3a  dl3   g4    pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xh3b  dl3   on5l  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xn3a  n3    ls3   vdrv  vdrv  sg13_hv_pmos w=12u  l=0.4u  ng=2
xn3b  n3    dl3   vdrv  vdrv  sg13_hv_pmos w=8u   l=0.4u  ng=1
xn3c  n3    dl3   s3    pgnd  sg13_hv_nmos w=12u  l=0.45u ng=2
xn3d  s3    ls3   pgnd  pgnd  sg13_hv_nmos w=12u  l=0.45u ng=2

xa3p  a3    n3    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=2
xa3n  a3    n3    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=3
xb3p  b3    a3    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=10
xb3n  b3    a3    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=4
xf3p  g3    b3    vdrv  vdrv  sg13_hv_pmos w=20u  l=0.4u  ng=4 m=35
xf3n  g3    b3    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=20    $ turn-off, 35 pC in 0.7 ns

* ----------------------------------------------------------------------------
* SW4 drive, voutb domain
* ----------------------------------------------------------------------------
xi4p  en4b  en4   voa   voa   sg13_hv_pmos w=8u   l=0.4u  ng=1
xi4n  en4b  en4   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xl4a  ls4b  en4   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1         $ 8x the long pull-up
xl4b  ls4   en4b  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl4c  ls4b  ls4   voutb voutb sg13_hv_pmos w=0.5u l=1u    ng=1
xl4d  ls4   ls4b  voutb voutb sg13_hv_pmos w=0.5u l=1u    ng=1

* turn-on delay, held until SW3 and SW5 are off
xe4p  on5h  g5    voutb voutb sg13_hv_pmos w=1u   l=0.4u  ng=1
xe4n  on5h  g5    pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xd4p  r4    ls4b  voutb voutb sg13_hv_pmos w=4u   l=0.4u  ng=1
xr4   r4    dl4   pgnd  rppd  w=0.5u l=41u                              $ 21 kOhm, 1.5 ns, short chain
xc4   dl4   pgnd  cap_cmim    w=8u   l=8u
xd4n  dl4   ls4b  pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xh4a  dl4   g3    pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xh4b  dl4   on5h  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xn4a  n4    ls4   voutb voutb sg13_hv_pmos w=6u   l=0.4u  ng=1
xn4b  n4    dl4   voutb voutb sg13_hv_pmos w=8u   l=0.4u  ng=2
xn4c  n4    dl4   s4    pgnd  sg13_hv_nmos w=6u   l=0.45u ng=1
xn4d  s4    ls4   pgnd  pgnd  sg13_hv_nmos w=6u   l=0.45u ng=1

xa4p  a4    n4    voutb voutb sg13_hv_pmos w=8u   l=0.4u  ng=1
xa4n  a4    n4    pgnd  pgnd  sg13_hv_nmos w=12u  l=0.45u ng=2
xb4p  b4    a4    voutb voutb sg13_hv_pmos w=20u  l=0.4u  ng=4 m=3
xb4n  b4    a4    pgnd  pgnd  sg13_hv_nmos w=12u  l=0.45u ng=2 m=2
xf4p  g4    b4    voutb voutb sg13_hv_pmos w=20u  l=0.4u  ng=4 m=15
xf4n  g4    b4    pgnd  pgnd  sg13_hv_nmos w=10u  l=0.45u ng=2 m=15    $ turn-off, 40 pC in 0.5 ns

* ----------------------------------------------------------------------------
* SW5 drive, voutb domain, gate low is on
* ----------------------------------------------------------------------------
xi5p  en5b  en5   voa   voa   sg13_hv_pmos w=8u   l=0.4u  ng=1
xi5n  en5b  en5   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xl5a  ls5b  en5   pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl5b  ls5   en5b  pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xl5c  ls5b  ls5   voutb voutb sg13_hv_pmos w=0.5u l=1u    ng=1
xl5d  ls5   ls5b  voutb voutb sg13_hv_pmos w=0.5u l=1u    ng=1

* turn-on delay, held until SW3 and SW4 are off
xd5p  r5    ls5b  voutb voutb sg13_hv_pmos w=4u   l=0.4u  ng=1
xr5   r5    dl5   pgnd  rppd  w=0.5u l=22.5u                            $ 12 kOhm, 0.8 ns
xc5   dl5   pgnd  cap_cmim    w=8u   l=8u
xd5n  dl5   ls5b  pgnd  pgnd  sg13_hv_nmos w=1u   l=0.45u ng=1
xh5a  dl5   g3    pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1
xh5b  dl5   g4    pgnd  pgnd  sg13_hv_nmos w=4u   l=0.45u ng=1

xn5a  n5    ls5   voutb voutb sg13_hv_pmos w=8u   l=0.4u  ng=2
xn5b  n5    dl5   voutb voutb sg13_hv_pmos w=8u   l=0.4u  ng=2
xn5c  n5    dl5   s5    pgnd  sg13_hv_nmos w=6u   l=0.45u ng=1
xn5d  s5    ls5   pgnd  pgnd  sg13_hv_nmos w=6u   l=0.45u ng=1

xa5p  a5    n5    voutb voutb sg13_hv_pmos w=20u  l=0.4u  ng=4
xa5n  a5    n5    pgnd  pgnd  sg13_hv_nmos w=20u  l=0.45u ng=4 m=2
xf5p  g5    a5    voutb voutb sg13_hv_pmos w=20u  l=0.4u  ng=4 m=20    $ turn-off, 60 pC in 0.7 ns
xf5n  g5    a5    pgnd  pgnd  sg13_hv_nmos w=10u  l=0.45u ng=2 m=15

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xw01  g1    pgnd  cparasitic c=400f
xw02  g2    pgnd  cparasitic c=150f
xw03  g3    pgnd  cparasitic c=250f
xw04  g4    pgnd  cparasitic c=150f
xw05  g5    pgnd  cparasitic c=250f
xw06  lx1   pgnd  cparasitic c=500f
xw07  lx2   pgnd  cparasitic c=500f
xw08  sw3d  pgnd  cparasitic c=200f
xw09  sw4d  pgnd  cparasitic c=150f
xw10  c1    pgnd  cparasitic c=60f
xw11  a5    pgnd  cparasitic c=40f
xw12  b2    pgnd  cparasitic c=20f
xw13  b3    pgnd  cparasitic c=30f
xw14  b4    pgnd  cparasitic c=30f
xw15  dl1   pgnd  cparasitic c=5f
xw16  dl2   pgnd  cparasitic c=5f
xw17  dl3   pgnd  cparasitic c=5f
xw18  dl4   pgnd  cparasitic c=5f
xw19  dl5   pgnd  cparasitic c=5f
xw20  ls1   pgnd  cparasitic c=3f
xw21  ls2   pgnd  cparasitic c=3f
xw22  ls3   pgnd  cparasitic c=3f
xw23  ls4   pgnd  cparasitic c=3f
xw24  ls5   pgnd  cparasitic c=3f
xw25  on1   pgnd  cparasitic c=3f
xw26  on5l  pgnd  cparasitic c=3f
xw27  on5h  pgnd  cparasitic c=3f

.ends power_stage
