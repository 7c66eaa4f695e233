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

* A mismatch sample at tt stopped with a time step too small on a static
* node of tx_edge 150 ns into the run. A 1 TOhm shunt at every node lets it
* through, and it moved the other runs' delay by at most 0.4 ps and their
* pulse-width distortion by at most 0.8 ps.
.option rshunt=1e12

.control
save v(in) v(gnd_tx) v(vdd_tx) v(vdd) v(out) i(v.xchannel.vsense) v(xchannel.xrx.xcore.blank_h) v(xchannel.xrx.xcore.blank_l)
tran 1n 342n 0 0.5n

* transmitter latency, IN at mid-swing to 20 mA of coil current, worst of
* the pattern's ten edges
let level_in = (v(in) - v(gnd_tx)) / (v(vdd_tx) - v(gnd_tx) + 1e-3)
let coil_size = abs(i(v.xchannel.vsense))
let edge = 1
let tx_latency = 0
while edge <= 10
  meas tran t_in when level_in=0.5 cross=$&edge from=295n
  meas tran t_coil when coil_size=0.02 rise=1 from=t_in
  let tx_latency = max(tx_latency, t_coil - t_in)
  let edge = edge + 1
end
let tx_latency_ns = 1e9 * tx_latency
print tx_latency_ns

* blanking width W_b of the first edge of each sense
meas tran rx_supply find v(vdd) at=290n
let rx_half = rx_supply / 2
meas tran blank_h_on  when v(xchannel.xrx.xcore.blank_h)=rx_half rise=1 from=299n
meas tran blank_h_off when v(xchannel.xrx.xcore.blank_h)=rx_half fall=1 from=blank_h_on
meas tran blank_l_on  when v(xchannel.xrx.xcore.blank_l)=rx_half rise=1 from=299n
meas tran blank_l_off when v(xchannel.xrx.xcore.blank_l)=rx_half fall=1 from=blank_l_on
let wb_high_ns = (blank_h_off - blank_h_on) * 1e9
let wb_low_ns = (blank_l_off - blank_l_on) * 1e9
print wb_high_ns wb_low_ns
.endc
.include record.sp

.end
