supply bench: one 2 us period of 1 Mb/s alternating data
* ----------------------------------------------------------------------------
* supply.sp    Supply current at 1 Mb/s
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/supply_1m.sp

.include supplies.sp
Vground     gnd_tx 0       0

* data
Xpattern    pattern gnd_tx  stim_supply_1m
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

.control
save v(in) v(gnd_tx) v(out) i(vtx_supply) i(vrx_supply)
tran 1n 2300n 0 1n

* average over one period, both edges inside
meas tran i_tx avg i(vtx_supply) from=290n to=2290n
meas tran i_rx avg i(vrx_supply) from=290n to=2290n
let current_ma = -(i_tx + i_rx) * 1e3
print current_ma
.endc
.include record.sp

.end
