* ----------------------------------------------------------------------------
* tx.sp           Transmitter top
* ----------------------------------------------------------------------------

.subckt tx in refresh code1 code0 t1 t2 residual vdd_core vdd_tx gnd_tx

Xedge   in      refresh drive_p drive_n q      vdd_tx gnd_tx tx_edge
Xdelay  drive_p drive_n code1   code0   rev_p  rev_n  vdd_tx gnd_tx tx_fall_delay
Xdriver drive_p drive_n rev_p   rev_n   hold   t1     t2     gp1    gp2    vdd_tx gnd_tx tx_driver
Xpor    hold    vdd_tx  gnd_tx  tx_por

* residual of the leg that IN's delayed level uses
Xsense  t1      t2      gp1     gp2     q      residual vdd_core vdd_tx gnd_tx tx_residual_sense

.ends tx
