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
save v(xchannel.residual) v(xchannel.vdd_core) v(in) v(gnd_tx) v(vdd_tx) v(vdd) v(out) i(v.xchannel.vsense) i(vtx_supply) v(xchannel.xtx.gp1) v(xchannel.xtx.gp2) v(xchannel.xrx.xcore.e) v(xchannel.t1) v(xchannel.t2)
tran 1n 440n 0 0.5n
let data_in = v(in) - v(gnd_tx)
let data_out = v(out)
let coil = i(v.xchannel.vsense)
let e_node = v(xchannel.xrx.xcore.e)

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

* per pulse: peak, current left once the reverse PMOS is off (its gate
* back at 90 % of VDD_TX, or the peak where its gate never got below that),
* largest current of the opposite sign before the next edge, and the delay
* from IN at mid-swing to 20 mA of coil current
let supply_tx = v(vdd_tx) - v(gnd_tx) + 1e-3
let gate_p1 = v(xchannel.xtx.gp1) / supply_tx
let gate_p2 = v(xchannel.xtx.gp2) / supply_tx
let level_in = data_in / supply_tx
let falling = -coil

meas tran t_in1    when level_in=0.5 rise=1 from=299n
meas tran t_coil1  when coil=0.02 rise=1 from=299n
meas tran i_peak1  max coil from=300n to=305n
meas tran g_low1   min gate_p2 from=300n to=304n
if g_low1 < 0.9
  meas tran t_off1 when gate_p2=0.9 rise=1 from=300n
  meas tran i_left1 find coil at=t_off1
else
  let i_left1 = i_peak1
end
meas tran i_back1  max falling from=300n to=339n

meas tran t_in2    when level_in=0.5 fall=1 from=339n
meas tran t_coil2  when falling=0.02 rise=1 from=339n
meas tran i_peak2  max falling from=340n to=345n
meas tran g_low2   min gate_p1 from=340n to=344n
if g_low2 < 0.9
  meas tran t_off2 when gate_p1=0.9 rise=1 from=340n
  meas tran i_left2 find falling at=t_off2
else
  let i_left2 = i_peak2
end
meas tran i_back2  max coil from=340n to=379n

meas tran t_in3    when level_in=0.5 rise=1 from=379n
meas tran t_coil3  when coil=0.02 rise=1 from=379n
meas tran i_peak3  max coil from=380n to=385n
meas tran g_low3   min gate_p2 from=380n to=384n
if g_low3 < 0.9
  meas tran t_off3 when gate_p2=0.9 rise=1 from=380n
  meas tran i_left3 find coil at=t_off3
else
  let i_left3 = i_peak3
end
meas tran i_back3  max falling from=380n to=419n

meas tran t_in4    when level_in=0.5 fall=1 from=419n
meas tran t_coil4  when falling=0.02 rise=1 from=419n
meas tran i_peak4  max falling from=420n to=425n
meas tran g_low4   min gate_p1 from=420n to=424n
if g_low4 < 0.9
  meas tran t_off4 when gate_p1=0.9 rise=1 from=420n
  meas tran i_left4 find falling at=t_off4
else
  let i_left4 = i_peak4
end
meas tran i_back4  max coil from=420n to=435n

* worst pulse of each figure
let left_a = max(i_left1 / i_peak1, i_left2 / i_peak2)
let left_b = max(i_left3 / i_peak3, i_left4 / i_peak4)
let back_a = max(i_back1 / i_peak1, i_back2 / i_peak2)
let back_b = max(i_back3 / i_peak3, i_back4 / i_peak4)
let delay_a = max(t_coil1 - t_in1, t_coil2 - t_in2)
let delay_b = max(t_coil3 - t_in3, t_coil4 - t_in4)
let residual_pct = 100 * max(left_a, left_b)
let opposite_pct = 100 * max(back_a, back_b)
let tx_latency_ns = 1e9 * max(delay_a, delay_b)
print residual_pct
print opposite_pct
print tx_latency_ns

* residual decisions of the comparator on the live bridge, 15 to 20 ns
* after each edge, counted where they say the current was left in the
* drive direction
meas tran core_supply find v(xchannel.vdd_core) at=290n
let core_half = core_supply / 2
meas tran decision1 find v(xchannel.residual) at=320n
meas tran decision2 find v(xchannel.residual) at=360n
meas tran decision3 find v(xchannel.residual) at=400n
meas tran decision4 find v(xchannel.residual) at=435n
let residual_positive = (decision1 gt core_half) + (decision2 gt core_half) + (decision3 gt core_half) + (decision4 gt core_half)
print residual_positive

* transmitter energy from VDD_TX over the four edges
let power_tx = -i(vtx_supply) * (v(vdd_tx) - v(gnd_tx))
meas tran energy_tx integ power_tx from=295n to=435n
let tx_pj_per_edge = 1e12 * energy_tx / 4
print tx_pj_per_edge

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata channel.dat data_in data_out coil e_node
rusage time
.endc

.end
