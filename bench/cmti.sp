cmti bench: PRBS7 at 500 Mb/s with 1 kV ground steps
* ----------------------------------------------------------------------------
* cmti.sp    PRBS7 with 1 kV ground steps at cm_slew
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/prbs7_500m.sp

.include supplies.sp

* ground steps
* The row sets cm_slew in kV/us. The step source's RC rounds the ramp corners
* over about 1 ns, as a real generator would.
.param cm_rise = 360n
.param cm_fall = 460n
Vstep       step   0       PWL(0 0 {cm_rise} 0 {cm_rise + 1e-6/cm_slew} 1000
+                          {cm_fall} 1000 {cm_fall + 1e-6/cm_slew} 0)
Rstep       step   gnd_tx  1k
Cstep       gnd_tx 0       1p

* data
Xpattern    pattern gnd_tx  stim_prbs7_500m
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

.control
save v(in) v(gnd_tx) v(out)
tran 1n 566n 0 0.5n
.endc
.include record.sp

.end
