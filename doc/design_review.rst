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
figures in this section come from the model, not from transistors. The model
integrates at 1 mV/us of vc per mA of freewheel error and has no threshold
hold; the transistor design has moved on to 2 mV/us per mA with the hold
(sections 4.11 and 4.12), and the model is brought in line under
model_agreement, which is still in the pending list.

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
       presets the output there, and reports the drift of the output over
       the last 40 cycles as the trend of a least-squares line through its
       cycle means. Project rows hold the drift within 1 mV.
     - buck_drift_mv and boost_drift_mv of case1 and case2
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

4.10 Lost sequencer events in the co-simulation (open)
   At ss_cold a b_ok that had latched 156 ns before the phase 3 time-out
   never ended phase 3, the inductor current ran to -2 mA and the next two
   cycles lost their freewheel current, which read as a 138 % overshoot of the
   current loop. In a later case2 run at ss_cold the phase 3 time-out was lost
   in the same way; the phase lines then read idle for 73 ns, the inductor
   current ran to -143 mA and VOUTB fell by 150 mV. The Verilated sequencer
   had taken each event, but the new outputs never reached the circuit; the
   glue that ngspice ships reports an output only when it differs from the
   last value that it reported, so a value lost once is never sent again.
   Four changes were tried in short runs and taken out:

   - glue that reports every output after every evaluation: a cut step at
     every input event, and more lost events than before;
   - glue that reports every output after each rising clock edge: in the
     whole-circuit runs at tt and ff_hot a pk was lost instead, 2-1 ran to its
     time-out and the inductor peak reached 163 mA;
   - a logic delay of 2 ns, and one of 1.5 ns, above the 1 ns largest step, so
     that d_cosim never cuts a step: with 1.5 ns, case1 at tt lost its peak
     regulation within 10 cycles (peaks of 8 mA, then rising past 100 mA);
   - a largest step of 2 ns in place of 1 ns: balanced at tt read a loop
     overshoot of 7,400 %.

   The stock glue, a 0.5 ns logic delay and 1 ns steps stay. The loss is
   open: the rows that it decides stand in the pending list with this
   reason, and each such run is named there.

4.11 Peak threshold moved within the cycle
   At 20/2 mA the peak of a 2-2 cycle, reached early in the cycle, and that of
   a 2-1 cycle, reached late, differed by 5 to 10 mA, because vc moves with the
   integrator's ripple through the cycle. The peak step reached 16.6 % at
   ff_hot. vc now follows the integrator only in phase 4 and in reset, and
   holds through phases 1 to 3.

4.12 Start-up at 20/2 mA and ss_cold
   With the integrator gain at 1 mV/us per mA, the buck output starved for
   70 cycles at ss_cold after reset, 1.4 % low, before the peak had risen far
   enough, so the last 40 cycles of case2 still held the recovery. With the
   threshold hold in place the gain was doubled to 2 mV/us per mA. In a run of
   case2 at ss_cold without lost events (`signoff sim`, schematic, with a glue
   patch since taken out, 4.10) VOUTA dipped to 1.192 V and was back at
   1.200 V by cycle 26.

4.13 Drift figure read the pattern
   The first drift figure compared the mean of the first two cycles of the
   window with that of the last two. At 20/2 mA and ss_cold the 2-1/2-2
   pattern is irregular, single cycle means of VOUTA move by 3 mV with it, and
   the figure read -2.5 mV where the cycle means show no trend (the run of
   4.12). The figure is now the trend of a least-squares line through the 40
   cycle means, which gives +0.09 mV for the same run and still reads the full
   drift of an output that is not served (unit tests of the measurement code).

4.14 Peak step at 20/2 mA (open)
   peak_stability_case2 asks for a peak step within 10 % over the last 40
   cycles of case2. Three changes were made for it: the integrator gain was
   lowered to 1 mV/us per mA (4.2), the threshold is held through phases 1 to
   3 (4.11), and the gain was raised to 2 mV/us per mA with the hold in place
   (4.12). The sign-off run on the schematic gives 5.8 % at tt and 7.2 % at
   ss_hot, but 25.5 % at ff_hot and 39.2 % at ss_cold, where the lost event of
   4.10 adds to it; the run of 4.12 without that loss gave 26 % at ss_cold. A
   2-2 cycle that drains the inductor is followed by a cycle that starts from
   zero and reaches its peak on the phase 1 and 2-1 time-outs, 15 mA below the
   peak of a cycle that starts from the 40 to 60 mA left by phase 4. The row
   stays in the pending list with its best figures.

4.15 Missed peak in case1 at ff_hot (open)
   In cycle 53 of case1 at ff_hot (sign-off run, schematic) 2-1 ran to its
   time-out and the inductor peak reached 169 mA where the cycles before
   peaked at 56 mA. The freewheel current that followed wound the integrator
   down, the peaks fell to 11 mA for 15 cycles, and VOUTA and VOUTB drifted by
   -11.7 and -30.1 mV over the window. The run saves no pk or vc, so whether
   the pk event was lost in the co-simulation (4.10) or the comparator did not
   trip is not found yet. peak_stability_case1 and the two drift rows of
   case1 stand in the pending list with this reason.

4.16 No operating point in one fw_ratio sample (open)
   Mismatch sample 15 of fw_ratio at ss_cold finds no operating point: every
   node is NaN from the first iteration, gmin and source stepping and the
   transient fallback all fail, and the same holds at zero bench current. A
   starting guess (.nodeset) and then a DC sweep of the bench current from
   zero were tried; the sweep stays, as it gives every other point the
   previous solution, but the sample still fails. The other 119 samples give
   -2.9 to +6.3 %. fw_ratio_error stands in the pending list.

4.17 Converter runs cut off by the time limit
   In a whole sign-off run with the 1 ns step, ten converter runs shared eight
   cores, and case2 at ss_hot and ff_hot, load_step and the boundary search
   passed the default 30-minute limit and gave no figures. Each converter
   bench now sets its own limit, and the boundary search scans three loads
   over 40 cycles before its three 60-cycle steady runs. The CI run then took
   52 minutes in all.
