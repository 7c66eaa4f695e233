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
save v(in) v(gnd_tx) v(out) v(vdd) v(xchannel.xrx.xcore.blank_h) v(xchannel.xrx.xcore.blank_l)
tran 1n 342n 0 0.5n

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
