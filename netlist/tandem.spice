* ============================================================================
* tandem.spice : SICMO-TANDEM converter top level
* ============================================================================
.subckt tandem vin vins vdrv vdda voa pgnd vss lx1 lx2 vouta voutb sensa sensb
+ vref iref_fw ibias rst_n trima0 trima1 trima2 trimb0 trimb1 trimb2 clk

* ----------------------------------------------------------------------------
* Power stage and sensors
* ----------------------------------------------------------------------------
xps   vin vdrv vdda pgnd voutb lx1 lx2 vouta voa en1 en2 en3 en4 en5 g1 g3 sw3d
+     power_stage
xpsn  vdda vss vins lx1 g1 ib_ps vps lp lp peak_sensor
xfw   vdda vss voa sw3d pgnd g3 p4 ib_fw iref_fw rst_n vss vc ls ls li li fw_core

* ----------------------------------------------------------------------------
* Comparators and dividers
* ----------------------------------------------------------------------------
xpc   vdda vss voa vps vc arm_pk ib_pc pk peak_comparator
xdiva sensa vss trima0 trima1 trima2 vfba divider ratio={1/3}
xdivb sensb vss trimb0 trimb1 trimb2 vfbb divider ratio={2/15}
xca   vdda vss voa vfba vref ramp_a arm_a ib_oa a_ok output_comparator
xcb   vdda vss voa vfbb vref ramp_b arm_b ib_ob b_ok output_comparator
xz    vdda vss voa vin lx1 pgnd arm_zh arm_zl ib_zcd zh zl zcd
xb    vdda vss ibias ib_ps ib_fw ib_pc ib_oa ib_ob ib_zcd bias

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* The logic runs in Verilator through d_cosim. Its inputs are read at half of
* VOA and its outputs leave at the VOA level through the bridges, which stand
* for the standard cells' input and output stages. The logic's 0.5 ns sits in
* the input bridges, and d_cosim adds only 10 ps.
aevents [rst_n pk a_ok b_ok zh zl] [d_rst_n d_pk d_a_ok d_b_ok d_zh d_zl] logic_in
aseq    [clk d_rst_n d_pk d_a_ok d_b_ok d_zh d_zl]
+       [d_en1 d_en2 d_en3 d_en4 d_en5 d_p4 d_arm_pk d_arm_a d_arm_b d_arm_zh d_arm_zl
+        d_ramp_a d_ramp_b d_ph2 d_ph1 d_ph0] sequencer_logic
aoutputs [d_en1 d_en2 d_en3 d_en4 d_en5 d_p4 d_arm_pk d_arm_a d_arm_b d_arm_zh d_arm_zl
+         d_ramp_a d_ramp_b d_ph2 d_ph1 d_ph0]
+        [en1 en2 en3 en4 en5 p4 arm_pk arm_a arm_b arm_zh arm_zl ramp_a ramp_b ph2 ph1 ph0]
+        logic_out

* d_cosim takes an input that arrives inside an analog step at the step's
* end, and when an earlier input of the same step changes an output it cuts
* the step and drops the later inputs for good. Each input that can change
* an output therefore also drives a bridge that only marks an analog
* breakpoint at its event, so that the step ends there. The logic acts on the
* rising clock edge alone, so a divider that toggles on it stands for the
* clock. The ramps of 1 s put the bridges' own end-of-ramp breakpoints past
* the end of any run.
aedges  clk_halfb clk NULL NULL clk_half clk_halfb rising_edges
amarks  [clk_half d_rst_n d_pk d_a_ok d_b_ok d_zh d_zl]
+       [mark_clk mark_rst_n mark_pk mark_a_ok mark_b_ok mark_zh mark_zl] event_mark
rmark1  mark_clk   vss 1meg
rmark2  mark_rst_n vss 1meg
rmark3  mark_pk    vss 1meg
rmark4  mark_a_ok  vss 1meg
rmark5  mark_b_ok  vss 1meg
rmark6  mark_zh    vss 1meg
rmark7  mark_zl    vss 1meg

.model logic_in        adc_bridge(in_low={voa/2} in_high={voa/2} rise_delay=0.7n fall_delay=0.7n)
.model sequencer_logic d_cosim(simulation="$ROOT/build/cosim/sequencer.so" delay=10p)
.model logic_out       dac_bridge(out_low=0 out_high={voa} t_rise=0.3n t_fall=0.3n)
.model rising_edges    d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model event_mark      dac_bridge(out_low=0 out_high=1 t_rise=1 t_fall=1)

.ends tandem
