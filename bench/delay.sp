delay bench: 16 bits at 500 Mb/s, isolated bits and runs
* ----------------------------------------------------------------------------
* delay.sp    Propagation delay and pulse-width distortion
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/delay_16.sp

.include supplies.sp
Vground     gnd_tx 0       0

* data
Xpattern    pattern gnd_tx  stim_delay_16
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

.control
save v(in) v(gnd_tx) v(out)
tran 1n 342n 0 0.5n
.endc
.include record.sp

.end
