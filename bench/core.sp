core bench: receiver core fed by the receiver coil
* ----------------------------------------------------------------------------
* core.sp    Receiver core fed by the receiver coil
* ----------------------------------------------------------------------------
* The coil's EMF for each transmitter edge, in series with the coil's own
* 5 nH and 3.93 Ohm: a signal lobe, the counter spike of the reverse phase
* and the freewheel tail, scaled by k and VDD_TX. ref is the data that the
* lobes carry, for the error count.

.include ../cells/rx_frontend.sp
.include ../cells/rx_schmitt.sp
.include ../cells/rx_stretch.sp
.include ../cells/rx_latch.sp
.include ../cells/rx_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param emf = {coupling * vdd_tx}

* coil EMF, rising edges at 100 and 106 ns, falling at 102 and 108 ns
Vemf        emf    0       PWL(0 0
+ 100n 0 100.05n {emf} 100.5n {0.55*emf} 100.55n {-1.5*emf} 100.75n {-1.3*emf} 100.8n {-0.3*emf} 101.3n {-0.05*emf} 101.6n 0
+ 102n 0 102.05n {-emf} 102.5n {-0.55*emf} 102.55n {1.5*emf} 102.75n {1.3*emf} 102.8n {0.3*emf} 103.3n {0.05*emf} 103.6n 0
+ 106n 0 106.05n {emf} 106.5n {0.55*emf} 106.55n {-1.5*emf} 106.75n {-1.3*emf} 106.8n {-0.3*emf} 107.3n {-0.05*emf} 107.6n 0
+ 108n 0 108.05n {-emf} 108.5n {-0.55*emf} 108.55n {1.5*emf} 108.75n {1.3*emf} 108.8n {0.3*emf} 109.3n {0.05*emf} 109.6n 0)
Lcoil       emf    coil_r  5n
Rcoil       coil_r coil_p  3.93
Clive       coil_p 0       0.11p
Vref        ref    0       PWL(0 0 100n 0 100.01n {vdd} 102n {vdd} 102.01n 0 106n 0 106.01n {vdd}
+                          108n {vdd} 108.01n 0)

* supply and reset
Vsupply     vdd    0       PWL(0 0 10n {vdd})
Vreset      reset  0       PWL(0 0 60n 0 61n {vdd})
Rreset      reset  por_n   1k

Xcore       coil_p 0 por_n out vdd 0     rx_core
Xload       load out vdd 0               sg13g2_inv_4
Cwire       out    0       20f

.control
save v(ref) v(out)
tran 1n 115n 0 0.2n
let data_in = v(ref)
let data_out = v(out)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata channel.dat data_in data_out
rusage time
.endc

.end
