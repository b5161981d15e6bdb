balanced: converter at 10/10 mA for 60 cycles, freewheel reference step at cycle 40
* ============================================================================
* balanced.sp : converter at 10/10 mA with a reference step
* ============================================================================
.param load_a = 10m  load_a2 = 10m  t_step = 1
.param load_b = 10m
.param iref = 15u  iref_step = 1.2  t_iref = {150n + 40*500n}
.param va0 = 1.2  vb0 = 3.0
.param t_end = {150n + 60*500n + 100n}
.param tran_step = 1n
.include converter.inc
.include converter_run.inc
.end
