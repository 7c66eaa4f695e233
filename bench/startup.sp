startup bench: VDD_RX then VDD_TX ramp over 1 us each, then four edges
* ----------------------------------------------------------------------------
* startup.sp    Start-up with slow supply ramps
* ----------------------------------------------------------------------------

.include channel.sp
.include ../build/stim/startup_4.sp

* supplies
Vtx_supply  vdd_tx gnd_tx  PWL(0 0 1u 0 2u {vdd_tx})
Vrx_supply  vdd    0       PWL(0 0 1u {vdd})
Vground     gnd_tx 0       0

* data
Xpattern    pattern gnd_tx  stim_startup_4
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

.control
save v(in) v(gnd_tx) v(out)
tran 1n 2480n 0 1n
.endc
.include record.sp

.end
