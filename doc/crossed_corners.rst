..
   ============================================================================
   crossed_corners.rst : block benches at the crossed corners
   ============================================================================

SICMO-TANDEM crossed corners
============================

1 Crossings
-----------

The four locked corners pair slow transistors with the low cell voltage and
worst-case passives, and fast transistors with the high cell voltage and
best-case passives. The specification's ranges allow the other pairings too,
so each block bench was run once more, outside CI, at the five crossings below.
They are defined in ``benches/crossed.toml``, which includes the sign-off
configuration and adds these corners. The block supplies voa and vob stay at
the band edges of the transistor corner.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 22 30

   * - Corner
     - MOS
     - VIN, V
     - Temp., C
     - Resistors, capacitors
     - Crosses
   * - ss_cold_2v0
     - ss
     - 2.0
     - -20
     - wcs
     - slow transistors at the high cell voltage
   * - ff_hot_1v6
     - ff
     - 1.6
     - 85
     - bcs
     - fast transistors at the low cell voltage
   * - ss_cold_bcs
     - ss
     - 1.6
     - -20
     - bcs
     - slow transistors with low passives
   * - ss_hot_bcs
     - ss
     - 1.6
     - 85
     - bcs
     - slow transistors with low passives
   * - ff_hot_wcs
     - ff
     - 2.0
     - 85
     - wcs
     - fast transistors with high passives

Each block bench was run with
``signoff sim benches/crossed.toml BENCH --corner CORNERS --samples 0``, at the
four locked corners and the five crossings in one call, on the schematic of
its block. zcd_trip was also run with 30 mismatch samples at the five
crossings. The freewheeling core's benches (fw_ratio with 30 samples, fw_loop,
integrator_loop, fw_core_settle and fw_hold) were run at the five crossings on
the core's extracted netlist. The converter benches were not run at the
crossings.

2 Results
---------

The table below gives each bench's main figures. The locked column is the
range over tt, ss_cold, ss_hot and ff_hot from the same runs. The limit is the
specification's where a row holds the figure, else the block's budget in the
plan.

.. list-table::
   :header-rows: 1
   :widths: 26 6 9 12 8 8 8 8 8

   * - Figure
     - Unit
     - Limit
     - Locked
     - ss_cold_2v0
     - ff_hot_1v6
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - SW1 resistance
     - Ohm
     - about 0.5
     - 0.41 to 0.71
     - 0.47
     - 0.52
     - 0.60
     - 0.71
     - 0.41
   * - Least dead time
     - ns
     - 2 to 4
     - 1.92 to 2.57
     - 2.35
     - 2.02
     - 1.45
     - 1.63
     - 2.66
   * - Largest dead time
     - ns
     - 2 to 4
     - 3.17 to 4.66
     - 3.60
     - 3.27
     - 3.45
     - 3.69
     - 4.07
   * - Largest gate-oxide voltage
     - V
     - 3.3
     - 3.03 to 3.09
     - 2.99
     - 3.16
     - 2.99
     - 3.01
     - 3.09
   * - Peak comparator delay, 5 mV
     - ns
     - 10
     - 5.3 to 6.7
     - 5.5
     - 5.5
     - 5.4
     - 6.4
     - 5.5
   * - Output comparator delay
     - ns
     - 20
     - 14.8 to 17.5
     - 14.3
     - 15.4
     - 14.4
     - 17.1
     - 15.4
   * - Slope ramp after 400 ns
     - mV
     - 2
     - 0.90 to 1.17
     - 0.94
     - 1.14
     - 1.10
     - 1.16
     - 0.97
   * - zh trip current
     - mA
     - above 0
     - 1.37 to 3.08
     - 2.64
     - 1.99
     - 1.22
     - 1.17
     - 3.44
   * - zh arming margin
     - mA
     - above 0
     - 1.95 to 3.73
     - 4.17
     - 1.41
     - 2.18
     - 2.24
     - 3.37
   * - zl trip current
     - mA
     - 0 to 10
     - 2.20 to 3.79
     - 5.47
     - 2.49
     - 2.83
     - 1.83
     - 4.21
   * - zh delay, 5 mV
     - ns
     - 10
     - 9.3 to 11.7
     - 8.7
     - 10.7
     - 9.2
     - 11.4
     - 10.9
   * - zl delay, 5 mV
     - ns
     - 10
     - 8.1 to 10.3
     - 7.6
     - 9.1
     - 8.1
     - 10.0
     - 9.2
   * - Detector supply current
     - uA
     - 60
     - 44.1 to 45.9
     - 47.0
     - 44.8
     - 46.1
     - 44.2
     - 45.3
   * - Buck output at trim code 0
     - %
     - -2.0
     - -1.93 to -1.92
     - -1.93
     - -1.92
     - -1.93
     - -1.91
     - -1.93
   * - Buck output at trim code 7
     - %
     - +1.5
     - 1.47 to 1.49
     - 1.51
     - 1.48
     - 1.49
     - 1.46
     - 1.49
   * - Buck divider current
     - uA
     - 10
     - 2.2 to 2.8
     - 2.2
     - 2.8
     - 2.7
     - 2.7
     - 2.3
   * - Peak sensor lag at 100 mA
     - ns
     - 10
     - 2.0 to 5.1
     - 3.5
     - 3.3
     - 1.7
     - 1.5
     - 5.9
   * - Peak sensor gain error
     - %
     - none
     - -9.0 to 9.3
     - 8.9
     - -9.5
     - -11.6
     - -10.4
     - 11.1
   * - Peak sensor recovery
     - ns
     - 62.5 blanking
     - 35 to 49
     - 32
     - 36
     - 36
     - 47
     - 50
   * - Peak sensor loop phase margin
     - deg
     - 45
     - 57.7 to 67.7
     - 63.5
     - 62.9
     - 57.0
     - 56.5
     - 68.8

The zero-current rows were also judged over 30 mismatch samples. The worst
samples are given below, against the same rows at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit, mA
     - Locked, worst
     - Crossed, worst
   * - zh_trip_current
     - at least 0
     - 0.49 at ss_cold
     - 0.26 at ss_cold_bcs
   * - zh_arming_margin
     - at least 0
     - 0.96 at ss_cold
     - 0.26 at ff_hot_1v6
   * - zh_restart_margin
     - at least 0
     - 3.40 at ss_cold
     - 3.40 at ff_hot_1v6
   * - zl_trip_current
     - 0 to 10
     - 1.10 to 6.35
     - 0.74 to 9.03

The freewheeling core's rows and main figures at the crossings are given
below, from its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 26 6 9 8 8 8 8 8

   * - Figure
     - Unit
     - Limit
     - ss_cold_2v0
     - ff_hot_1v6
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - Ratio error, 30 samples
     - %
     - -10 to 10
     - -4.8 to 5.8
     - -4.0 to 4.9
     - -4.7 to 4.7
     - -4.8 to 2.7
     - -4.1 to 5.8
   * - Freewheel sensor phase margin
     - deg
     - 45
     - 63.0
     - 61.5
     - 59.9
     - 61.9
     - 64.1
   * - Integrator phase margin
     - deg
     - 45
     - 64.9
     - 56.6
     - 58.0
     - 56.1
     - 62.7
   * - Settled freewheel current
     - mA
     - 15
     - 15.13
     - 15.14
     - 15.39
     - 15.52
     - 14.61
   * - Threshold ripple
     - mV
     - none
     - 7.2
     - 8.8
     - 10.6
     - 7.6
     - 6.1
   * - Hold switch, largest resistance
     - kOhm
     - none
     - 1.4
     - 3.2
     - 3.1
     - 4.8
     - 1.8

3 What failed
-------------

Every row holds at every crossing, the freewheeling core's included. Two
budgets of the plan were missed, both already at the locked corners. Both
were repaired afterwards (section 4), and the paragraphs below describe the
design that the table above was run on.

The dead time before SW4 turns on falls to 1.45 ns at ss_cold_bcs and 1.63 ns
at ss_hot_bcs, against the plan's 2 to 4 ns. SW3's turn-off runs in the 1.6 V
driver domain, which is slow at ss, while SW4's turn-on delay is an RC that is
short with bcs passives. At the locked corners the dead times span 1.92 ns
(ff_hot) to 4.66 ns (ss_hot), so the window cannot be met by scaling the RC
delays alone: it needs delays that track the 1.6 V drivers. The figure is read
between the gates' half levels, and SW4, whose source sits at VOUTA, turns on
only above VOUTA plus its threshold, later than its half level. The bench does
not measure the current through the two switches in the dead time.

zh's delay at 5 mV overdrive is 10.7 to 11.4 ns at the hot crossings, as at
ss_hot (11.7 ns) and ff_hot (10.6 ns), against the plan's 10 ns. The detector
before the offset fix gave 11.0 ns at ss_hot. At the phase 3 slope of
0.3 A/us the excess is below 0.5 mA of reverse current.

The zero-current margins are thinnest at the crossings: 0.26 mA of trip
current at ss_cold_bcs, where the low rppd lowers zh's trip, and 0.26 mA of
arming margin at ff_hot_1v6, where the 1.6 V slope meets ff's low SW1
resistance. A trip resistor made of SW1 units would hold zh's trip in current
rather than in voltage, and would centre that window at every corner.

The peak sensor's gain error reaches -11.6 % and +11.1 % with the crossed
passives, because vps is read across an rppd. The current loop sets vc so that
the freewheeling current holds, whatever the gain, and the vc clamp then sits
between 98 and 125 mA, above the peaks of 54 to 87 mA that the load points
need.

4 Repairs
---------

The turn-on delays of SW2 to SW5 now wait on the gates of the switches
that they follow, and the zero-current detector's pairs are shorter and its
high side runs at 10 uA (design review 4.31 and 4.30). Both blocks were run
again at the four locked corners and the five crossings, outside CI, with the
commands of section 1 (power_switching and zcd_timing on the schematic,
zcd_trip with 30 mismatch samples). The converter benches were not run at the
crossings. The table below gives the dead times and the detector delays after
the repairs.

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18

   * - Corner
     - Dead times, ns
     - zh delay, ns
     - zl delay, ns
   * - tt
     - 2.52 to 3.01
     - 7.41
     - 7.43
   * - ss_cold
     - 2.83 to 3.53
     - 7.58
     - 7.50
   * - ss_hot
     - 3.30 to 3.93
     - 9.50
     - 9.65
   * - ff_hot
     - 2.06 to 2.76
     - 8.33
     - 8.41
   * - ss_cold_2v0
     - 2.43 to 3.38
     - 6.99
     - 6.89
   * - ff_hot_1v6
     - 2.44 to 3.04
     - 8.57
     - 8.58
   * - ss_cold_bcs
     - 2.39 to 3.23
     - 7.39
     - 7.33
   * - ss_hot_bcs
     - 2.76 to 3.63
     - 9.26
     - 9.42
   * - ff_hot_wcs
     - 2.29 to 3.46
     - 8.54
     - 8.60

Every dead time is within the plan's 2 to 4 ns and every delay within its
10 ns. These dead times are those of the landed power stage, in which SW1
keeps its plain RC delay and SW2 to SW5 wait on the outgoing gates (design
review 4.31); power_switching's drive-charge transient runs at all nine
corners on it. The zero-current rows over 30 mismatch samples after the
repair are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Row
     - Limit, mA
     - Locked, worst
     - Crossed, worst
   * - zh_trip_current
     - at least 0
     - 0.74 at ss_hot
     - 0.53 at ss_hot_bcs
   * - zh_arming_margin
     - at least 0
     - 0.69 at ss_cold
     - 0.02 at ff_hot_1v6
   * - zh_restart_margin
     - at least 0
     - 3.40 at ss_cold
     - 3.40 at ff_hot_1v6
   * - zl_trip_current
     - 0 to 10
     - 1.10 to 5.72
     - 0.74 to 7.96

Every row still holds. zh's arming margin at ff_hot_1v6 fell from 0.26 to
0.02 mA in its worst sample (sample 4), where zh's trip reaches 3.38 mA
against the 3.40 mA that the phase 1 slope at 1.6 V gives at arming. The
trip resistor made of SW1 units that section 3 names would widen it.
