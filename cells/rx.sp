* ----------------------------------------------------------------------------
* rx.sp    Receiver top
* ----------------------------------------------------------------------------

.subckt rx coil_p coil_n out vdd gnd

Xpor   por_n vdd gnd                       rx_por
Xcore  coil_p coil_n por_n out vdd gnd     rx_core

* coil return
* The live-end receiver grounds coil_n on a metal strap, written as a resistor.
Rwire  coil_n gnd 0.5

.ends rx
