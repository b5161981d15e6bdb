load_step: buck load step from 2 to 20 mA at a 10 mA boost load, 60 cycles
* ============================================================================
* load_step.sp : buck load step at cycle 40
* ============================================================================
.param load_a = 2m  load_a2 = 20m  t_step = {150n + 40*500n}
.param load_b = 10m
.param iref = 15u  iref_step = 1  t_iref = 1
.param va0 = 1.2  vb0 = 3.0
.param t_end = {150n + 60*500n + 100n}
.param tran_step = 4n
.include converter.inc
.include converter_run.inc
.end
