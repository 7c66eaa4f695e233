* ----------------------------------------------------------------------------
* rx_schmitt.sp    Schmitt pair ST_H and ST_L with hold devices
* ----------------------------------------------------------------------------

.subckt rx_schmitt e mid blank_h blank_h_n blank_l blank_l_n fire_h_n fire_l_n vdd gnd

* ============================================================================
* Reference ladder
* ============================================================================
* V_mid sits at 0.64 VDD so that the input pairs keep their tail in
* saturation at slow_cold. V_t is 0.088 VDD on both sides. Each tap is
* split between vdd and gnd in its own ratio, so the taps start at their
* levels while the supply ramps and the ladder only holds them.

XRtop    vdd      high     gnd   rppd      w=0.5u  l=61u   ; 32 kOhm
XRup     high     mid      gnd   rppd      w=0.5u  l=20u   ; 10.6 kOhm, sets V_t
XRdown   mid      low      gnd   rppd      w=0.5u  l=20u   ; 10.6 kOhm, sets V_t
XRbot    low      gnd      gnd   rppd      w=0.5u  l=127u  ; 66 kOhm
XChigh_up   vdd   high     cap_cmim  w=17u   l=17u   ; 0.43 pF
XChigh_down high  gnd      cap_cmim  w=10.6u l=10.6u ; 0.17 pF
XCmid_up    vdd   mid      cap_cmim  w=24.5u l=24.5u ; 0.9 pF
XCmid_down  mid   gnd      cap_cmim  w=6u    l=6u    ; 0.06 pF, plus 0.45 pF at E through R_hp
XClow_up    vdd   low      cap_cmim  w=15u   l=15u   ; 0.34 pF
XClow_down  low   gnd      cap_cmim  w=13.3u l=13.3u ; 0.26 pF

* ============================================================================
* Tail bias
* ============================================================================
* A resistor into a diode, with no loop, so no start-up circuit is needed.

XRbias   vdd      nbias    gnd   rppd      w=0.5u  l=162u  ; 84 kOhm, 10 uA at typical
XMbias   nbias    nbias    gnd   gnd  sg13_lv_nmos w=1u    l=0.5u  ng=1
XCbias   nbias    gnd            cap_cmim  w=8u    l=8u    ; quiet tail gates

* ============================================================================
* ST_H, fires on E above high
* ============================================================================

* input pair
XMH1     ah       e        th    gnd  sg13_lv_nmos w=2u    l=0.4u  ng=1  ; long L for a lower Vth at slow_cold
XMH2     bh       high     th    gnd  sg13_lv_nmos w=2u    l=0.4u  ng=1
XMHt     th       nbias    gnd   gnd  sg13_lv_nmos w=5u    l=0.5u  ng=2  ; 5 x bias
XMH3     ah       bh       vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMH4     bh       bh       vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* output stage
XMH5     fh       ah       vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XMH6     fh       nbias    gnd   gnd  sg13_lv_nmos w=1u    l=0.5u  ng=1  ; a fifth of the tail
XMH8     fire_h_n fh       vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=2  ; stretcher, latch and wire
XMH9     fire_h_n fh       gnd   gnd  sg13_lv_nmos w=2u    l=0.13u ng=1

* hold
XMH10    ah       blank_h_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; clears, beats the whole tail current
XMH11    ah       blank_l_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; holds against the counter lobe
XMH16    fh       blank_h  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; XMH6 alone empties fh too slowly
XMH17    fh       blank_l  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ============================================================================
* ST_L, fires on E below low
* ============================================================================
* The same circuit with its inputs exchanged.

* input pair
XML1     al       low      tl    gnd  sg13_lv_nmos w=2u    l=0.4u  ng=1
XML2     bl       e        tl    gnd  sg13_lv_nmos w=2u    l=0.4u  ng=1
XMLt     tl       nbias    gnd   gnd  sg13_lv_nmos w=5u    l=0.5u  ng=2
XML3     al       bl       vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XML4     bl       bl       vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* output stage
XML5     fl       al       vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XML6     fl       nbias    gnd   gnd  sg13_lv_nmos w=1u    l=0.5u  ng=1
XML8     fire_l_n fl       vdd   vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XML9     fire_l_n fl       gnd   gnd  sg13_lv_nmos w=2u    l=0.13u ng=1

* hold
XML10    al       blank_l_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XML11    al       blank_h_n vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XML16    fl       blank_l  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XML17    fl       blank_h  gnd   gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1

.ends rx_schmitt
