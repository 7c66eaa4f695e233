* ----------------------------------------------------------------------------
* tx_edge.sp    Input buffers and edge pulse generator
* ----------------------------------------------------------------------------
* Every transition of IN, and every transition of refresh, toggles c. A
* pulse of width T_A follows each toggle and is steered by IN's present
* level to drive_p or drive_n, so both edges take the same path.

.subckt tx_edge in refresh drive_p drive_n vdd_tx gnd_tx

* input buffers
XMiaP   in_n     in       vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1  ; 200 Ohm source sees a few fF
XMiaN   in_n     in       gnd_tx   gnd_tx  sg13_hv_nmos w=1.6u  l=0.45u ng=1  ; trip point near VDD_TX/2
XMibP   in_b     in_n     vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1  ; drives the XOR and both steering gates
XMibN   in_b     in_n     gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMraP   rf_n     refresh  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1  ; refresh is not timed
XMraN   rf_n     refresh  gnd_tx   gnd_tx  sg13_hv_nmos w=0.8u  l=0.45u ng=1
XMrbP   rf_b     rf_n     vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMrbN   rf_b     rf_n     gnd_tx   gnd_tx  sg13_hv_nmos w=0.8u  l=0.45u ng=1

* transition signal, c = not (in_b.rf_b + in_n.rf_n)
XMcP1   c_p      in_b     vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1  ; AOI22, pairs in series
XMcP2   c_p      rf_b     vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMcP3   c        in_n     c_p      vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMcP4   c        rf_n     c_p      vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMcN1   c        in_b     c_n1     gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMcN2   c_n1     rf_b     gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMcN3   c        in_n     c_n2     gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMcN4   c_n2     rf_n     gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMciP   c_i      c        vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMciN   c_i      c        gnd_tx   gnd_tx  sg13_hv_nmos w=1.6u  l=0.45u ng=1

* drive delay T_A
* Four loaded stages, so the width follows the HV devices over the corners.
XMd1P   c_1      c        vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1  ; about 0.1 ns a stage at typical
XMd1N   c_1      c        gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMd2P   c_2      c_1      vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1
XMd2N   c_2      c_1      gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMd3P   c_3      c_2      vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1
XMd3N   c_3      c_2      gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMd4P   c_d      c_3      vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1
XMd4N   c_d      c_3      gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XCd1    c_1      gnd_tx   cap_cmim w=3.2u  l=3.2u                             ; 15 fF
XCd2    c_2      gnd_tx   cap_cmim w=3.2u  l=3.2u
XCd3    c_3      gnd_tx   cap_cmim w=3.2u  l=3.2u
XMdiP   c_di     c_d      vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMdiN   c_di     c_d      gnd_tx   gnd_tx  sg13_hv_nmos w=1.6u  l=0.45u ng=1

* edge pulse, pulse = not (c.c_d + c_i.c_di)
XMpP1   pulse_p  c        vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1  ; AOI22 as the transition gate
XMpP2   pulse_p  c_d      vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMpP3   pulse    c_i      pulse_p  vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMpP4   pulse    c_di     pulse_p  vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMpN1   pulse    c        pulse_n1 gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMpN2   pulse_n1 c_d      gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMpN3   pulse    c_i      pulse_n2 gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMpN4   pulse_n2 c_di     gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1

* steering, drive_p = pulse.in_b, drive_n = pulse.in_n
XMsp1P  sp_n     pulse    vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1  ; NAND2, equal for both edges
XMsp2P  sp_n     in_b     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMsp1N  sp_n     pulse    sp_1     gnd_tx  sg13_hv_nmos w=4.8u  l=0.45u ng=1
XMsp2N  sp_1     in_b     gnd_tx   gnd_tx  sg13_hv_nmos w=4.8u  l=0.45u ng=1
XMspoP  drive_p  sp_n     vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=2  ; driver and delay inputs, 30 fF
XMspoN  drive_p  sp_n     gnd_tx   gnd_tx  sg13_hv_nmos w=6.4u  l=0.45u ng=1
XMsn1P  sn_n     pulse    vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMsn2P  sn_n     in_n     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMsn1N  sn_n     pulse    sn_1     gnd_tx  sg13_hv_nmos w=4.8u  l=0.45u ng=1
XMsn2N  sn_1     in_n     gnd_tx   gnd_tx  sg13_hv_nmos w=4.8u  l=0.45u ng=1
XMsnoP  drive_n  sn_n     vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=2
XMsnoN  drive_n  sn_n     gnd_tx   gnd_tx  sg13_hv_nmos w=6.4u  l=0.45u ng=1

* wire
Cw_dp   drive_p  gnd_tx   5f
Cw_dn   drive_n  gnd_tx   5f

.ends tx_edge
