* ============================================================================
* converter.inc : bench parts around the converter
* ============================================================================
* Pass 1 ramps a copy of each divider and output comparator to find the
* output voltage at which its event trips. Pass 2 runs the converter with
* each output preset at that voltage, so that an output which is not
* regulated drifts away from it within the run.
.param pass = 1
.include ../netlist/tandem.spice
.include trim_code.inc

* A switching run needs no tighter tolerance than this. With the default
* charge tolerance the gate charge of the power switches forces steps that
* double the run time and move the inductor peak by less than 1 mA.
.option reltol=1e-3 chgtol=1e-12

* Each deck sets tran_step, its largest step. The bridges pass an event to
* the sequencer at the first timepoint past its threshold, so the step adds
* jitter to every phase end, which the freewheel loop carries into the next
* peaks. Decks with a peak or loop row keep 1 ns, the others take 4 ns
* (design review 4.32).
.param progress = 0

* ----------------------------------------------------------------------------
* Reference and trims (both passes)
* ----------------------------------------------------------------------------
vbench  bref    0       {vdd}
vrefsrc vrefs   0       0.40
rref    vrefs   vref    1k
cref    vref    0       10p
vta0    ta0     0       {vdd*(trima-2*floor(trima/2))}
vta1    ta1     0       {vdd*(floor(trima/2)-2*floor(trima/4))}
vta2    ta2     0       {vdd*floor(trima/4)}
vtb0    tb0     0       {vdd*(trimb-2*floor(trimb/2))}
vtb1    tb1     0       {vdd*(floor(trimb/2)-2*floor(trimb/4))}
vtb2    tb2     0       {vdd*floor(trimb/4)}
rta0    ta0     trima0  1k
rta1    ta1     trima1  1k
rta2    ta2     trima2  1k
rtb0    tb0     trimb0  1k
rtb1    tb1     trimb1  1k
rtb2    tb2     trimb2  1k

.if (pass == 1)

* ----------------------------------------------------------------------------
* Pass 1: trip points of the output comparators
* ----------------------------------------------------------------------------
.param ramp_time = 10u
.csparam ramp_time = {ramp_time}
.csparam va_low = {0.985*1.2}
.csparam va_high = {1.015*1.2}
.csparam vb_low = {0.985*3.0}
.csparam vb_high = {1.015*3.0}
vra     ra      0       pwl(0 {0.985*1.2} {ramp_time} {1.015*1.2})
vrb     rb      0       pwl(0 {0.985*3.0} {ramp_time} {1.015*3.0})
vrvoa   rvoa    0       {voa}
vrdda   rvdda   0       {vdd}
vrarm   rarm    0       pwl(0 0 200n 0 201n {voa})
iriba   bref    riba    10u
iribb   bref    ribb    10u
xrdiva  ra 0 trima0 trima1 trima2 rfba divider ratio={1/3}
xrdivb  rb 0 trimb0 trimb1 trimb2 rfbb divider ratio={2/15}
xrca    rvdda 0 rvoa rfba vref 0 rarm riba rep_oka output_comparator
xrcb    rvdda 0 rvoa rfbb vref 0 rarm ribb rep_okb output_comparator
crloada rep_oka 0 10f
crloadb rep_okb 0 10f

.else

* ----------------------------------------------------------------------------
* Pass 2: cell and supply pins
* ----------------------------------------------------------------------------
* One cell through its own resistance and a 10 uF ceramic at the pins. Each
* supply pin has its own ammeter so that the controller current is measured.
vcell   cell    0       {vdd}
rcell   cell    vsup    0.1
resr    vsup    vdec    10m
cdec    vdec    0       10u
vm_in   vsup    vsup2   0
vm_vin  vsup2   vin     0
vm_vins vsup2   vins    0
vm_vdra vsup2   vdrv    0
vm_vdda vsup2   vdda    0

* ----------------------------------------------------------------------------
* Inductor, output capacitors and loads
* ----------------------------------------------------------------------------
vm_il   lx1     lxa     0
lind    lxa     lxb     4.7u
rdcr    lxb     lx2     0.15
resra   vouta   capa    10m
ccapa   capa    0       4.7u
resrb   voutb   capb    10m
ccapb   capb    0       4.7u
vm_la   vouta   loada   0
iloada  loada   0       pwl(0 {load_a} {t_step} {load_a} {t_step+1n} {load_a2})
vm_lb   voutb   loadb   0
iloadb  loadb   0       {load_b}

* ----------------------------------------------------------------------------
* Logic supply and output sense pins
* ----------------------------------------------------------------------------
* The sequencer's supply current stands as a sink on VOA until the flow's
* power report replaces it.
vm_voa  vouta   voa     0
iseq    voa     0       150u
vm_sa   vouta   sensa   0
vm_sb   voutb   sensb   0

* ----------------------------------------------------------------------------
* Bias, freewheel reference, reset and clock
* ----------------------------------------------------------------------------
iibias  bref    ibias   10u
ribias  ibias   0       10meg
iirf    bref    iref_fw pwl(0 {iref} {t_iref} {iref} {t_iref+10n} {iref*iref_step})
rirf    iref_fw 0       10meg
vrst    rsts    0       pwl(0 0 100n 0 101n {voa})
rrst    rsts    rst_n   1k
vclkc   clkc    0       1
aclk    clkc    clk     clock64
.model clock64 d_osc(cntl_array=[0 2] freq_array=[64e6 64e6] duty_cycle=0.5 init_phase=0
+                    rise_delay=0.1n fall_delay=0.1n)

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xdut vin vins vdrv vdda voa 0 0 lx1 lx2 vouta voutb sensa sensb vref iref_fw ibias rst_n
+    trima0 trima1 trima2 trimb0 trimb1 trimb2 clk tandem

.ic v(capa)={va0} v(vouta)={va0} v(capb)={vb0} v(voutb)={vb0}

.endif
