* model_primary_held: integrating rate against an error present while held
* ============================================================================
* model_primary_held.sp  rate of g2 after hold opens on a held error
* ============================================================================
* e steps at 0.6 us, while hold is still asserted, and hold opens at 1.6 us,
* as when az opens ahead of hold in the column. out starts at the 1% level.
* Each run ends 4.4 us after hold opens. The timing and the list of errors
* are the ones measure/fit_primary.py reads back.

.include model_primary_step.sp

* Without a start for out the operating point at the cold corner fell back to
* a transient one, which left out near 0.54 V and x at 0 V.
.nodeset v(out)={out_level}

* Every run's operating point ends in gmin stepping, so the plain Newton
* attempt is skipped. At the cold corner it took about half of the deck's time.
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
  wrdata model_primary_held_{$error}.txt v(out) v(xprimary.g2)
  destroy all
end
.endc
