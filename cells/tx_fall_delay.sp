* ----------------------------------------------------------------------------
* tx_fall_delay.sp    Reverse-phase timing, drive pulses delayed by code
* ----------------------------------------------------------------------------
* rev_p is drive_p delayed by T_B(code), and rev_n the same for drive_n. The
* driver opens the reverse window where rev is high and drive is already
* low, so the window starts as the drive pulse ends and lasts T_B(code).
* The code switches load capacitors onto the second stage of each path.
* Every stage swings fully within the shortest drive pulse, so the delay
* does not depend on the pulse width.

.subckt tx_fall_delay drive_p drive_n code1 code0 rev_p rev_n vdd_tx gnd_tx

* rising-edge path
XMp1P   p_a      drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1  ; light load on tx_edge
XMp1N   p_a      drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1  ; rise and fall matched with XMp1P
XMp2P   p_b      p_a      vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1  ; drives the code loads
XMp2N   p_b      p_a      gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMp3P   p_c      p_b      vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMp3N   p_c      p_b      gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMp4P   rev_p    p_c      vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1  ; drives the driver's input gates
XMp4N   rev_p    p_c      gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* rising-edge code loads
XMp0S   p_b      code0    p_c0     gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1  ; switch, small against the load
XCp0    p_c0     gnd_tx   cap_cmim w=3.6u  l=3.6u                             ; 20 fF, one code step
XMp1S   p_b      code1    p_c1     gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1  ; switch, twice XMp0S
XCp1    p_c1     gnd_tx   cap_cmim w=5.1u  l=5.1u                             ; 40 fF, two code steps

* falling-edge path
XMn1P   n_a      drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1  ; as the rising-edge path
XMn1N   n_a      drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMn2P   n_b      n_a      vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMn2N   n_b      n_a      gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMn3P   n_c      n_b      vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMn3N   n_c      n_b      gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMn4P   rev_n    n_c      vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMn4N   rev_n    n_c      gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* falling-edge code loads
XMn0S   n_b      code0    n_c0     gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XCn0    n_c0     gnd_tx   cap_cmim w=3.6u  l=3.6u
XMn1S   n_b      code1    n_c1     gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XCn1    n_c1     gnd_tx   cap_cmim w=5.1u  l=5.1u

* wire
Cw_p    rev_p    gnd_tx   5f
Cw_n    rev_n    gnd_tx   5f

.ends tx_fall_delay
