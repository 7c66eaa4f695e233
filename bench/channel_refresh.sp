* ----------------------------------------------------------------------------
* channel_refresh.sp    Channel fixture with a refresh input
* ----------------------------------------------------------------------------

.subckt channel_refresh in refresh code1 code0 out vdd_tx gnd_tx vdd gnd

* transmitter
Xtx     in refresh code1 code0 t1 t2 residual vdd_core vdd_tx gnd_tx tx
Vcore   vdd_core gnd_tx PWL(0 0 10n {vdd})
Xlogic  logic_in residual vdd_core gnd_tx                sg13g2_buf_1

* coil pair
Vsense  t1 t1_coil 0
Xcoil   t1_coil t2 coil_p coil_n                         coil_pair

* receiver
Xrx     coil_p coil_n out vdd gnd                        rx

* output load
Xload   load out vdd gnd                                 sg13g2_inv_4
Cwire   out gnd 20f

.ends channel_refresh
