* ----------------------------------------------------------------------------
* tx.sp           Transmitter top
* ----------------------------------------------------------------------------

.subckt tx in refresh code1 code0 t1 t2 vdd_tx gnd_tx

Xedge   in      refresh drive_p drive_n vdd_tx gnd_tx tx_edge
Xdelay  drive_p drive_n code1   code0   rev_p  rev_n  vdd_tx gnd_tx tx_fall_delay
Xdriver drive_p drive_n rev_p   rev_n   hold   t1     t2     vdd_tx gnd_tx tx_driver
Xpor    hold    vdd_tx  gnd_tx  tx_por

.ends tx
