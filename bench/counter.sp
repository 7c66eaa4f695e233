counter bench: four isolated edges 40 ns apart
* ----------------------------------------------------------------------------
* counter.sp    Counter-pulse immunity on isolated edges
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/counter_4.sp

.include supplies.sp
Vground     gnd_tx 0       0

* data
Xpattern    pattern gnd_tx  stim_counter_4
Rsource     pattern in      200

* delay code, 01 unless a run sets code1 and code0
.param code1 = 0
.param code0 = 1
Vcode1      code1 gnd_tx   PWL(0 0 10n {code1 * vdd_tx})
Vcode0      code0 gnd_tx   PWL(0 0 10n {code0 * vdd_tx})

Xchannel    in code1 code0 out vdd_tx gnd_tx vdd 0      channel

.control
save v(in) v(gnd_tx) v(vdd_tx) v(vdd) v(out) i(v.xchannel.vsense) v(xchannel.xtx.xdriver.gp2) v(xchannel.xrx.xcore.e) v(xchannel.t1) v(xchannel.t2)
tran 1n 440n 0 0.5n
let data_in = v(in) - v(gnd_tx)
let data_out = v(out)
let coil = i(v.xchannel.vsense)

* extremes at E and at the bridge, against the settled supplies
meas tran e_min  min v(xchannel.xrx.xcore.e)  from=290n to=440n
meas tran e_max  max v(xchannel.xrx.xcore.e)  from=290n to=440n
meas tran t1_min min v(xchannel.t1)           from=290n to=440n
meas tran t1_max max v(xchannel.t1)           from=290n to=440n
meas tran t2_min min v(xchannel.t2)           from=290n to=440n
meas tran t2_max max v(xchannel.t2)           from=290n to=440n
meas tran rx_supply find v(vdd)               at=290n
meas tran tx_supply find v(vdd_tx)            at=290n
let e_above = e_max - rx_supply
let bridge_low = (t1_min + t2_min - abs(t1_min - t2_min)) / 2
let bridge_above = (t1_max + t2_max + abs(t1_max - t2_max)) / 2 - tx_supply
print e_above
print bridge_low
print bridge_above

* current left when the first reverse phase ends, as P2's gate passes mid-supply
let gate_p2 = v(xchannel.xtx.xdriver.gp2) / (v(vdd_tx) - v(gnd_tx) + 1e-3)
meas tran t_reverse_end when gate_p2=0.5 rise=1 from=300n
meas tran i_peak max coil from=300n to=305n
meas tran i_left find coil at=t_reverse_end
let residual_pct = 100 * i_left / i_peak
print residual_pct

set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata channel.dat data_in data_out coil
rusage time
.endc

.end
