..
   ============================================================================
   design_review.rst : review findings and design failures of SICMO-TANDEM
   ============================================================================

SICMO-TANDEM design review
==========================

1 Findings of the plan review
-----------------------------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The table gives the case in brief, its severity, the fix that the design now
carries, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A phase-1 time-out went straight to phase 3, so from IL = 0 at 1.6 V and
       10/10 mA the converter locked into 1-3-4 with reverse current.
     - high
     - A phase-1 time-out goes to 2-1. Phase limits at clocks 20, 26 and 30.
     - logic bench scenario starving_1v6 and the directed time-out case
   * - R2
     - Iref = 5 mA starves the buck output at 20/2 mA.
     - high
     - Iref = 15 mA (IREF_FW = 15 uA, V_REF_FW = 0.18 V). Section 2.
     - model sweep (section 2), case2 at every corner
   * - R3
     - Back-to-back 2-2 cycles diverge into a period-2 pattern.
     - high
     - A 2-2 cycle is never followed by another 2-2 cycle.
     - logic bench directed case and monitor, planted fault
       sequencer_two_p22, peak_stability_case2
   * - R4
     - Reverse current in SW1 and SW5 during phase 3 was unguarded.
     - high
     - Two latched detectors, zh (SW1, phases 1 and 3) and zl (SW2, phases 2-2
       and 4).
     - logic bench reverse-current monitor, il_least_ma of the case benches
   * - R5
     - vc winds up at start and the peak runs to 600 mA and more.
     - medium
     - vc clamp at 0.44 V (110 mA) and a preset to V_REF_FW released by RST_N.
     - fw_core_settle, every converter bench starts from reset
   * - R6
     - LX2 at VOUTB + 0.7 V in dead times put 3.7 V across SW3 and SW4 gate
       oxide.
     - medium
     - Static cascodes K3 (gate at VIN) and K4 (gate at VOUTB).
     - oxide_max_v of the case benches, held at 3.3 V by a project row
   * - R7
     - The zero-current detector latched a false event on phase entry while LX1
       still sat at the old rail.
     - medium
     - zh and zl blanked for three clocks after each phase entry.
     - logic bench directed blanking cases and blanking monitor
   * - R8
     - Runs of 140 and 200 cycles broke the CPU budget.
     - high
     - No transistor run exceeds 100 cycles.
     - CPU per bench in the README
   * - R9
     - One CI pass did not fit in 60 minutes.
     - high
     - Parallel short runs for boundary and trim, one short code-4 trim run.
     - CI wall time in the README
   * - R10
     - 100 um2 sense pairs gave about one mismatch sample in two outside 10 %.
     - high
     - SW3 near 0.3 Ohm, pairs of 200 um2 or more, cascoded output mirror.
     - fw_ratio at every corner with 30 samples
   * - R11
     - The Ron targets cost twice the loss-optimal gate drive.
     - medium
     - Conduction loss sized equal to gate-drive loss at 10/10 mA.
     - efficiency rows

2 Control law in the model
--------------------------

The sequencer was run in Icarus against the first, ideal-block form of the
model (``make model-sweep``): piecewise-linear inductor current, ideal
comparators and switch resistances of 0.5 Ohm (SW1, SW5) and 0.4 Ohm (SW2,
SW3, SW4). Each point runs 300 cycles and is judged over the last 100. The
figures in this section come from the model, not from transistors.

Iref is fixed at 15 mA. With 5 mA the buck output starves at 20/2 mA (6 %
low at 1.6 V, 12 % at 1.8 V and 32 % at 2.0 V) and at a 28 to 30 mA buck load
at 1.6 V, as the review predicted. The phase limits stay at clocks 20, 26 and
30.

The table below gives the model's results with Iref = 15 mA.

.. include:: model_sweep.rst

3 Cases from the second review
------------------------------

Three further cases were worked through the plan by reading it. Each was
checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 30 26

   * - Id
     - Case
     - Result
     - Covered by
   * - C1
     - Phase 3 could not be shorter than the synchroniser delay, so VOUTB
       climbs at a 2 mA boost load, and a pk just after a_ok in phase 1 was
       served up to 47 ns late.
     - Fixed. The enables are decoded from all latched events together, so a_ok
       and pk give phase 3 and b_ok as well gives phase 4 before the phase
       register moves. b_ok is armed from phase 1 on.
     - logic bench directed cases; boost_drift_mv of case2
   * - C2
     - A 100-cycle run from a preset output cannot tell a regulated boost output
       from one that is never served at a 2 mA load.
     - Fixed. Each converter bench first ramps a copy of each divider and
       output comparator to find the output voltage at which its event trips,
       presets the output there, and reports the drift of the output averaged
       over whole 2-1/2-2 patterns in the window. Project rows hold the drift
       within 1 mV.
     - buck_drift_mv and boost_drift_mv of case1, case2 and balanced
   * - C3
     - The controller current left out the sequencer, the dividers, the level
       shifters of SW1 to SW3 and the SW1 replica.
     - Fixed. The level shifters and delays of SW1 to SW3 run from VDDA, the SW1
       replica from its own sense pin VINS, the dividers from SENSA and SENSB
       and the logic from VOA. The bench measures each pin and refers the
       output-side currents to the cell through the measured efficiency.
     - controller_ua of balanced

4 Design failures
-----------------

Each failure met while building the design is kept here with its cause and
fix.

4.1 Phase 3 entered at zero current
   At 20/2 mA and 2.0 V the model starved the buck output by 8 %. A 2-2 phase
   that drained the inductor ended on zl and went to phase 3, which drove the
   current to -9 mA before zh could act. The next cycle then began with
   reverse current, zh ended phase 1 at once, and the buck output was served
   only every other cycle. A 2-2 phase that ends on zl now goes to phase 4.

4.2 Integrator gain
   With the current loop crossing over near 100 kHz the model showed peak
   steps of 9 to 57 % at 20/2 mA, because vc moved by up to 80 mV within one
   cycle of chopped freewheel current. The integrator gain was lowered to
   1 mV/us of vc per mA of freewheel error, which puts the crossover near
   20 to 50 kHz and the peak step below 3 %.

4.3 zl latched after 2-2 had handed over
   With zl reading LX1 against PGND in the model, zl latched as soon as a_ok
   or the time-out had moved the enables from 2-2 to phase 3, because the
   phase register and the arms lag the enables by the synchroniser. zl's arm
   now drops as the enables leave 2-2 unless zl has already set.

4.4 zl and the 2-2 time-out
   A zl that ended 2-2 within two clocks of its time-out reached the phase
   register after the time-out had taken it to phase 3, so the enables went
   back from phase 4 to phase 3. The register now leaves 2-2 on its time-out
   two clocks late, after the synchroniser has passed any earlier zl.

4.5 Peak sensor read high after phase 4
   The SW1 replica's amplifier collapsed while SW1 was off and took 35 to
   49 ns to recover, so vps read up to 15 mA high when the peak comparator
   was armed two clocks into phase 1. In the first converter runs pk fired at
   4 to 22 mA, a 2-2 or phase 3 followed at low current and the inductor
   current went 18 mA negative. The pk blanking is now four clocks (62.5 ns),
   and the amplifier's sink is stopped through g1 and its output parked while
   SW1 is off.

4.6 Reference step passed straight to vc
   In the first balanced run a 20 % step of IREF_FW moved the peak by 9 mA at
   once and the freewheel current overshot its new value by 220 %, because
   V_REF_FW drove the integrator's non-inverting input and passed to vc one to
   one. The reference now reaches the amplifier through a copy of the input
   network (Ri, Rc and Cc), so the integrator acts on the difference of the two
   inputs, and a second preset switch charges that copy during reset.

4.7 Operating point of the whole converter
   ngspice could not find the operating point of the whole converter, and its
   transient fallback ignored the output presets, so both outputs started at
   0 V. A 1e12 Ohm shunt on every node (option rshunt) lets gmin stepping
   converge, and the presets hold.

4.8 Run time
   The first whole-circuit run took 30 s of CPU for each cycle, about 4,300
   timepoints. A relative tolerance of 1e-3, a charge tolerance of 1e-12 and a
   4 ns output step bring it to about 700 timepoints and 5 s a cycle at tt.
   The inductor peak moved by less than 1 mA between the settings.

4.9 Block failures met while designing the blocks
   The freewheel sense amplifier drifted while SW3 was off and started each
   phase 4 with a 20 % charge error, so both of its inputs now pass g3 and p4
   switches and it holds its state between phase-4 periods. The vc clamp loop
   integrated twice through Cc and settled into a limit cycle until Rc, a
   source resistor on the injector and a small cap on the clamp amplifier
   were added. The peak comparator's first cut took 20 to 40 ns because its
   first-stage output swung 0.3 V; a 9/10 partial mirror with a clamp diode
   brought it to 5 to 7 ns. Its input pair fell into triode at vc = 0.1 V at
   ss_hot until its wells were tied to vdda. The zero-current trips spread
   from 1.6 to 5.2 mA with a width-ratio offset and are now set by half the
   tail current in an rppd. The power stage's first drive chains delayed both
   edges, which made the dead times 2.4 to 5.1 ns at tt, and a NAND now lets
   turn-off bypass the delay.

