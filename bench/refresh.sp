refresh bench: refresh transitions around one IN edge of each sense
* ----------------------------------------------------------------------------
* refresh.sp    Refresh pulses with IN held static
* ----------------------------------------------------------------------------

.include channel.sp
.include channel_refresh.sp

.include supplies.sp
Vground     gnd_tx 0       0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Refresh moves twice with IN low, IN rises, refresh moves twice with IN
* high and IN falls, 20 ns apart.

Vdata       data    gnd_tx PWL(0 0 340n 0 340.1n {vdd_tx} 400n {vdd_tx} 400.1n 0)
Rdata       data    in     200

Vrefresh    pulse   gnd_tx PWL(0 0 300n 0 300.1n {vdd_tx} 320n {vdd_tx} 320.1n 0
+                                  360n 0 360.1n {vdd_tx} 380n {vdd_tx} 380.1n 0)
Rrefresh    pulse   refresh 200

* code 01
Xchannel    in refresh gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel_refresh

.control
save v(in) v(refresh) v(gnd_tx) v(vdd_tx) v(out) i(v.xchannel.vsense) v(xchannel.xtx.drive_p) v(xchannel.xtx.drive_n)
tran 1n 412n 0 0.5n
let coil = i(v.xchannel.vsense)
let falling = -coil

* ----------------------------------------------------------------------------
* Pulse peaks
* ----------------------------------------------------------------------------

meas tran peak_low_rise   max falling from=300n to=306n
meas tran peak_low_fall   max falling from=320n to=326n
meas tran peak_in_rise    max coil    from=340n to=346n
meas tran peak_high_rise  max coil    from=360n to=366n
meas tran peak_high_fall  max coil    from=380n to=386n
meas tran peak_in_fall    max falling from=400n to=406n

let share_low = min(peak_low_rise, peak_low_fall) / peak_in_fall
let share_high = min(peak_high_rise, peak_high_fall) / peak_in_rise
let share_pct = 100 * min(share_low, share_high)
print share_pct

* ----------------------------------------------------------------------------
* Drive pulse widths
* ----------------------------------------------------------------------------
* Time above half VDD_TX in each window, so that a refresh transition that
* fires no pulse reads as a width of zero.

let half_tx = (v(vdd_tx) - v(gnd_tx)) / 2
let above_p = (v(xchannel.xtx.drive_p) - v(gnd_tx)) gt half_tx
let above_n = (v(xchannel.xtx.drive_n) - v(gnd_tx)) gt half_tx
meas tran width_low_rise   integ above_n from=300n to=306n
meas tran width_low_fall   integ above_n from=320n to=326n
meas tran width_in_rise    integ above_p from=340n to=346n
meas tran width_high_rise  integ above_p from=360n to=366n
meas tran width_high_fall  integ above_p from=380n to=386n
meas tran width_in_fall    integ above_n from=400n to=406n
let width_low = min(width_low_rise, width_low_fall) / width_in_fall
let width_high = min(width_high_rise, width_high_fall) / width_in_rise
let width_pct = 100 * min(width_low, width_high)
let width_low_ps = 1e12 * min(width_low_rise, width_low_fall)
let width_high_ps = 1e12 * min(width_high_rise, width_high_fall)
print width_pct width_low_ps width_high_ps
.endc
.include record.sp

.end
