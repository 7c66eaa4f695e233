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

.control
save v(in) v(gnd_tx) v(vdd_tx) v(vdd) v(out) i(vtx_supply) i(vrx_supply)
tran 1n 1580n 0 0.5n

* 127 bits from 300 ns, against the settled supplies
meas tran q_tx integ i(vtx_supply) from=300n to=1570n
meas tran q_rx integ i(vrx_supply) from=300n to=1570n
meas tran tx_supply find v(vdd_tx) at=290n
meas tran rx_supply find v(vdd) at=290n
let pj_per_bit = -(q_tx * tx_supply + q_rx * rx_supply) / 127 * 1e12
print pj_per_bit
.endc
.include record.sp

.end
