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
figures in this section come from that first form, not from transistors. It
integrated at 1 mV/us of vc per mA of freewheel error and had no threshold
hold. The transistor design has moved on to 2 mV/us per mA with the hold
(sections 4.11 and 4.12), and the model now takes its parameters from the
block benches (4.36), so `make model-sweep` no longer gives the table below,
which stays as the record of the first form.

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

4.10 Lost sequencer events in the co-simulation
   At ss_cold a b_ok that had latched 156 ns before the phase 3 time-out
   never ended phase 3, and in a later case2 run at ss_cold the phase 3
   time-out was lost in the same way (inductor current to -143 mA, VOUTB
   150 mV low). Four changes to the glue, the logic delay and the largest
   step were tried then and taken out (glue that reports every output after
   every evaluation or after each rising clock edge, logic delays of 1.5 and
   2 ns, a 2 ns largest step); each lost an event of another kind.

   A trace of every input, step and output call of the glue, in short runs
   of case1 at ff_hot (16 cycles, schematic) and in the full run of 4.15,
   shows three ways in which d_cosim loses an event:

   - ngspice rejects a step after d_cosim has run it, and XSPICE takes back
     the output events posted in that step and restores its own record of
     the old values. The glue that ngspice ships still holds the new values
     and never reports them again. In the 16-cycle trace these steps fell on
     the clock edges that raise arm_zh and arm_pk in phase 1, and the
     project's glue counted 39 to 43 of them in 100-cycle runs without the
     input markers below (case1 at ff_hot, case2 at ss_cold, schematic).
   - When two inputs of one step both change outputs within d_cosim's delay
     of the step's end, the second report marks the first one's ports as
     unchanged, so the first change is never scheduled.
   - An input that arrives inside a step is taken at the step's end. When an
     earlier input of the same step changes an output, d_cosim cuts the step
     and drops the later inputs, while its own record of those inputs
     already holds their new values, so ngspice never delivers them again.
     This is the missed peak of 4.15.

   The glue is now the project's own (rtl/cosim_glue.cpp, built by the
   Makefile with Verilator). It reports every output again once time reaches
   a report that a rejected step took back, and after a step without input
   or output it hands back the time of the last input as the co-simulation
   time, so that d_cosim refuses no input that ngspice finds after a rejected
   step. Each input that can change an output (the rising clock edge, through
   a divide-by-two flop, reset and the five events) also drives a bridge that
   marks an analog breakpoint at its event, so every step ends at its first
   such input and d_cosim takes one input time a step. d_cosim's own delay is
   10 ps and the logic's 0.5 ns sits in the input bridges.

   The glue's regression deck (tests/cases/cosim_backup.sp, run by the unit
   tests) places a second co-simulation on a clock of its own ahead of the
   sequencer, whose output changes cut steps that the sequencer has already
   run. Over three clocks of 47.3, 53.9 and 61.7 MHz and 20 us each, the
   stock glue loses outputs in 3, 4 and 0 cycles, and the project's glue in
   none, after 249 to 323 rejected steps. In the converter runs with the
   input markers no step was taken back at all (cosim_backups of case1 at
   ff_hot and case2 at ff_hot and ss_cold, schematic). measure.py counts
   phase_faults, every cycle whose enables break the phase table, whose
   phase outlives its time-out by more than two clocks, whose sequencer is
   idle after reset, or in which an armed event stays for more than 4 ns in a
   phase that it ends. Project rows hold it at 0 for balanced, case1 and
   case2 at every corner.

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

   The CI run of commit 1bb58a2 (schematic with the extracted core) gives
   7.4 % at tt, 11.2 % at ss_cold, 7.9 % at ss_hot and 17.5 % at ff_hot.
   Its saved nodes, read cycle by cycle over the window, show a second
   pattern at ff_hot: the least current of a cycle climbs from 0 to 43 mA
   over eight cycles while the peak rises from 64 to 78 mA, then one cycle
   runs phases 1, 3 and 4 with no phase 2, and its peak falls by 12.4 mA
   against a mean of 70.7 mA. The pattern repeats every ten cycles. At
   ss_cold the least current of a cycle wanders between 0 and 42 mA and the
   largest step is 6.4 mA against a mean of 57.5 mA.

4.15 Missed peak in case1 at ff_hot
   In cycle 53 of case1 at ff_hot 2-1 ran to its time-out and the inductor
   peak reached 169 mA where the cycles before peaked at 56 mA; the freewheel
   current that followed wound the integrator down and both outputs drifted
   (-11.7 and -30.1 mV). The same run, repeated with pk, vps, vc and the
   arms saved (schematic, stock glue, identical figures), shows that the
   sensor tracked and the comparator tripped: at clock 9 of cycle 53 vps
   reached 0.199 V against vc = 0.182 V at 57 mA, pk latched high with
   arm_pk high, and stayed high for 282 ns while the phase lines held 2-1. A
   third repeat with a tracing copy of the stock glue shows no pk input call
   after the latch set. A clock edge that changed an output came earlier in
   the same step, d_cosim cut the step at that edge (the next step ends
   0.17 ns after it, a third of the 0.5 ns delay) and dropped pk for good
   (4.10). The
   input markers of 4.10 end the step at each such input; case1 at ff_hot
   then gives a peak step of 0.48 % and drifts within 0.01 mV (schematic).

4.16 No operating point in one fw_ratio sample
   Mismatch sample 15 of fw_ratio at ss_cold found no operating point, and a
   starting guess and a DC sweep of the bench current did not help. With the
   sample repeated, `show all` after the sweep to 12.5 mA holds no non-finite
   value in any device, so the kit's mismatch model is not at fault; the NaN
   appears only in the failed solve at 15 mA. A sweep in 0.1 mA steps of the
   same sample shows the cause. Cc blocks DC, so the integrator has no DC
   feedback: below 13.8 mA the clamp loop holds vc at 0.48 V, and between
   13.8 and 13.9 mA the DC solution jumps to the amplifier's lower rail, a
   fold that a 2.5 mA step cannot cross. The bench drew mismatch for the
   whole power stage as well. fw_ratio now drives SW3 and K3 as kit devices,
   so that it lists fw_core alone, holds the integrator in preset (a follower
   at V_REF_FW with no fold), and adds Ri's current to the sensed current.
   Every one of the 120 runs gives a figure, on the schematic and on the
   extracted core, in both configurations.

4.17 Converter runs cut off by the time limit
   In a whole sign-off run with the 1 ns step, ten converter runs shared eight
   cores, and case2 at ss_hot and ff_hot, load_step and the boundary search
   passed the default 30-minute limit and gave no figures. Each converter
   bench now sets its own limit, and the boundary search scans three loads
   over 40 cycles before its three 60-cycle steady runs. The CI run then took
   52 minutes in all.

4.18 Threshold hold starved near the clamp level
   The hold switch xsh1 was one NMOS gated by p4 at the VOA level. fw_hold
   (a DC sweep of vc with p4 high) gives 261 kOhm at vc = 0.44 V and
   1.31 MOhm at 0.48 V at ss_cold on that schematic (21 and 45 kOhm at tt),
   so a vc near the clamp was barely passed. p4 now passes a level shifter
   inside fw_core (a cross-coupled PMOS latch on VDDA with its input inverter
   on VOA, new pin voa), and the hold is a transmission gate on the shifted
   p4h and p4hb: at most 3.1 kOhm over 0.1 to 0.48 V at ss_cold and 4.8 kOhm
   at ss_hot. The steering switches xga and xgb now run from the shifter's
   CMOS buffers, where xga stayed on about 20 ns after phase 4 from the old
   2 uA pull-up.

4.19 Sense input switches on the shifted p4
   With the sense amplifier's input switches (xswp, xsw2p) also moved to the
   shifted p4, the shifter's 1 to 1.5 ns delay made them open level with g3
   instead of ahead of it, and the 1.8 V gate swing put 18 mV of charge on
   the held pair gates. Every phase 4 then started with the replica
   overdriven, and fw_core_settle at tt settled at a freewheel average of
   12.97 mA (11.83 mA at ff_hot). The two switches are back on p4 itself,
   which opens them ahead of g3, and the average is 15.03 mA.

4.20 Extracted core three times slower
   Magic writes every drawn finger as a device of its own, 166 MOS lines
   against the schematic's 72 devices, and fw_core_settle took 15 min of CPU
   at tt on that netlist against 4.7 min on the schematic. layout/fw_core_merge.py
   writes the netlist that every bench simulates from Magic's, with the
   fingers of each device (same gate, body, length, finger width and
   source-drain nets) merged into one device and the shorted dummies left
   out, 51 devices in all. signoff checks it as the cell's extracted netlist
   against the schematic and Magic's capacitance. A merged device takes one
   mismatch draw for its whole area, which has the sigma of independent
   draws per finger under the kit's area scaling; fw_ratio gives -4.78 to
   +5.77 % on it against -3.83 to +5.26 % on Magic's own netlist.

4.21 Integrator loop of the planted fault gave no figure
   With the integrator's input pair swapped the amplifier sits at a rail and
   the loop gain peaks at -43.9 dB, so integrator_loop found no crossover
   and printed nothing, which the sign-off counts as an error and not as a
   caught fault. The bench now prints a margin of -180 degrees when the loop
   gain never reaches 0 dB, which the row fails.

4.22 Largest step of 2 ns
   With the input markers of 4.10 in place, a largest step of 2 ns cut the
   timepoints of a converter run by a fifth, but balanced at tt read a loop
   overshoot of 25.0 % against 7.6 % at 1 ns (schematic), and case2 at
   ss_cold took 39 steps back where the 1 ns run took none. The 1 ns step
   stays.

4.23 Offset of the first zero-current detector
   30-seed DC sweeps of the landed detector gave trip sigmas of 4.3 mV (zh)
   and 7.1 mV (zl), more than its input pairs alone explain, because the
   loads that headroom puts in weak inversion add their whole threshold
   mismatch. Each side is now a common-gate pair of 400 um2 devices (PMOS for
   zh, its sources at lx1 and VIN; NMOS for zl) into long-channel sinks, with
   the trip set by a reference leg's current through an rppd: about 1.0 mV
   and 1.5 mV with sigmas of 0.3 and 0.36 mV. The detector draws 46 uA at tt
   (zcd_timing), inside its 60 uA budget.

4.24 First common-gate detector too slow
   The first common-gate cut took 24 ns at 5 mV overdrive and 50 to 150 ns
   after a large step, because its output swung 0.6 V and more on a current
   difference of 0.4 uA. Clamps that hold the output within about 0.3 V of
   the gain stage's switching point bring it to 9 to 10 ns (12 ns at
   ss_hot).

4.25 Detector blind after an lx1 edge
   When lx1 fell, the large pair device turned off, and when lx1 rose its
   channel charge came from the gate node, which needed 25 to 50 ns to
   settle, so 2 mA of reverse current after a phase entry was caught 15 to
   65 ns after arming. A pass device switched by an inverter on lx1 and a
   keep-alive current now hold the pair at 6 of its 8 uA while lx1 is low,
   and the gate node's decoupling cap, which tripled its settling, is gone:
   0.7 to 9 ns.

4.26 Stray zh when SW1 turns off
   In the sign-off run of commit dca829b, zh set while armed 2 to 4 ns after
   SW1 turned off with the inductor current still forward: after pk had
   ended phase 1 into 2-2 (balanced at ff_hot, cycle 8, where the stray zh
   cut 2-2 to 4 ns and took the cycle to phase 3), and after phase 3 had
   ended on its time-out or on b_ok (case1 at all four corners). zh's arm
   followed the phase register, which moves one to three clocks after the
   live phase, so SW1 turned off under an armed detector. As lx1 falls, the
   pair device xhb (400 um2) leaves saturation and part of its inversion
   charge, about 60 fC, leaves through its drain: 45 uA for 0.1 ns into the
   output node, which rises from 0.50 to 0.97 V against a switching point
   of 0.67 V and sets the latch (tt, schematic, a short deck of SW1 turning
   off at 10 mA). The detector of commit 4eb1d17, with a 12 um2 pair, did
   not. A pair of the same area at L = 1 um holds a quarter of the charge
   and still came within 13 mV of switching at tt. The fault lies in the
   arm, not in the pair: zh means nothing once SW1 is off, so its arm now
   drops with the live phase unless zh has already set, as zl's does when
   2-2 hands over to phase 3. A directed case of the logic bench fails on
   the old sequencer and passes on the new. phase_faults had counted only
   the stray zh that then sat in phase 3; it now also counts a zero-current
   latch that sets armed outside the phases in which it may set, and a
   phase that goes back in the sequence. Read again with that count, the
   runs of commit dca829b hold 5, 5, 1 and 13 faulty cycles (case1 at tt,
   ss_cold, ss_hot and ff_hot) and 5 and 4 (balanced at tt and ff_hot), all
   of them stray zh edges. A zh still held on its phase 1 arm in the first
   clocks of phase 3, after zh ended phase 1 and a_ok ended 2-1, is no
   fault and no longer counts as one.

4.27 Looser current and voltage tolerances
   Current and voltage tolerances of 1 nA and 10 uV in place of the defaults
   (1 pA, 1 uV) cut the Newton iterations of a 16-cycle converter run by 6 %
   and moved its inductor peaks by less than 0.1 mA. In the next whole
   sign-off run (commit dca829b) load_step at tt stopped at 21.64 us with
   'timestep too small', at the turn-on of SW1 and SW4 at the start of a
   cycle, where no run with the default tolerances had stopped. The defaults
   are back; the run time of the converter benches stays open in the
   README's run-time section.

4.28 Boundary at the edge of the scan
   In the CI run of commit fd399c7 the boundary search found no load: the
   26 mA scan run held 2-2 in 4 of the last 20 of its 40 cycles, a share of
   0.20 against the 0.25 that marks the boundary, where the run of commit
   dca829b had held 6 (0.30) and put the boundary at 25.2 mA. Its cycles
   show 2-2 four times in the window's first ten cycles and not at all in
   the last ten, so a 20-cycle share this close to the boundary moves by
   0.1 with a small change to the circuit (here the zh arm of 4.26), and
   the scan's top load sat on the boundary. The scan now runs to 30 mA
   (18, 22, 26 and 30 mA).

4.29 Truncation tolerance of the converter decks
   ngspice sets trtol to 1 in any deck that holds XSPICE devices, where 7
   is its usual value, unless the variable xtrtol is set. A 20-cycle run of
   balanced at tt (schematic with the extracted core, outside CI) holds
   23,689 accepted and 4,532 rejected points at trtol 1. 44 % of its steps
   are shorter than 100 ps and span 3 % of the time, and each of the four
   phase changes of a cycle takes 100 to 170 points. A profile of a 4-cycle
   run of the deck spent 45 % of its time in the PSP model, 13 % in the
   maths library that the model calls and 35 % in ngspice itself.

   In 12-cycle runs of that deck, run side by side on a loaded machine,
   xtrtol = 7 cut the Newton iterations from 54,996 to 41,437 and the
   analysis time by 29 %, and xtrtol = 3 cut them to 45,495. In the next
   whole sign-off run balanced at ss_cold stopped at 2.50 us with 'timestep
   too small' at vsup, in the dead time at the start of phase 4, while lx1
   fell through zero onto SW2's body diode. With xtrtol = 3 the same deck
   stopped at 3.05 us at the same kind of edge, with xtrtol = 2 it ran on,
   and the tt deck with xtrtol = 7 stopped there too once the largest step
   was 1.25 ns or 2 ns. At each of these edges ngspice cut the step from
   about 0.3 ns down to 1e-21 s without finding a solution. trtol stays
   at 1. The KLU solver with xtrtol = 7 ran the tt deck in a quarter
   less time again, but its outputs never reached the gate-oxide levels of
   the other runs (1.84 V against 3.06 V), so it is not used.

   The run length is cut where the specification leaves it to the bench.
   case1 and case2 keep their 100 cycles for the peak rows. balanced and
   load_step run 80 cycles, with the reference step at cycle 50 and the
   load step at cycle 40, and the boundary scan runs at 18, 24 and 30 mA.
   This takes 140 of the 1,700 converter cycles out of a sign-off run.

4.30 Zero-current detector delay at ss, 85 C
   At 5 mV overdrive the detector of 4.23 to 4.25 took 11.7 ns (zh) and
   10.3 ns (zl) at ss_hot against the plan's 10 ns (zcd_timing,
   schematic), and zh took up to 11.4 ns at the hot crossed corners. Most
   of the delay is the slew of each output node across the clamp's gap of
   0.1 to 0.2 V at about 25 mV/ns. On the high side the gate capacitance of
   xhb also lifted gbh by 2.7 mV on a 9.2 mV step of sb, and gbh took about
   18 ns to settle, which halved the overdrive. The pairs keep their
   400 um2 at a length of 1 um in place of 2 um, where they have more gm
   and couple less charge into gbh. The set inverters are skewed high, the
   low-side current sources are cascoded, and the high-side pair runs at
   10 uA in place of 8 uA. zh now takes at most 9.50 ns and zl 9.65 ns
   over the four corners and the five crossed corners, and the detectors
   draw 51.4 uA at tt against 45.9 uA. The blind time of 4.25 fell from
   6.1 to 1.2 ns at ss_hot. The clamp's gap was kept, because a smaller gap
   moves zh's trip towards forward current and zh's arming margin is the
   tightest zcd_trip row (0.69 mA at ss_cold over 30 samples, from
   0.96 mA).

4.31 Dead times outside 2 to 4 ns
   Each switch turned on after an RC delay started by its own enable, so
   its dead time was the RC plus the incoming chain's turn-on less the
   outgoing chain's turn-off. The RC follows only the passives corner, and
   where the two switches sit in different driver domains (SW3 on VDRV,
   SW4 and SW5 on VOUTB) the turn-off of one does not cancel the turn-on
   of the other. power_switching gave 1.92 ns (ff_hot) to 4.66 ns (SW3 at
   ss_hot), and 1.45 ns before SW4 at ss_cold_bcs, against the plan's 2 to
   4 ns. The delay capacitors of SW2 to SW5 are now held at ground by an
   NMOS gated from the gates of the switches that its switch follows
   (through an inverter where that gate is a PMOS one), so the dead time
   starts when the outgoing gate has really turned off, and a short rppd
   delay of 0.4 to 1.5 ns follows, sized against the incoming driver
   chain. The dead times are now 2.06 to 3.93 ns over the four corners and
   the five crossed corners. A first form also put a PMOS gated by the
   other switch's gate in series with each pull-up to save the current
   that the held delay draws for a few nanoseconds. It conducted fully only once the outgoing
   gate was near ground and stretched the dead time to 5.6 ns at ss_hot,
   so it was taken out.

   With SW1's delay held by g2 (xh1a), the drive-charge transient of
   power_switching, which opens the inductor through 1 GOhm, stopped at its
   first time point at ss_hot and ss_hot_bcs ('timestep too small' at the
   inductor's branch), while the dead-time transient ran at every corner.
   A copy of that deck without xh1a ran. Other solver settings, a 1 kOhm
   across the opened inductor and 1 MOhm on lx1 and lx2 did not cure it,
   and the cause was not found. SW1 meets 2 to 4 ns with its plain delay
   (2.17 to 3.86 ns at the locked corners, power_switching on the
   schematic), so xh1a was taken out and SW1's resistor lengthened to
   19.7 kOhm; SW2 still waits on SW1's gate. power_switching without xh1a
   gives a drive charge at all nine corners and dead times of 2.06 to
   3.93 ns. Six converter runs of this version with the sign-off decks of
   commit 5f68f5a, made outside CI (case2 at tt, ss_cold, ss_hot and
   ff_hot, case1 and balanced at ss_hot), ended without error, with
   phase_faults 0, output errors of at most 0.36 % and gate-oxide voltages
   of at most 3.05 V. The sign-off run that the README names ran this
   version whole.

4.32 Run time of the converter runs
   A 24-cycle case2 run at tt and at ss_cold was made at four settings side
   by side, outside CI, and its figures read over cycles 14 to 24. The
   table gives the tt run (ss_cold in brackets). Delay is the time from a
   latch output crossing VOA/2 to the change of the phase code.

   .. list-table::
      :header-rows: 1

      * - Largest step, xtrtol
        - Timepoints
        - Newton iterations
        - Analysis, s
        - Efficiency, %
        - Mean peak, mA
        - Delay, ns
      * - 1 ns, 1
        - 26,220 (28,130)
        - 101,100 (112,200)
        - 718 (776)
        - 84.86 (82.24)
        - 73.1 (65.9)
        - 0.93 to 1.76 (0.78 to 1.85)
      * - 4 ns, 1
        - 18,580 (19,780)
        - 86,000 (92,290)
        - 535 (589)
        - 84.84 (82.68)
        - 73.2 (63.4)
        - 0.98 to 3.05 (0.88 to 3.44)
      * - 4 ns, 3
        - 14,400 (15,570)
        - 67,010 (74,450)
        - 410 (461)
        - 84.80 (81.80)
        - 73.3 (66.1)
        - 0.95 to 3.34 (0.92 to 4.01)
      * - 4 ns, 7
        - 12,050 (12,730)
        - 56,240 (61,000)
        - 324 (358)
        - 84.77 (82.21)
        - 73.3 (64.8)
        - 0.99 to 3.41 (0.92 to 2.78)

   The output errors moved by less than 0.03 % and efficiency by at most
   0.9 points at ss_cold, where the loop was still settling and the peak
   step of those ten cycles ranged from 12.4 to 23.9 % over the settings.
   Whole runs then showed what the event jitter does once the loop
   carries it. case1 at 4 ns and xtrtol 7 gave peak steps of 1.5 to 8.4 %
   over the four corners (0.35 to 0.60 % in the CI run of commit
   1bb58a2), and 2 ns gave 7.0 % at ff_hot. balanced at tt with its
   reference step at cycle 40 read a loop overshoot of 5.1 to 9.5 % at
   1 ns, 19 to 30 % at 2 ns and 21 to 35 % at 4 ns, depending on the
   cycles after the step, because a phase 4 that starts up to 2.5 ns late
   moves a cycle's freewheel average by up to 0.5 mA against a 3 mA step.
   At 1 ns with xtrtol 7, case1 gave 0.49 % at tt and 0.65 % at ff_hot.
   So the decks with a peak or loop row (case1, case2, balanced) keep
   1 ns, and xtrtol 7 takes 25 % of their timepoints (857 a cycle against
   about 1,150). The others (load_step, trim, boundary, model and the
   quick run) take 4 ns, where efficiency, output error and shift stay
   within 0.1 point and 0.05 %.

   The 'timestep too small' stops of 4.29 came from the zero-current
   detector of that time. The balanced deck of commit 2097078 repeats them
   at ss_cold with xtrtol 7 at 2 ns (1.27 us) and 1.25 ns (2.50 us), and
   with xtrtol 3 at 1.25 ns (3.05 us), always 3.5 to 4 ns into phase 4
   with lx1 falling below ground. At the step floor of 2e-20 s the Newton
   iterate diverges in the detector's low-side output stage (ol, pbs and
   the bulk nodes of xls2 and xb6), whose capacitor currents reach 1e5 A in
   the supply pins, which is why ngspice names vsup. It is numerical: the
   same edge passes in every other cycle, and a step placed 17 ps
   differently passes it. The old detector alone brings the stop back into
   today's circuit, and today's detector, whose cascodes keep ol off the
   long PMOS loads, removes it from the old one. Today's balanced deck ran
   6 cycles at tt and ss_cold with 1.25 and 2 ns and xtrtol 7 and 3, and
   the 100-cycle case1 and case2 runs ran at every corner at 4 ns and
   xtrtol 7, without a stop.

   At 4 ns and xtrtol 7 a case2 cycle at tt takes about 440 points. The
   four phase changes take about 160, on real edges of the gates, the
   driver stages, lx1, lx2 and the detector nodes that follow lx1. The
   clock marks take about 90, because each mark is a permanent breakpoint
   after which ngspice restarts at a tenth of the step. The marks also
   came 1 ns after the clock edge, because the dividing flop kept XSPICE's
   1 ns output delay, which left a window in which an event could share a
   step with the clock; its delay is now 1 ps, which takes 6.6 % of the
   points. The KLU solver gave a wrong transient of the converter deck,
   the inductor near 450 mA and both outputs collapsed in a 24-cycle case1
   run at tt at 1 ns and at 4 ns alike, where SPARSE regulated, so SPARSE
   stays.

   The lengths that the specification leaves to the bench are shorter.
   balanced steps its reference at cycle 40 and ends at 60. At 1 ns its
   loop overshoot reads 5.1 % at tt and 7.4 % at ff_hot, where the
   freewheel average still falls by 0.8 mA over cycles 30 to 35, against
   4.1 to 8.5 % over the corners with the step at 50 in the CI run of
   commit 1bb58a2.
   load_step keeps its step at cycle 40, because at cycle 30 VOUTB is still
   recovering from reset (12.7 mV low at cycle 17, settled from cycle 27)
   and the shift read 2.0 mV, and ends at 60. trim reads cycles 20 to 40 of
   a 40-cycle run (VOUTB -0.238 % at tt against -0.236 % over 20 to 60).
   The boundary search starts from the model's boundary with one round of
   three 40-cycle runs in parallel, at the boundary and 2 mA either side,
   and runs a second round only when the share of 2-2 cycles does not rise
   through 0.25 within 1 mA of the round's middle.

4.33 Reverse current after a late 2-2 (finding E3)
   zh's phase-3 arm waited for the same three-clock blanking as every
   zero-current arm, 47 to 62 ns after the live phase entered phase 3. A
   2-2 that a_ok ends at 5 mA hands phase 3 a current that crosses zero
   after 17.5 ns at 1.6 V, and the logic bench's model of that case (zh at
   9.5 ns and 2.3 mA, switches 4 ns after their enable and a 3 ns dead time)
   went to -12.1 mA. zh reads LX1 against VIN, and LX1 does not move when
   phase 3 follows 2-1 and only rises through one dead time when it follows
   2-2, so the arm now rises with a 2-1 entry, on the first clock edge after
   a 2-2 entry, and one clock after a 2-2 time-out. It waits until zh's
   phase-1 arm has been low for a whole clock, because a zh latched on that
   arm is reset only then, and while the register still holds phase 1 both
   walks would read it as the end of phase 1. After a direct entry from
   phase 1 the arm so comes two to four clocks after pk, where SW1 carries
   the peak. The same case now reaches -2.0 mA. phase_faults excuses an
   armed zh in phase 3 only where the latch was set before phase 3 began.
   A private copy of zcd_timing at tt showed no false zh when the arm rises
   anywhere from 5.5 ns before to 6 ns after LX1 rises onto 60 mA of forward
   current. It also showed that on the phase-3 ramp of 0.285 A/us the
   detector sets about 14 to 21 ns after the current passes its trip, not
   the 10 ns of its 5 mV step, so a 2-2 that drains to about 1 mA at its
   time-out still reaches about -7 mA in phase 3 (a 20-cycle case2 run at
   tt, outside CI, cycle 19). The il_least rows hold the windows of the
   sign-off runs to -4 mA, the bound that the detector's step delay gives.
   case2 at ff_hot misses it (-6.4 mA, a 100-cycle run at 1 ns before the
   CI run). In cycle 99 a 2-2 drains to 0.3 mA before zl sets, a_ok hands
   that current to phase 3, zh is armed a clock later and does not set in
   the 16 ns before b_ok ends phase 3 at -5.8 mA, and phase 4 carries
   -6.3 mA until zl's phase-4 arm rises three clocks in. The row stays in
   the pending list, and the fix belongs in the detector's response on a
   slow ramp.

4.34 Block budgets as rows
   The plan's block budgets are project rows at every corner: dead times,
   comparator and detector delays, the slope ramp, the divider ratio and
   current, the peak sensor's lag, the freewheel average, the vc clamp and
   the hold switch's resistance. Two of the plan's divider figures are
   nominal and are not rows. Its 0.5 % a code over a range of -2.0 to
   +1.5 % averages exactly 0.5 % a step, so a row on the largest step at
   0.5 % cannot hold with any spread. The steps measure 0.46 to 0.55 %
   (the step from code 3 to 4 swaps one switch's 60 Ohm, 5 % of a unit,
   along with the unit) and the range -1.93 to +1.49 %. The clamp level is
   iref_fw through rppd, so vc sits at 0.485 V at ss_cold and 0.488 V at
   ss_hot, above the 0.45 V top of the peak comparator's planned input
   range, while in current terms it stays near 110 mA because Rps is rppd
   too. peak_comparator_delay now runs at vc = 0.5 V as well and gives the
   same delay and offset there (5.7 ns at ss_cold, 6.7 ns at ss_hot), so
   the clamp row holds vc inside 0.35 to 0.5 V.

4.35 Freewheel ratio in use (finding E4)
   fw_ratio_use runs the extracted core with 50 mA in SW3 and phase 4
   lasting two clocks for eight cycles, then six clocks for eight. The
   sensed charge over the whole cycle against N times the switch's charge
   reads +22.8 % (two clocks) and +6.0 % (six clocks) at tt, +12.2 and
   +6.8 % at ss_cold, -18.8 and -3.0 % at ss_hot and +43.6 and +7.4 % at
   ff_hot, against a static error of -1.2 to +0.5 % (fw_ratio). Over 30
   mismatch samples at tt the two-clock figure spreads from 12.2 to 32.1 %.
   With two clocks the sensor alternates from cycle to cycle (+142 % then
   -63 % at tt). A 31 ns window ends before the sense loop settles, the
   difference stays on the held pair gates, the sense amplifier integrates
   it onto its compensation capacitor until the next phase 4, and the
   cascode gate starts that window near one rail or the other. The fix
   belongs in fw_core (hold or reset the sense amplifier's state at the end
   of phase 4) and means redrawing the core. Until then the model takes the
   ratio in use from this bench.

4.36 Model with block parameters
   model/tandem_model.sv now takes every block figure as a parameter that
   the block benches give at the corner (benches/model_blocks.py): the
   switch and cascode resistances, dead times and gate charges of
   power_switching, SW1's edge energies and LX2's charge of switch_edges,
   the peak sensor's gain, offset and lag, the comparator and detector
   delays, offsets and trips, the divider ratios at the committed codes,
   the freewheel ratio in use (fw_ratio_use, with phase 4 of two and six
   clocks), the integrator's preset and clamp and the blocks' supply
   currents. fw_core and bias print no supply current, so their planned 60
   and 20 uA stand in, and the body-diode drop of 0.7 V is not simulated.
   The integrator has the design's gain, its Cp smoothing, the hold through
   phases 1 to 3 and the clamp. Its proportional term through Rc (1.48 V/A)
   is left out, because with it the logic scenario case2 at 1.6 V ran into
   a 34.8 % peak step that the transistors do not show, and the cause was
   not found.

   At tt and 10/10 mA the model gives 88.37 % against 88.44 % of the
   transistors (balanced, CI run of commit 1bb58a2) with the static sensor
   ratio, and a loss of 5.54 mW: switches 1.64, DCR 0.27, body diodes 0.38,
   edges 1.41 (SW1 0.14), gate drive 1.12, controller 0.46 and output-side
   loads 0.19 mW. The plan's 1.5 mW for switching and dead time is so
   missed by 0.3 mW, most of it LX2's 44.5 pF discharged by SW3 and SW4,
   while the 7 mW in all holds. The model's boundary at tt is 28.75 mA with
   the static ratio and 26.0 mA with the ratio in use, against 23 to
   26.8 mA on transistors in earlier CI runs.

   The model's efficiency curve (make model-curve, doc/model_curve.rst,
   parameters at tt with the static ratio) shows two kinds of miss that
   the transistors have not been run at. At 2/2 mA and 1.8 or 2.0 V the
   efficiency falls to 30.6 and 23.6 %, because the pk blanking forces a
   least energy into every cycle and the inductor current ratchets up to
   about 130 mA with vc at zero. At a 2 mA boost load the buck output
   starves from 24 mA (1.8 V) and 26 mA (2.0 V) of buck load, by 4 to 28 %.

   model_loss runs switch_edges and the model at each corner and holds
   SW1's edge loss at 10/10 mA to 250 uW (141 uW at tt, 146 uW at ff_hot).
   The planted driver fault, SW1's last driver stage with a tenth of its
   devices, raises it to 329 uW at tt and 279 uW at ff_hot.

4.37 Bench failures met on the way
   The first two-round boundary search ran 23.98 mA in both rounds, and
   the boundary interpolation stopped on two equal loads. A round now runs
   only the loads that the search still needs, and the dip is read about
   the run nearest the boundary, so the search of the runs above (model
   estimate 26.0 mA, shares of 0.30, 0.35 and 0.25 at 24, 26 and 28 mA,
   then 0.05 and 0 at 20 and 22 mA) places the boundary at 23.6 mA with
   five runs. The progress loop of the quick run first left each 'stop
   when' in place, so every later timepoint stopped the run and the count
   ran ahead of the cycles; each stop is now deleted before the next one
   is set.

5 Findings of the review of the first circuit
---------------------------------------------

The landed first circuit was reviewed by reading its netlists, sequencer,
benches and measurement code, with two short block runs and the d_cosim code
model of ngspice. Each finding below gives the failing case, its severity,
the fix that the design now carries, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Sequencer outputs and inputs were lost in the co-simulation: an output
       posted in a step that ngspice took back, two output changes in one
       step, and an input dropped after an earlier output change in the same
       step (the missed pk of 4.15).
     - high
     - The project's own glue reports every output again after a step taken
       back; each input that can change an output marks an analog
       breakpoint; d_cosim's delay is 10 ps and the logic's 0.5 ns sits in
       the input bridges (4.10).
     - phase_faults rows of balanced, case1 and case2 at every corner; the
       glue's regression deck in the unit tests
   * - D2
     - Peak step at 20/2 mA: a cycle that restarts from zero after a drained
       2-2 peaks on the phase 1 and 2-1 time-outs, and the held threshold
       moves with the alternating freewheel current.
     - high
     - None yet. Three attempts are recorded (4.2, 4.11, 4.12, 4.14); the
       control-law work belongs with the model.
     - peak_stability_case2, pending with its figures
   * - D3
     - The threshold hold, one NMOS on the VOA-level p4, passed vc near the
       clamp through 261 kOhm at 0.44 V and 1.31 MOhm at 0.48 V (ss_cold).
     - high
     - p4 level shifter in fw_core and a transmission-gate hold (4.18).
     - fw_hold at every corner
   * - D4
     - fw_core was not drawable: caps above the 5,625 um2 MIM.g limit, single
       pair instances without dummies, rppd written with b = 0, Cc's bottom
       plate on the virtual ground and its copy's on vss, no Kelvin pins.
     - high
     - Cc, its copy and Cp in units under the limit with both Cc bottom
       plates on the Rc side, ABBA units with dummies, every rppd as its
       drawn bent units, Kelvin pins sw3d and sw3s; drawn by layout/fw_core.py.
     - drc, lvs and pex of signoff/fw_core.toml; fw_ratio on the extracted
       core
   * - D5
     - The zero-current detectors' trips spread with a sigma of 4.3 mV (zh)
       and 7.1 mV (zl) against built-in trips of 1.7 and 1.6 mV, so zh could
       trip on reverse current or end a phase 1 that restarts from zero
       (3.4 mA, 2.0 mV at ss_cold, 40 ns after SW1 turns on).
     - medium
     - Common-gate pairs of 400 um2 devices with long-channel sinks, trips of
       about 1.0 mV (zh) and 1.5 mV (zl) with sigmas of 0.3 and 0.36 mV
       (4.23 to 4.25). The large pair sets an armed zh when SW1 turns off,
       so zh's arm drops with the live phase (4.26).
     - zcd_trip rows zh_trip_current, zh_arming_margin, zh_restart_margin and
       zl_trip_current, 30 samples at every corner; the phase_faults rows and
       a directed case of the logic bench for the arm
   * - D6
     - The zh3, zl22 and zl4 arms followed the phase register, five to six
       clocks after an event-driven entry, so a phase 3 entered below about
       23 mA at 1.6 V reversed before zh could act.
     - medium
     - Blanking counted from the live phase: an arm rises three clocks after
       a clocked entry and three to four after an event; a zl that ended 2-2
       keeps SW2 open into phase 4.
     - logic bench directed cases (four failures on the old sequencer, none
       on the new) and its live-phase blanking monitor; oxide rows
   * - D7
     - fw_ratio sample 15 at ss_cold found no operating point: the free
       integrator's DC solution folds from the clamp to its rail near 14 mA.
     - medium
     - The bench drives SW3 and K3 itself and holds the integrator in preset
       (4.16); no device value was non-finite, so no kit fault.
     - fw_ratio, 120 figures in both configurations
   * - D8
     - xga stayed on about 20 ns after phase 4, pulled up by 2 uA.
     - low
     - xga and xgb on the level shifter's CMOS buffers (4.18).
     - fw_core_settle at every corner

6 Peak sensor amplifier
-----------------------

The specification describes a five-transistor OTA for the replica sensors.
The peak sensor's inputs (lx1 and the SW1 replica's drain) sit at VIN, and
no five-transistor OTA of the hv devices works there from a VIN supply. An
NMOS pair with its gates at VIN has its sources one Vgs below VIN and its
drains one PMOS diode drop below VIN, so its drain headroom is
Vgs(n) - Vsg(p) - Vdsat(n). An operating point at 10 uA a device (hv NMOS
40u/2u with its bulk at ground, hv PMOS diode loads) gives the figures
below, in V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs n
     - Vdsat n
     - Vsg p, 40u/2u
     - Vsg p, 200u/1u
     - Headroom, 40u/2u load
     - Headroom, 200u/1u load
   * - tt, 1.8 V
     - 0.902
     - 0.142
     - 0.821
     - 0.637
     - -0.061
     - 0.123
   * - ss_cold, 1.6 V
     - 0.929
     - 0.128
     - 0.913
     - 0.746
     - -0.112
     - 0.055
   * - ss_hot, 1.6 V
     - 0.874
     - 0.163
     - 0.820
     - 0.610
     - -0.108
     - 0.101
   * - ff_hot, 2.0 V
     - 0.862
     - 0.161
     - 0.713
     - 0.507
     - -0.011
     - 0.195

With a load of moderate size the pair is in triode at every corner, and
only a load deep in weak inversion leaves room (55 mV at ss_cold), at the
cost of its whole threshold mismatch in the offset (4.23 shows what that
costs). The amplifier's output would also have to drive the cascode gate
to about 0.9 V below VIN at 110 mA, below the pair's own sources. A PMOS
pair cannot take an input at VIN at all, because its tail would sit above
VDDA. The common-gate stage takes its inputs at the sources of two PMOS
devices near VIN, with their gates about 0.9 V lower, and leaves the rest
of the supply to its sinks, with the offset of a PMOS pair of the same
area (80 um2 devices, 0.7 mV).

7 Findings of the review of the corner work
------------------------------------------

The change from the first circuit to the drawn core (the drawable fw_core
schematic and its layout, fw_ratio, the co-simulation glue and its test,
phase_faults, the zero-current detector and its blanking, the dead times)
was reviewed by reading it, with no simulation. Each finding below gives
the failing case, its severity, the fix that the design now carries or the
reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - phase_faults compares only the enables and p4 with the phase code, so
       a lost arm gives a legal cycle on the time-outs and counts nothing.
     - moderate
     - None yet. A replay of the sequencer on the events as the bridges saw
       them is planned with the flow work.
     - phase_faults rows (partial)
   * - E2
     - The glue's regression deck ties every event low, so it passes without
       the input markers of tandem.spice.
     - moderate
     - None yet, planned with E1.
     - test_cosim_glue (partial)
   * - E3
     - zh's phase-3 arm came three to four clocks after the entry, so a 2-2
       that a_ok ends at 5 mA drives the current to about -13 mA at 1.6 V
       before SW5 opens.
     - moderate
     - zh's phase-3 arm rises with a 2-1 entry, on the first clock edge
       after a 2-2 entry and one clock after a 2-2 time-out, never before
       zh's phase-1 arm has been low for a clock (4.33).
     - logic bench case of a 2-2 ended by a_ok at 5 mA (-2.0 mA, -12.1 mA
       on the old sequencer, limit -4 mA) and its arm monitors;
       il_least rows of balanced, case1 and case2 at every corner
   * - E4
     - fw_ratio gives the static ratio only, while phase 4 can last two
       clocks in the converter.
     - moderate
     - The ratio in use is measured (fw_ratio_use, 4.35) and taken by the
       model; the sensor's own fix needs a redrawn core and is open.
     - fw_ratio_use at every corner; the model bench
