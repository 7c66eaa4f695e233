startup_fired bench: ST_H fired as the power-on reset releases
* ----------------------------------------------------------------------------
* startup_fired.sp    Recovery from a Schmitt fired at power-up
* ----------------------------------------------------------------------------
* A bench switch holds ST_H's output in the fired state from the supply
* ramp until after the power-on reset has released, so the latch comes up
* set with IN low. Data must be received correctly from the second edge.

.include channel.sp
.include ../build/stim/delay_16.sp

.include supplies.sp
Vground     gnd_tx 0       0

* forced firing
.model force_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12
Sforce      xchannel.xrx.xcore.fire_h_n 0 force 0  force_switch
Vforce      force 0  PWL(0 1 280n 1 280.1n 0)

* data
Xpattern    pattern gnd_tx  stim_delay_16
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

* OUT before the first edge, set by the forced firing
.meas tran out_forced  find v(out) at=295n

.control
save v(in) v(gnd_tx) v(out)
tran 1n 342n 0 0.5n
.endc
.include record.sp

.end
