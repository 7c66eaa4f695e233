* ----------------------------------------------------------------------------
* coil_pair.sp    Lumped transmitter and receiver coil pair
* ----------------------------------------------------------------------------
* A bench fixture, not a cell of the IP. Current into t1 makes coil_p positive.
* The 10 % imbalance of the inter-coil capacitance puts the larger half on
* the live receiver end.

.subckt coil_pair t1 t2 coil_p coil_n

* transmitter coil
Ltx     t1      tx_mid  5n
Rtx     tx_mid  t2      3.93

* receiver coil
Lrx     coil_p  rx_mid  5n
Rrx     rx_mid  coil_n  3.93

Kpair   Ltx     Lrx     {coupling}

* inter-coil capacitance
Clive   t1      coil_p  0.11p
Cquiet  t2      coil_n  0.09p

.ends coil_pair
