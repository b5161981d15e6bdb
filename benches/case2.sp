case2: converter at 20 mA buck, 2 mA boost, 100 cycles
* ============================================================================
* case2.sp : converter at one load point for 100 cycles
* ============================================================================
.param load_a = 20m  load_a2 = 20m  t_step = 1
.param load_b = 2m
.param iref = 15u  iref_step = 1  t_iref = 1
.param va0 = 1.2  vb0 = 3.0
.param t_end = {150n + 100*500n + 100n}
.param tran_step = 1n
.include converter.inc
.include converter_run.inc
.end
