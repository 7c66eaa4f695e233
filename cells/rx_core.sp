* ----------------------------------------------------------------------------
* rx_core.sp    Receiver core, high-pass to output latch
* ----------------------------------------------------------------------------

.subckt rx_core coil_p coil_n por_n out vdd gnd

* high-pass front end
Xfrontend   coil_p coil_n e vdd gnd                                rx_frontend

* Schmitt pair
Xschmitt    e blank_h blank_h_n blank_l blank_l_n fire_h_n fire_l_n vdd gnd
+           rx_schmitt

* pulse stretchers
Xstretch_h  fire_h_n por_n blank_h blank_h_n vdd gnd               rx_stretch
Xstretch_l  fire_l_n por_n blank_l blank_l_n vdd gnd               rx_stretch

* output latch
Xlatch      fire_h_n fire_l_n por_n out vdd gnd                    rx_latch

* wire loads
* The blanking nets cross to the other half of the core, so they carry the
* longest wires.
Cw_e        e          gnd  8f
Cw_fire_h   fire_h_n   gnd  4f
Cw_fire_l   fire_l_n   gnd  4f
Cw_blank_h  blank_h    gnd  6f
Cw_blank_hn blank_h_n  gnd  6f
Cw_blank_l  blank_l    gnd  6f
Cw_blank_ln blank_l_n  gnd  6f
Cw_por      por_n      gnd  4f

.ends rx_core
