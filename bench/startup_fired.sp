startup_fired bench: ST_H fired as the power-on reset releases
* ----------------------------------------------------------------------------
* startup_fired.sp    Recovery from a Schmitt fired at power-up
* ----------------------------------------------------------------------------
* A bench current pulls E above the ST_H threshold from the supply ramp until
* after the power-on reset has released, so ST_H comes up fired and sets the
* latch with IN low. Data must be received correctly from the second edge.

.include channel.sp
.include ../build/stim/delay_16.sp

.include supplies.sp
Vground     gnd_tx 0       0

* forced firing
Iforce      0 xchannel.xrx.xcore.e  PWL(0 0 20n 0 20.1n 60u 280n 60u 280.1n 0)

* data
Xpattern    pattern gnd_tx  stim_delay_16
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

* OUT before the first edge, set by the forced firing
.meas tran out_forced  find v(out) at=295n

.control
save v(in) v(gnd_tx) v(out)
tran 1n 342n 0 1n
.endc
.include record.sp

.end
