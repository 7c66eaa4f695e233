por bench: receiver power-on reset on slow and fast supply ramps
* ----------------------------------------------------------------------------
* por.sp    Receiver power-on reset on two supply ramps
* ----------------------------------------------------------------------------
* Two receivers with quiet coils, one on the 1 us ramp of the start-up bench
* and one on the 10 ns ramp of the channel benches.

.include channel.sp

Vslow       vdd_slow 0     PWL(0 0 1u {vdd})
Vfast       vdd_fast 0     PWL(0 0 10n {vdd})

Xslow       quiet_slow 0 out_slow vdd_slow 0    rx
Xfast       quiet_fast 0 out_fast vdd_fast 0    rx
Rcoil_slow  quiet_slow 0       3.93
Rcoil_fast  quiet_fast 0       3.93
Cload_slow  out_slow 0         30f
Cload_fast  out_fast 0         30f

.control
save v(vdd_slow) v(vdd_fast) v(xslow.por_n) v(out_slow) v(xfast.por_n) v(out_fast)
tran 1n 1400n 0 5n

* supply level and delay at release
meas tran t_slow when v(xslow.por_n)=0.5*v(vdd_slow) rise=1
meas tran release_v find v(vdd_slow) at=t_slow
meas tran t_fast when v(xfast.por_n)=0.5*v(vdd_fast) rise=1
let release_ns = t_fast * 1e9
print release_ns

* highest OUT after release
meas tran out_slow_max max v(out_slow) from=t_slow to=1400n
meas tran out_fast_max max v(out_fast) from=t_fast to=1400n
let out_high = (out_slow_max + out_fast_max + abs(out_slow_max - out_fast_max)) / 2
print out_high
rusage time
.endc

.end
