* ----------------------------------------------------------------------------
* fixture.sp    Channel fixture above the leaf cells
* ----------------------------------------------------------------------------
* Transmitter with refresh low, the coil pair with a sense source for the
* coil current, the receiver, and the output load.

.include ../cells/tx.sp
.include ../cells/rx_core.sp
.include ../cells/rx.sp
.include coil_pair.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt channel in code1 code0 out vdd_tx gnd_tx vdd gnd

* transmitter
Xtx     in gnd_tx code1 code0 t1 t2 vdd_tx gnd_tx        tx

* coil pair
Vsense  t1 t1_coil 0
Xcoil   t1_coil t2 coil_p coil_n                         coil_pair

* receiver
Xrx     coil_p coil_n out vdd gnd                        rx

* output load
Xload   load out vdd gnd                                 sg13g2_inv_4
Cwire   out gnd 20f

.ends channel
