* ----------------------------------------------------------------------------
* tx_residual_sense.sp    Sign of the coil current after the reverse
* ----------------------------------------------------------------------------

.subckt tx_residual_sense t1 t2 gp1 gp2 level residual vdd_core vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Leg select
* ----------------------------------------------------------------------------

XMnP    level_n  level    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMnN    level_n  level    gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* rev = not gp2 with level high, not gp1 with level low
* Wide pull-ups hold rev high until the selected gate is near VDD_TX, past
* the point where the reverse PMOS cuts off.
XMdP1   d_2      level_n  vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMdP2   rev      gp2      d_2      vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMdP3   d_1      level    vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMdP4   rev      gp1      d_1      vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMdN1   rev      gp2      r_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMdN2   rev      level_n  r_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMdN3   r_1      gp1      gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMdN4   r_1      level    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* The latch evaluates from the end of rev for about 3 ns and is reset
* otherwise. The window closes again so that a later swing of the bridge
* node can't upset the latch while it still drives the held decision.

XMvP    rev_n    rev      vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMvN    rev_n    rev      gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* rev stretched by the window
XMwP    window_n rev      vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=3u    ng=1   ; slow release sets the window
XMwN    window_n rev      gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XCw     window_n gnd_tx   cap_cmim w=3.2u  l=3.2u                              ; 15 fF
XMxP    stretch  window_n vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMxN    stretch  window_n gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* settled = selected bridge node below about 1 V
* The freewheel switch carries the node down from VDD_TX only after the
* reverse PMOS lets go, so the node can still be near VDD_TX with the
* current already reversed. The latch waits for it, and a node that stays
* high carries a large current of the drive sense, which the preset gives.
XMg1P   low_1    t1       vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1   ; weak, trips near 1 V
XMg1N   low_1    t1       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMg2P   low_2    t2       vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMg2N   low_2    t2       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMh1P   pick_1   level_n  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMh1Q   pick_1   low_1    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMh1N   pick_1   level_n  h_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMh1M   h_1      low_1    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMh2P   pick_2   level    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMh2Q   pick_2   low_2    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMh2N   pick_2   level    h_2      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMh2M   h_2      low_2    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMjP1   settled  pick_1   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMjP2   settled  pick_2   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMjN1   settled  pick_1   j_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMjN2   j_1      pick_2   gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* eval_n = not (stretch and rev_n and settled)
XMeP1   eval_n   stretch  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMeP2   eval_n   rev_n    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMeP3   eval_n   settled  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMeN1   eval_n   stretch  e_1      gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1
XMeN2   e_1      rev_n    e_2      gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1
XMeN3   e_2      settled  gnd_tx   gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* One input pair per leg, and level selects its tail. PMOS inputs conduct
* with both gates near gnd_tx. The side whose gate is lower charges its node
* first, so the reference side, out_up, wins when the bridge node is above
* gnd_tx.

XMt     tail     eval_n   vdd_tx   vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMt1    tail_1   level    tail     vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1
XMt2    tail_2   level_n  tail     vdd_tx  sg13_hv_pmos w=10u   l=0.4u  ng=1

* input pairs
* Long and wide, so that each pair's threshold mismatch is about 1 mV.
XMi1d   x_down   t1       tail_1   vdd_tx  sg13_hv_pmos w=20u   l=1u    ng=2
XMi1u   x_up     gnd_tx   tail_1   vdd_tx  sg13_hv_pmos w=20u   l=1u    ng=2
XMi2d   x_down   t2       tail_2   vdd_tx  sg13_hv_pmos w=20u   l=1u    ng=2
XMi2u   x_up     gnd_tx   tail_2   vdd_tx  sg13_hv_pmos w=20u   l=1u    ng=2

* regeneration
* Larger than minimum: the 2u by 0.45u NMOS pair set most of the former
* 13 mV offset sigma.
XMlu    out_up   out_down x_up     vdd_tx  sg13_hv_pmos w=6u    l=0.6u  ng=1
XMld    out_down out_up   x_down   vdd_tx  sg13_hv_pmos w=6u    l=0.6u  ng=1
XMku    out_up   out_down gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.6u  ng=1
XMkd    out_down out_up   gnd_tx   gnd_tx  sg13_hv_nmos w=6u    l=0.6u  ng=1

* reset
XMru    x_up     eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMrd    x_down   eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMqu    out_up   eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMqd    out_down eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Decision
* ----------------------------------------------------------------------------

* latch outputs buffered, so that the held decision can't load one side
XMsP    set_n    out_up   vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMsN    set_n    out_up   gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMcP    clear_n  out_down vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMcN    clear_n  out_down gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* preset_n low while either bridge PMOS is on, so that a pulse whose
* reverse never reaches the bridge, and so gives no strobe, leaves the
* decision in the drive direction, which is then the current's sense
XMpP1   pulse    gp1      vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMpP2   pulse    gp2      vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMpN1   pulse    gp1      p_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMpN2   p_1      gp2      gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMpiP   preset_n pulse    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMpiN   preset_n pulse    gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* held = not (set_n and held_n and preset_n), held_n = not (clear_n and held)
XMaP1   held     set_n    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMaP2   held     held_n   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMaP3   held     preset_n vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMaN1   held     set_n    a_n      gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1
XMaN2   a_n      held_n   a_m      gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1
XMaN3   a_m      preset_n gnd_tx   gnd_tx  sg13_hv_nmos w=3u    l=0.45u ng=1
XMbP1   held_n   clear_n  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMbP2   held_n   held     vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMbN1   held_n   clear_n  b_n      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMbN2   b_n      held     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* output on VDD_CORE
XMoP    residual held_n   vdd_core vdd_core sg13_hv_pmos w=6u   l=0.4u  ng=1   ; only VDD_CORE of gate drive
XMoN    residual held_n   gnd_tx   gnd_tx   sg13_hv_nmos w=2u   l=0.45u ng=1

.ends tx_residual_sense
