* ----------------------------------------------------------------------------
* fixture.sp    Channel fixture above the leaf cells
* ----------------------------------------------------------------------------
* Transmitter with refresh low, the coil pair with a sense source for the
* coil current, the receiver, and the output load. The gate-driver chip's
* core supply comes up with VDD_TX and takes the residual on a logic input.

.include ../cells/tx.sp
.include ../cells/rx_core.sp
.include ../cells/rx.sp
.include coil_pair.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* solver
* trtol at twice the default widens only the truncation-error bound: the
* delay deck of 9d59654 at slow_cold took 23 % fewer time points and tpd
* grew by 1.6 ps. It is set here and not in the configuration, where the
* residual comparator's bisection lost its answer at tt, and with a 5 ns
* largest step as well cmti at fast stopped with a time step too small.
.option trtol=14

.subckt channel in code1 code0 out vdd_tx gnd_tx vdd gnd

* transmitter
Xtx     in gnd_tx code1 code0 t1 t2 residual vdd_core vdd_tx gnd_tx tx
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

.ends channel
