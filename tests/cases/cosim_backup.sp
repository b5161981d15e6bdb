cosim_backup : sequencer outputs across steps that ngspice takes back
* ============================================================================
* cosim_backup.sp : co-simulation glue against rejected steps
* ============================================================================
* A second co-simulation on its own clock cuts steps at its output changes.
* It is called before the sequencer under test, and when it cuts a step that
* the sequencer has already run, ngspice takes back that step and with it
* any output that the sequencer reported in it. The test fills in the
* libraries (@DUT@, @STRESS@) and the second clock (@STRESS_HZ@).

* ----------------------------------------------------------------------------
* Supply, reset and clock
* ----------------------------------------------------------------------------
.param voa = 1.2
vvoa  voa   0     {voa}
vrst  rsts  0     pwl(0 0 100n 0 101n {voa})
rrst  rsts  rst_n 1k
vlow  low   0     0
vclkc clkc  0     1
aclk  clkc  clk   clock64
.model clock64 d_osc(cntl_array=[0 2] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=0
+                    rise_delay=0.1n fall_delay=0.1n)

* ----------------------------------------------------------------------------
* Sequencer under test
* ----------------------------------------------------------------------------
* Its events stay low, so it runs every phase to its time-out.
aevents  [rst_n low low low low low] [d_rst_n d_pk d_a_ok d_b_ok d_zh d_zl] logic_in
aseq     [clk d_rst_n d_pk d_a_ok d_b_ok d_zh d_zl]
+        [d_en1 d_en2 d_en3 d_en4 d_en5 d_p4 d_arm_pk d_arm_a d_arm_b d_arm_zh d_arm_zl
+         d_ramp_a d_ramp_b d_ph2 d_ph1 d_ph0] sequencer_logic
aoutputs [d_en1 d_en2 d_en3 d_en4 d_en5 d_p4 d_arm_pk d_arm_a d_arm_b d_arm_zh d_arm_zl
+         d_ramp_a d_ramp_b d_ph2 d_ph1 d_ph0]
+        [en1 en2 en3 en4 en5 p4 arm_pk arm_a arm_b arm_zh arm_zl ramp_a ramp_b ph2 ph1 ph0]
+        logic_out
.model logic_in        adc_bridge(in_low={voa/2} in_high={voa/2} rise_delay=0.7n fall_delay=0.7n)
.model sequencer_logic d_cosim(simulation="@DUT@" delay=10p irreversible=2)
.model logic_out       dac_bridge(out_low=0 out_high={voa} t_rise=0.3n t_fall=0.3n)
cen1  en1   0     10f
cen2  en2   0     10f
cph0  ph0   0     10f

* ----------------------------------------------------------------------------
* Second co-simulation
* ----------------------------------------------------------------------------
vsclc sclkc 0     1
asclk sclkc sclk  stress_clock
.model stress_clock d_osc(cntl_array=[0 2] freq_array=[@STRESS_HZ@ @STRESS_HZ@] duty_cycle=0.5
+                         init_phase=0 rise_delay=0.1n fall_delay=0.1n)
astress [sclk d_rst_n d_low d_low d_low d_low d_low]
+       [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16] stress_logic
alow    [low] [d_low] logic_in
.model stress_logic d_cosim(simulation="@STRESS@" delay=10p irreversible=1)

.control
save v(en1) v(en2) v(en3) v(en4) v(en5) v(p4) v(ph2) v(ph1) v(ph0)
tran 1n 20u
let en1 = v(en1)
let en2 = v(en2)
let en3 = v(en3)
let en4 = v(en4)
let en5 = v(en5)
let p4 = v(p4)
let ph2 = v(ph2)
let ph1 = v(ph1)
let ph0 = v(ph0)
write backup.raw en1 en2 en3 en4 en5 p4 ph2 ph1 ph0
.endc
.end
