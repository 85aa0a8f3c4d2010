* model_primary_start: the held primary from the column decks' start
* ============================================================================
* model_primary_start.sp  held g2 from the column's initial conditions
* ============================================================================
* The column decks start the held primary from fixed node voltages (x, xz
* and n1 at 0.526 V, g2 0.59 V below the drive line), which lie off its
* operating point at some corners; g2 then settles while hold is still
* asserted. measure/fit_primary.py sets out_level, g2_start and x_start as
* the column does and keeps hold asserted and e at zero throughout.

.param t_hold=1 t_step=1
.include model_primary_step.sp

.control
set num_threads=1
save v(out) v(xprimary.g2)
tran 10n 5u 0 50n
wrdata model_primary_start.txt v(out) v(xprimary.g2)
.endc
