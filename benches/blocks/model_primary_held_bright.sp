* model_primary_held_bright: integrating rate against a held error, bright start
* ============================================================================
* model_primary_held_bright.sp  held error from the 90% level
* ============================================================================
* As model_primary_held.sp, but out starts at the 90% level, some 45 mV above
* the clamp at tt. The timing and the list of errors are the ones
* measure/fit_primary.py reads back.

.include model_primary_step.sp

* start and operating point options as in model_primary_held.sp
.nodeset v(out)={out_level}
.options noopiter

* vref's step is altered in place for each error, as model_primary_step.sp
* defines it, because a reset for each run re-expanded the netlist and cost a
* third of the deck's time.
.control
set num_threads=1
option numdgt=9
alterparam t_step = 0.6u
alterparam t_hold = 1.6u
reset
save v(out) v(xprimary.g2)
foreach error -1 -0.5 -0.2 -0.1 -0.05 -0.02 -0.01 -0.005 0.005 0.01 0.02 0.05 0.1 0.2 0.5 1
  let vref_level = 1.0 + $error
  alter @vvref[pwl] = [ 0 1.0 0.6u 1.0 0.602u $&vref_level ]
  tran 10n 6u 0 50n
  wrdata model_primary_held_bright_{$error}.txt v(out) v(xprimary.g2)
  destroy all
end
.endc
