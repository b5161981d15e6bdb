quick: converter at 10/10 mA for 40 cycles, with its progress
* ============================================================================
* quick.sp : short converter run for a first look
* ============================================================================
.param load_a = 10m  load_a2 = 10m  t_step = 1
.param load_b = 10m
.param iref = 15u  iref_step = 1  t_iref = 1
.param va0 = 1.2  vb0 = 3.0
.param t_end = {150n + 40*500n + 100n}
.param tran_step = 4n
.include converter.inc
.param progress = 1
.include converter_run.inc
.end
