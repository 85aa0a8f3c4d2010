* model_primary_step: command sampler and primary on the drive line
* ============================================================================
* model_primary_step.sp  sampler, primary and line for the step decks
* ============================================================================
* Included by the model_primary step decks after the header and the netlist.
* az opens at 0.5 us and hold opens at t_hold. At t_step vref rises by
* error_step, which is the loop error e, and fb moves by fb_step. g2_start
* and x_start are the primary's operating point at the full-scale level
* (printed by model_primary.sp).

.param out_level=2.75 g2_start=2.16 x_start=0.527 vb_level=1.6 fb_level=0.8
.param error_step=0 fb_step=0 t_hold=1u t_step=2u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvdd         vdd         0 {vdd}
vvdd_primary vdd_primary 0 {vdd}
bibias vdd ibias i = {0.25e-6*(temper + 273.15)/300.15}
ribias vdd ibias 1g

* ----------------------------------------------------------------------------
* az and hold as from the level shifters
* ----------------------------------------------------------------------------
vaz    az_source    0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vazb   azb_source   0 pwl(0 0     0.5u 0     0.502u {vdd})
vhold  hold_source  0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 2n} 0)
vholdb holdb_source 0 pwl(0 0     {t_hold} 0     {t_hold + 2n} {vdd})
raz    az_source    az    1k
razb   azb_source   azb   1k
rhold  hold_source  hold  1k
rholdb holdb_source holdb 1k

* ----------------------------------------------------------------------------
* Levels through 1 kOhm
* ----------------------------------------------------------------------------
vvcmd vcmd_source 0 1.0
vvref vref_source 0 pwl(0 1.0 {t_step} 1.0 {t_step + 2n} {1.0 + error_step})
vfb   fb_source   0 pwl(0 {fb_level} {t_step} {fb_level} {t_step + 2n} {fb_level + fb_step})
vvb   vb_source   0 {vb_level}
rvcmd vcmd_source vcmd 1k
rvref vref_source vref 1k
rfb   fb_source   fb   1k
rvb   vb_source   vb   1k

* ----------------------------------------------------------------------------
* Sampler and primary as in the column
* ----------------------------------------------------------------------------
xsample  vdd 0 vcmd vref fb vb az azb inp inn cmd_sample
xprimary vdd_primary 0 inp inn out ibias hold holdb fb primary

.include model_primary_load.sp

* The held integrator has no operating point of its own, so x starts where
* the loop left it at the full-scale level. Pixel 1's gate is stored. The
* column's weak shunt is kept, but not its 1000 Newton iterations: every
* run's operating point ends in gmin stepping, and the failed first attempt
* cost half of the deck's time.
.options rshunt=1e14
.ic v(xprimary.x)={x_start} v(xprimary.xz)={x_start} v(xprimary.n1)={x_start}
+ v(xprimary.g2)={g2_start} v(xpixel1.gate)={out_level}
