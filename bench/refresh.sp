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
* Widths at half VDD_TX, so that a weak coil pulse can be told apart from a
* short drive pulse.

let half_tx = (v(vdd_tx) - v(gnd_tx)) / 2
let level_p = v(xchannel.xtx.drive_p) - v(gnd_tx) - half_tx
let level_n = v(xchannel.xtx.drive_n) - v(gnd_tx) - half_tx
meas tran on_low_rise    when level_n=0 rise=1 from=300n
meas tran off_low_rise   when level_n=0 fall=1 from=on_low_rise
meas tran on_low_fall    when level_n=0 rise=1 from=320n
meas tran off_low_fall   when level_n=0 fall=1 from=on_low_fall
meas tran on_in_rise     when level_p=0 rise=1 from=340n
meas tran off_in_rise    when level_p=0 fall=1 from=on_in_rise
meas tran on_high_rise   when level_p=0 rise=1 from=360n
meas tran off_high_rise  when level_p=0 fall=1 from=on_high_rise
meas tran on_high_fall   when level_p=0 rise=1 from=380n
meas tran off_high_fall  when level_p=0 fall=1 from=on_high_fall
meas tran on_in_fall     when level_n=0 rise=1 from=400n
meas tran off_in_fall    when level_n=0 fall=1 from=on_in_fall
let width_low = min(off_low_rise - on_low_rise, off_low_fall - on_low_fall) / (off_in_fall - on_in_fall)
let width_high = min(off_high_rise - on_high_rise, off_high_fall - on_high_fall) / (off_in_rise - on_in_rise)
let width_pct = 100 * min(width_low, width_high)
let width_low_ps = 1e12 * min(off_low_rise - on_low_rise, off_low_fall - on_low_fall)
let width_high_ps = 1e12 * min(off_high_rise - on_high_rise, off_high_fall - on_high_fall)
print width_pct width_low_ps width_high_ps

* ----------------------------------------------------------------------------
* Refresh latency
* ----------------------------------------------------------------------------
* Refresh at mid-swing to 20 mA of coil current, worst of the four, against
* the same figure of the IN edges.

let supply_tx = v(vdd_tx) - v(gnd_tx) + 1e-3
let level_refresh = (v(refresh) - v(gnd_tx)) / supply_tx
let level_in = (v(in) - v(gnd_tx)) / supply_tx
meas tran t_r1  when level_refresh=0.5 rise=1 from=295n
meas tran t_c1  when falling=0.02 rise=1 from=299n
meas tran t_r2  when level_refresh=0.5 fall=1 from=315n
meas tran t_c2  when falling=0.02 rise=1 from=319n
meas tran t_r3  when level_refresh=0.5 rise=1 from=355n
meas tran t_c3  when coil=0.02 rise=1 from=359n
meas tran t_r4  when level_refresh=0.5 fall=1 from=375n
meas tran t_c4  when coil=0.02 rise=1 from=379n
meas tran t_i1  when level_in=0.5 rise=1 from=335n
meas tran t_d1  when coil=0.02 rise=1 from=339n
meas tran t_i2  when level_in=0.5 fall=1 from=395n
meas tran t_d2  when falling=0.02 rise=1 from=399n
let refresh_latency = max(max(t_c1 - t_r1, t_c2 - t_r2), max(t_c3 - t_r3, t_c4 - t_r4))
let in_latency = max(t_d1 - t_i1, t_d2 - t_i2)
let refresh_latency_ns = 1e9 * refresh_latency
let in_latency_ns = 1e9 * in_latency
print refresh_latency_ns in_latency_ns
.endc
.include record.sp

.end
