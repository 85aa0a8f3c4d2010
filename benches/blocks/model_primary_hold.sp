* model_primary_hold: held drift, lead from fb and the clamp
* ============================================================================
* model_primary_hold.sp  hold drift, lead step and clamp level
* ============================================================================
* Three runs: e = +5 mV with hold asserted throughout (drift), a 0.2 V fall
* of fb with hold asserted (lead), and e = -1 V with hold open until out
* stops on the clamp. At the cold corner out first falls some 400 mV, swings
* back above the full-scale level and settles about 30 us after the step,
* so the clamp run is long.

.include model_primary_step.sp

.control
set num_threads=1
option numdgt=9

* drift while held
alterparam t_hold = 1
alterparam error_step = 0.005
reset
save v(out)
tran 10n 42u 0 200n
wrdata model_primary_drift.txt v(out)
destroy all

* lead from fb while held
alterparam error_step = 0
alterparam fb_step = -0.2
reset
save v(xprimary.g2) v(fb)
tran 10n 8u 0 100n
wrdata model_primary_lead.txt v(xprimary.g2) v(fb)
destroy all

* clamp
alterparam t_hold = 1u
alterparam fb_step = 0
alterparam error_step = -1
reset
save v(out) i(vanode0)
tran 10n 60u 0 100n
wrdata model_primary_clamp.txt v(out) i(vanode0)
.endc
