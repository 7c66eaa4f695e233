* ----------------------------------------------------------------------------
* tx_fall_delay.sp    Reverse windows of width T_B(code)
* ----------------------------------------------------------------------------

.subckt tx_fall_delay drive_p drive_n code1 code0 rev_p rev_n vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Rising edge
* ----------------------------------------------------------------------------
* rev_p opens two gates after drive_p falls and closes when the timer node
* pb, held low while drive_p is high, has charged through Rp past the
* threshold inverter, two gates later again. The start pair is the faster
* one, so the window is the timer's delay plus part of a gate delay, and
* the code raises the capacitance at pb by one or two steps.

* timer
XMptP   pt       drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1   ; small against Rp
XRp     pt       pb       gnd_tx   rppd    w=0.5u  l=7u                        ; 3.7 kOhm
XMptN   pb       drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1   ; reset within T_A
XCp     pb       gnd_tx   cap_cmim w=3.2u  l=3.2u                              ; 15 fF, code 00

* code loads
XMp0S   pb       code0    pc0      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XCp0    pc0      gnd_tx   cap_cmim w=2.5u  l=2.5u                              ; one code step
XMp1S   pb       code1    pc1      gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XCp1    pc1      gnd_tx   cap_cmim w=3.6u  l=3.6u                              ; two code steps

* threshold
XMpaP   pb_n     pb       vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMpaN   pb_n     pb       gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMpbP   pb_b     pb_n     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMpbN   pb_b     pb_n     gnd_tx   gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1

* window start
XMpsP1  ps1      drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMpsN1  ps1      drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMpsP2  pd       ps1      vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1   ; faster than the threshold pair
XMpsN2  pd       ps1      gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.45u ng=1

* window
XMpwP1  pw_p     pb_b     vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMpwP2  rev_p    pd       pw_p     vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMpwN1  rev_p    pd       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMpwN2  rev_p    pb_b     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Falling edge
* ----------------------------------------------------------------------------

* timer
XMntP   nt       drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XRn     nt       nb       gnd_tx   rppd    w=0.5u  l=7u
XMntN   nb       drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XCn     nb       gnd_tx   cap_cmim w=3.2u  l=3.2u

* code loads
XMn0S   nb       code0    nc0      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XCn0    nc0      gnd_tx   cap_cmim w=2.5u  l=2.5u
XMn1S   nb       code1    nc1      gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XCn1    nc1      gnd_tx   cap_cmim w=3.6u  l=3.6u

* threshold
XMnaP   nb_n     nb       vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMnaN   nb_n     nb       gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMnbP   nb_b     nb_n     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMnbN   nb_b     nb_n     gnd_tx   gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1

* window start
XMnsP1  ns1      drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMnsN1  ns1      drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMnsP2  nd       ns1      vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMnsN2  nd       ns1      gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.45u ng=1

* window
XMnwP1  nw_p     nb_b     vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMnwP2  rev_n    nd       nw_p     vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMnwN1  rev_n    nd       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMnwN2  rev_n    nb_b     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* wire
Cw_p    rev_p    gnd_tx   5f
Cw_n    rev_n    gnd_tx   5f

.ends tx_fall_delay
