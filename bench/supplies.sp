* ----------------------------------------------------------------------------
* supplies.sp    Supply ramps of the channel benches
* ----------------------------------------------------------------------------
* Both supplies ramp from zero in 10 ns. The transmitter supply floats on
* gnd_tx, which each bench ties or drives against the receiver ground.

Vtx_supply  vdd_tx gnd_tx  PWL(0 0 10n {vdd_tx})
Vrx_supply  vdd    0       PWL(0 0 10n {vdd})
