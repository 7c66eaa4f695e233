* ----------------------------------------------------------------------------
* rx.sp    Receiver top
* ----------------------------------------------------------------------------

.subckt rx coil_p coil_n out vdd gnd

Xpor   por_n vdd gnd                       rx_por
Xcore  coil_p coil_n por_n out vdd gnd     rx_core

.ends rx
