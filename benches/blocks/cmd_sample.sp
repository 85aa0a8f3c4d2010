* cmd_sample: stored difference against the command and feedback moves
* ============================================================================
* cmd_sample.sp       block bench of the command sampler
* ============================================================================

.param vdd=3.3 level=1.0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/netlist/cmd_sample.spice
.include ../../build/netlist/primary.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, az as from a level shifter (falls at 2 us)
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vaz   az_source  0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vazb  azb_source 0 pwl(0 0     2u 0     2.002u {vdd})
raz   az_source  az  1k
razb  azb_source azb 1k

* ----------------------------------------------------------------------------
* Levels through 1 kOhm
* ----------------------------------------------------------------------------
* fb falls by the command span after az, as the closed loop would bring it.
vvcmd vcmd_source 0 {1.0 + level}
rvcmd vcmd_source vcmd 1k
vvref vref_source 0 1.0
rvref vref_source vref 1k
vfb   fb_source   0 pwl(0 1.8 3u 1.8 5u {1.8 - level})
rfb   fb_source   fb   1k
vvb   vb_source   0 1.6
rvb   vb_source   vb   1k

xdut vdd 0 vcmd vref fb vb az azb outp outn cmd_sample

* ----------------------------------------------------------------------------
* Load: the primary, held, so both outputs see its real input
* ----------------------------------------------------------------------------
vbsup bsup 0 {vdd}
ibias bsup ibias 250n
vhold hold 0 {vdd}
vholdb holdb 0 0
xload vdd 0 outp outn out ibias hold holdb fb primary
cwire out 0 1.5p
.ic v(xload.g2)=2.33 v(xload.x)=0.526 v(xload.xz)=0.526

.control
set num_threads=1
save v(outp) v(outn) v(vcmd) v(vref) v(fb) v(vb) v(az) v(xdut.cp)
foreach step 0.01 0.5 1.0
  alterparam level = $step
  reset
  tran 2n 22u

  meas tran fb_az   find v(fb)   at=1.99u
  meas tran vb_az   find v(vb)   at=1.99u
  meas tran cmd_az  find v(vcmd) at=1.99u
  meas tran ref_end find v(vref) at=21u
  meas tran fb_end  find v(fb)   at=21u
  meas tran p_end   find v(outp) at=21u
  meas tran n_end   find v(outn) at=21u
  meas tran p_open  find v(outp) at=2.9u
  let ideal = -(cmd_az - ref_end) - (fb_end - fb_az)
  let error_mv = (p_end - n_end - ideal)*1e3
  let transfer_pct = 100*(p_open - vb_az)/(ref_end - cmd_az)
  echo level $step
  print error_mv transfer_pct
end

* plate moves after the outputs open
meas tran t_az    when v(az)=1.65 fall=1
meas tran t_plate when v(xdut.cp)=1.5 fall=1
let plate_delay_ns = (t_plate - t_az)*1e9
print plate_delay_ns
.endc
.end
