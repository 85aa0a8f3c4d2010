* model_primary_rate: integrating rate against the loop error
* ============================================================================
* model_primary_rate.sp  rate of g2 after a step of e, hold open
* ============================================================================
* Each run steps e at 2 us and ends 10 us later. The list of errors is the
* one measure/fit_primary.py reads back.

.include model_primary_step.sp

* vref's step is altered in place for each error, as model_primary_step.sp
* defines it, because a reset for each run re-expanded the netlist and cost a
* third of the deck's time.
.control
set num_threads=1
option numdgt=9
save v(out) v(xprimary.g2) i(vvdd_primary)
foreach error -1 -0.5 -0.2 -0.1 -0.05 -0.02 -0.01 -0.005 0.005 0.01 0.02 0.05 0.1 0.2 0.5 1
  let vref_level = 1.0 + $error
  alter @vvref[pwl] = [ 0 1.0 2u 1.0 2.002u $&vref_level ]
  tran 10n 12u 0 100n
  wrdata model_primary_rate_{$error}.txt v(out) v(xprimary.g2) i(vvdd_primary)
  destroy all
end
.endc
