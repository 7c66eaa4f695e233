* ----------------------------------------------------------------------------
* rx_schmitt.sp    Schmitt pair ST_H and ST_L with hold devices
* ----------------------------------------------------------------------------

.subckt rx_schmitt e blank_h blank_h_n blank_l blank_l_n fire_h_n fire_l_n vdd gnd

* Each Schmitt is a balanced inverter pair closed by an R1/R2 divider, so its
* thresholds sit at VDD/2 +- (R1/R2)*VDD/2 and follow V_mid at every corner.
* The capacitors across R1 and R2 keep the divider ratio at high frequency.

* ST_H divider
XRH1     e        gh       gnd   rppd      w=0.5u  l=15.7u ; 8 kOhm, V_t near 0.13 V at typical
XRH2     yh       gh       gnd   rppd      w=0.5u  l=88u   ; 46 kOhm
XCH1     e        gh             cap_cmim  w=8u    l=8u    ; 96 fF, E follows to gh without RC delay
XCH2     yh       gh             cap_cmim  w=3.5u  l=3.5u  ; 18 fF

* ST_H inverters
XMH1     fire_h_n gh       sh    gnd  sg13_lv_nmos w=4u    l=0.13u ng=2  ; firing pull-down
XMH2     fire_h_n gh       vdd   vdd  sg13_lv_pmos w=8u    l=0.13u ng=4  ; sets the trip point at VDD/2
XMH3     yh       fire_h_n gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; feedback only
XMH4     yh       fire_h_n vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* ST_H hold
* The series pair cuts the pull-down while held, so E up to VDD + 0.5 V
* cannot fire ST_H against the small pull-ups.
XMH5     fire_h_n blank_h_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; clears fire_h_n
XMH6     fire_h_n blank_l_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMH7     sh       blank_h_n sh2  gnd  sg13_lv_nmos w=8u    l=0.13u ng=4  ; 2 x MH1, small drop when firing
XMH8     sh2      blank_l_n gnd  gnd  sg13_lv_nmos w=8u    l=0.13u ng=4

* ST_L divider
XRL1     e        gl       gnd   rppd      w=0.5u  l=19u   ; 10 kOhm, longer than RH1 for the wider MP2 below
XRL2     fire_l_n gl       gnd   rppd      w=0.5u  l=88u   ; 46 kOhm
XCL1     e        gl             cap_cmim  w=8u    l=8u    ; 96 fF
XCL2     fire_l_n gl             cap_cmim  w=3.5u  l=3.5u  ; 18 fF

* ST_L inverters
XML1     xl       gl       gnd   gnd  sg13_lv_nmos w=4u    l=0.13u ng=2
XML2     xl       gl       sl    vdd  sg13_lv_pmos w=12u   l=0.13u ng=6  ; firing pull-up, fast enough at slow_cold
XML3     fire_l_n xl       gnd   gnd  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; drives the stretcher, latch and RL2
XML4     fire_l_n xl       vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=2

* ST_L hold
XML5     xl       blank_h  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; clears xl
XML6     xl       blank_l  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XML7     sl       blank_h  sl2   vdd  sg13_lv_pmos w=24u   l=0.13u ng=12 ; 2 x ML2
XML8     sl2      blank_l  vdd   vdd  sg13_lv_pmos w=24u   l=0.13u ng=12

.ends rx_schmitt
