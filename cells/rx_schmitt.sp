* ----------------------------------------------------------------------------
* rx_schmitt.sp    Schmitt pair ST_H and ST_L with hold devices
* ----------------------------------------------------------------------------

.subckt rx_schmitt e blank_h blank_h_n blank_l blank_l_n fire_h_n fire_l_n vdd gnd

* ============================================================================
* Bias
* ============================================================================
* A resistor into a diode, with no loop, so no start-up circuit is needed.

XRbias   vdd      nbias    gnd   rppd      w=0.5u  l=162u  ; 84 kOhm, 10 uA at typical
XMbias   nbias    nbias    gnd   gnd  sg13_lv_nmos w=1u    l=0.5u  ng=1
XMpref   pbias    nbias    gnd   gnd  sg13_lv_nmos w=1u    l=0.5u  ng=1
XMpbias  pbias    pbias    vdd   vdd  sg13_lv_pmos w=2u    l=0.5u  ng=1
XCnbias  nbias    gnd            cap_cmim  w=6u    l=6u
XCpbias  vdd      pbias          cap_cmim  w=6u    l=6u

* ============================================================================
* ST_H, fires on E above V_mid + V_t
* ============================================================================
* The input device rests just below its trip current. Its gate is coupled
* from E and biased at 0.88 of the gate voltage that a matched replica
* needs for the load current, so V_t follows the NMOS threshold and
* tracks V_mid through the coupling.

* replica and gate bias
XMHr     rh       rh       gnd   gnd  sg13_lv_nmos w=4u    l=0.13u ng=2  ; same as XMH1
XMHrs    rh       pbias    vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2  ; 20 uA at typical
XRHa     rh       gbh      gnd   rppd      w=0.5u  l=88.5u ; 46 kOhm, sets V_t
XRHb     gbh      gnd      gnd   rppd      w=0.5u  l=681u  ; 354 kOhm, draws a twentieth of the replica current
XCHb     gbh      gnd            cap_cmim  w=12u   l=12u   ; 0.2 pF, holds the bias against kickback
XRHg     gbh      gh       gnd   rppd      w=0.5u  l=288u  ; 150 kOhm, 35 ns with XCHc
XCHc     e        gh             cap_cmim  w=11.5u l=11.5u ; 200 fF, passes 0.8 of E

* input, load and hold
* blank_l_n reaches ST_H two stages after ST_L fires, which with slow
* transistors is after the counter lobe has crossed ST_H's threshold. XMH11
* holds dh from hold_h_n, an inverter beside ST_L's output stage that
* switches with fire_l_n and carries only the wire across the pair. ST_L
* needs no such hold: ST_H fires sooner, so blank_h is there first.
XMH1     dh       gh       sh1   gnd  sg13_lv_nmos w=4u    l=0.13u ng=2
XMH2     sh1      blank_h_n sh2  gnd  sg13_lv_nmos w=4u    l=0.13u ng=2  ; small drop when firing
XMH3     sh2      blank_l_n gnd  gnd  sg13_lv_nmos w=4u    l=0.13u ng=2
XMH4     dh       pbias    vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=2  ; trip current, same as the replica
XMH5     dh       blank_h_n vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; clears
XMH6     dh       blank_l_n vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; holds against the counter lobe
XMH11    dh       hold_h_n vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; holds from ST_L's firing, before blank_l

* output
XMH7     fh       dh       vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  ; firing edge, high trip point, t_d 0.46 ns at slow
XMH8     fh       dh       gnd   gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; reset, ends the fire pulse within W_b
XMH9     fire_h_n fh       vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; reset, ends the fire pulse within W_b
XMH10    fire_h_n fh       gnd   gnd  sg13_lv_nmos w=6u    l=0.13u ng=3  ; firing edge into 50 fF, 2 um fingers

* ============================================================================
* ST_L, fires on E below V_mid - V_t
* ============================================================================
* The complement of ST_H, a PMOS input biased from a PMOS replica.

* replica and gate bias
XMLr     rl       rl       vdd   vdd  sg13_lv_pmos w=8u    l=0.13u ng=4  ; same as XML1
XMLrs    rl       nbias    gnd   gnd  sg13_lv_nmos w=2u    l=0.5u  ng=1
XRLa     gbl      rl       gnd   rppd      w=0.5u  l=92u   ; 48 kOhm, sets V_t
XRLb     vdd      gbl      gnd   rppd      w=0.5u  l=677u  ; 352 kOhm
XCLb     vdd      gbl            cap_cmim  w=12u   l=12u
XRLg     gbl      gl       gnd   rppd      w=0.5u  l=288u
XCLc     e        gl             cap_cmim  w=11.5u l=11.5u

* input, load and hold
XML1     dl       gl       sl1   vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XML2     sl1      blank_h  sl2   vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XML3     sl2      blank_l  vdd   vdd  sg13_lv_pmos w=8u    l=0.13u ng=4
XML4     dl       nbias    gnd   gnd  sg13_lv_nmos w=2u    l=0.5u  ng=1
XML5     dl       blank_l  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XML6     dl       blank_h  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* output
* dl slews slowly at the slow corners, and an output NMOS driven from it
* alone pulls fire_l_n down late. A light inverter with a low trip point
* restores the swing first, which makes three stages.
XML7     fl_n     dl       vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; low trip point, reset within W_b
XML8     fl_n     dl       gnd   gnd  sg13_lv_nmos w=4.5u  l=0.13u ng=3  ; firing edge, t_d 0.49 ns at slow
XML11    fl       fl_n     vdd   vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  ; firing edge, drives XML10
XML12    fl       fl_n     gnd   gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; reset, ends the fire pulse within W_b
XML9     fire_l_n fl       vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  ; reset, ends the fire pulse within W_b
XML10    fire_l_n fl       gnd   gnd  sg13_lv_nmos w=6u    l=0.13u ng=3  ; firing edge into 50 fF, 2 um fingers
XML13    hold_h_n fl       vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; reset only
XML14    hold_h_n fl       gnd   gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; drives XMH11 across the pair, off fire_l_n

.ends rx_schmitt
