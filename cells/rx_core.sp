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
* ST_H's blanking holds ST_L through the tail of the counter lobe, and
* ST_L's threshold is the lower one with fast transistors when hot, so ST_H's
* timer resistor is 10 % longer. The tail is longest with VDD_TX at 3.0 V,
* where the reverse does not reach the bridge, and the Schmitts are fastest
* at VDD_RX 1.32 V. ST_L's blanking ends close to the next edge's lobe at
* slow and keeps the shorter timer.
Xstretch_h  fire_h_n por_n blank_h blank_h_n vdd gnd               rx_stretch l_time=13u
Xstretch_l  fire_l_n por_n blank_l blank_l_n vdd gnd               rx_stretch

* output latch
Xlatch      fire_h_n fire_l_n por_n out vdd gnd                    rx_latch

.ends rx_core
