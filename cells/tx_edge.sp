* ----------------------------------------------------------------------------
* tx_edge.sp      Drive pulses from IN and refresh
* ----------------------------------------------------------------------------

.subckt tx_edge in refresh drive_p drive_n q vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* IN
XMiaP   in_n     in       vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1   ; 60 fF of the rising-edge gate
XMiaN   in_n     in       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* refresh
XMraP   rf_n     refresh  vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMraN   rf_n     refresh  gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMrbP   rf_b     rf_n     vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMrbN   rf_b     rf_n     gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* ----------------------------------------------------------------------------
* Delayed level q
* ----------------------------------------------------------------------------
* q follows IN after T_A and steps away from it for T_A at each transition
* of refresh, so a refresh pulse carries IN's present polarity.

* c_n = not (in xor refresh)
XMcP1   c_p      in       vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMcP2   c_p      rf_n     vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMcP3   c_n      in_n     c_p      vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMcP4   c_n      rf_b     c_p      vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMcN1   c_n      in       c_n1     gnd_tx  sg13_hv_nmos w=5u    l=0.45u ng=1
XMcN2   c_n1     rf_n     gnd_tx   gnd_tx  sg13_hv_nmos w=5u    l=0.45u ng=1
XMcN3   c_n      in_n     c_n2     gnd_tx  sg13_hv_nmos w=5u    l=0.45u ng=1
XMcN4   c_n2     rf_b     gnd_tx   gnd_tx  sg13_hv_nmos w=5u    l=0.45u ng=1

* delayed copy of c, with the two gates after it setting T_A
XMdP    c_d      c_n      vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMdN    c_d      c_n      gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.45u ng=1
XMdiP   c_dn     c_d      vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1   ; used while refresh is high
XMdiN   c_dn     c_d      gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* q_n = not (c_d xor refresh)
XMqP1   q_p      c_d      vdd_tx   vdd_tx  sg13_hv_pmos w=24u   l=0.4u  ng=1
XMqP2   q_p      rf_n     vdd_tx   vdd_tx  sg13_hv_pmos w=24u   l=0.4u  ng=1
XMqP3   q_n      c_dn     q_p      vdd_tx  sg13_hv_pmos w=24u   l=0.4u  ng=1
XMqP4   q_n      rf_b     q_p      vdd_tx  sg13_hv_pmos w=24u   l=0.4u  ng=1
XMqN1   q_n      c_d      q_n1     gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMqN2   q_n1     rf_n     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMqN3   q_n      c_dn     q_n2     gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMqN4   q_n2     rf_b     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMqbP   q        q_n      vdd_tx   vdd_tx  sg13_hv_pmos w=32u   l=0.4u  ng=1   ; ends drive_p
XMqbN   q        q_n      gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* Drive pulses
* ----------------------------------------------------------------------------
* drive_p = in and not q, drive_n = not in and q. The IN edge starts a pulse
* without waiting for q. The falling-edge gate takes IN itself and the
* rising-edge gate takes it through one inverter, so the falling-edge gate
* is made weaker by about that inverter's delay.

* drive_p = not (in_n + q)
XMpP1   dp_p     q        vdd_tx   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2   ; series pair onto 0.12 pF of driver and timer
XMpP2   drive_p  in_n     dp_p     vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2
XMpN1   drive_p  in_n     gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.45u ng=1
XMpN2   drive_p  q        gnd_tx   gnd_tx  sg13_hv_nmos w=14u   l=0.45u ng=1

* drive_n = not (in + q_n)
XMnP1   dn_p     q_n      vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=2   ; weaker by about one inverter delay
XMnP2   drive_n  in       dn_p     vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=2
XMnN1   drive_n  in       gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.45u ng=1
XMnN2   drive_n  q_n      gnd_tx   gnd_tx  sg13_hv_nmos w=14u   l=0.45u ng=1

* wire
Cw_dp   drive_p  gnd_tx   5f
Cw_dn   drive_n  gnd_tx   5f

.ends tx_edge
