* ----------------------------------------------------------------------------
* tx_residual_sense.sp    Sign of the coil current after the reverse
* ----------------------------------------------------------------------------

.subckt tx_residual_sense sense rev residual vdd_core vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* The latch evaluates from the end of rev for about 3 ns and is reset
* otherwise. The window is closed again so that a later swing of the sensed
* node can't upset the latch while it still drives the output latch.

XMvP    rev_n    rev      vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMvN    rev_n    rev      gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* rev stretched by the window
XMwP    window_n rev      vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=3u    ng=1   ; slow release sets the window
XMwN    window_n rev      gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XCw     window_n gnd_tx   cap_cmim w=3.2u  l=3.2u                              ; 15 fF
XMxP    stretch  window_n vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMxN    stretch  window_n gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* eval_n = not (stretch and rev_n)
XMeP1   eval_n   stretch  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMeP2   eval_n   rev_n    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMeN1   eval_n   stretch  e_1      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMeN2   e_1      rev_n    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* PMOS input, so the pair conducts with both gates near gnd_tx. The side
* whose gate is lower charges its node first, so out_s wins when the sensed
* node is below gnd_tx.

XMt     com      eval_n   vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMis    x_s      sense    com      vdd_tx  sg13_hv_pmos w=16u   l=1u    ng=2   ; long for offset
XMir    x_r      gnd_tx   com      vdd_tx  sg13_hv_pmos w=16u   l=1u    ng=2
XMls    out_s    out_r    x_s      vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMlr    out_r    out_s    x_r      vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMks    out_s    out_r    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMkr    out_r    out_s    gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* reset
XMrs    x_s      eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMrr    x_r      eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMqs    out_s    eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMqr    out_r    eval_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Decision
* ----------------------------------------------------------------------------

* latch outputs buffered, so that the held decision can't load one side
XMsP    set_n    out_s    vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMsN    set_n    out_s    gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMcP    clear_n  out_r    vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMcN    clear_n  out_r    gnd_tx   gnd_tx  sg13_hv_nmos w=0.5u  l=0.45u ng=1

* held = not (set_n and held_n), held_n = not (clear_n and held)
XMaP1   held     set_n    vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMaP2   held     held_n   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMaN1   held     set_n    a_n      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMaN2   a_n      held_n   gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMbP1   held_n   clear_n  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMbP2   held_n   held     vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMbN1   held_n   clear_n  b_n      gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMbN2   b_n      held     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* output on VDD_CORE
XMoP    residual held_n   vdd_core vdd_core sg13_hv_pmos w=6u   l=0.4u  ng=1   ; only VDD_CORE of gate drive
XMoN    residual held_n   gnd_tx   gnd_tx   sg13_hv_nmos w=2u   l=0.45u ng=1

.ends tx_residual_sense
