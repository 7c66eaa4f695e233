prbs7 bench: PRBS7 at 500 Mb/s through the channel
* ----------------------------------------------------------------------------
* prbs7.sp    PRBS7 at 500 Mb/s through the channel
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/prbs7_500m.sp

.include supplies.sp
Vground     gnd_tx 0       0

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
