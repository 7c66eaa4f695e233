energy bench: PRBS7 at 100 Mb/s
* ----------------------------------------------------------------------------
* energy.sp    Energy per bit at 100 Mb/s
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/prbs7_100m.sp

.include supplies.sp
Vground     gnd_tx 0       0

* data
Xpattern    pattern gnd_tx  stim_prbs7_100m
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

* 127 bits from 300 ns
.meas tran q_tx        integ i(vtx_supply)  from=300n to=1570n
.meas tran q_rx        integ i(vrx_supply)  from=300n to=1570n
.meas tran pj_per_bit  param='-(q_tx * vdd_tx + q_rx * vdd) / 127 * 1e12'

.control
save v(in) v(gnd_tx) v(out) i(vtx_supply) i(vrx_supply)
tran 1n 1580n 0 1n
.endc
.include record.sp

.end
