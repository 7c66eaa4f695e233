* ----------------------------------------------------------------------------
* tx_driver.sp    H-bridge coil driver with predrivers and freewheel
* ----------------------------------------------------------------------------
* Phases of a rising edge: drive (P1 and N2 on), reverse (P2 and N1 on,
* from the end of drive_p until rev_p falls), freewheel (N1 on, t2 to ground
* through Rfw2). A falling edge mirrors it. The state s remembers the last
* drive polarity for the freewheel. The reverse windows are formed before
* the buffer chains, and all four chains are equal and equally loaded, so a
* leg's switches change together. While hold is high only the freewheel
* switches are on.

.subckt tx_driver drive_p drive_n rev_p rev_n hold t1 t2 vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Phase logic
* ----------------------------------------------------------------------------

* input inverters
XMiDrP  dr_in    drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1  ; light load on tx_edge
XMiDrN  dr_in    drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMiDfP  df_in    drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMiDfN  df_in    drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=3.2u  l=0.45u ng=1
XMiVrP  vr_in    rev_p    vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1
XMiVrN  vr_in    rev_p    gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMiVfP  vf_in    rev_n    vdd_tx   vdd_tx  sg13_hv_pmos w=3u    l=0.4u  ng=1
XMiVfN  vf_in    rev_n    gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1

* drive windows, dr_g = drive_p and not hold
XMgDrP1 dr_p1    dr_in    vdd_tx   vdd_tx  sg13_hv_pmos w=18u   l=0.4u  ng=1  ; series pair, also drives the state latch
XMgDrP2 dr_g     hold     dr_p1    vdd_tx  sg13_hv_pmos w=18u   l=0.4u  ng=1
XMgDrN1 dr_g     dr_in    gnd_tx   gnd_tx  sg13_hv_nmos w=3.6u  l=0.45u ng=1
XMgDrN2 dr_g     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=3.6u  l=0.45u ng=1
XMgDfP1 df_p1    df_in    vdd_tx   vdd_tx  sg13_hv_pmos w=18u   l=0.4u  ng=1
XMgDfP2 df_g     hold     df_p1    vdd_tx  sg13_hv_pmos w=18u   l=0.4u  ng=1
XMgDfN1 df_g     df_in    gnd_tx   gnd_tx  sg13_hv_nmos w=3.6u  l=0.45u ng=1
XMgDfN2 df_g     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=3.6u  l=0.45u ng=1

* reverse windows, wr_g = rev_p and not drive_p and not hold
XMgWrP1 wr_p1    vr_in    vdd_tx   vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1  ; three in series
XMgWrP2 wr_p2    drive_p  wr_p1    vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1
XMgWrP3 wr_g     hold     wr_p2    vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1
XMgWrN1 wr_g     vr_in    gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMgWrN2 wr_g     drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMgWrN3 wr_g     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMgWfP1 wf_p1    vf_in    vdd_tx   vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1
XMgWfP2 wf_p2    drive_n  wf_p1    vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1
XMgWfP3 wf_g     hold     wf_p2    vdd_tx  sg13_hv_pmos w=9u    l=0.4u  ng=1
XMgWfN1 wf_g     vf_in    gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMgWfN2 wf_g     drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1
XMgWfN3 wf_g     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=1.2u  l=0.45u ng=1

* ----------------------------------------------------------------------------
* Polarity state
* ----------------------------------------------------------------------------

* NOR latch, set by a rising-edge drive, reset by a falling-edge drive
* and by hold, so the bridge starts as after a falling edge with IN low
XMsP1   s_p1     df_g     vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1  ; settles within the drive phase
XMsP2   s_p2     hold     s_p1     vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMsP3   s        ns       s_p2     vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMsN1   s        df_g     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsN2   s        ns       gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsN3   s        hold     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMnsP1  ns_p1    dr_g     vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMnsP2  ns       s        ns_p1    vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMnsN1  ns       dr_g     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMnsN2  ns       s        gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* state gated by hold, s_g = s and not hold, ns_g = not s and not hold
XMsgP1  sg_p1    ns       vdd_tx   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2  ; drives a NOR2 and a freewheel NOR3 input
XMsgP2  s_g      hold     sg_p1    vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2
XMsgN1  s_g      ns       gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XMsgN2  s_g      hold     gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XMnsgP1 nsg_p1   s        vdd_tx   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2
XMnsgP2 ns_g     hold     nsg_p1   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=2
XMnsgN1 ns_g     s        gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XMnsgN2 ns_g     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1

* low-side release, z1 = not (s_g + df_g), z2 = not (ns_g + dr_g)
* Three stages from the gated drive windows, one fewer than the chains, so
* a low-side switch that carries the drive current lets go just before its
* reverse window opens, and the far-end switch is released before a short
* reverse window closes.
XMz1P1  z1_p1    s_g      vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1  ; NOR2, same-polarity pulses wait on it
XMz1P2  z1_n     df_g     z1_p1    vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMz1N1  z1_n     s_g      gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMz1N2  z1_n     df_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMz1bP  z1_b     z1_n     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMz1bN  z1_b     z1_n     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMz1cP  z1       z1_b     vdd_tx   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6  ; 1.1 pF of NOR3 inputs
XMz1cN  z1       z1_b     gnd_tx   gnd_tx  sg13_hv_nmos w=60u   l=0.45u ng=3
XMz2P1  z2_p1    ns_g     vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMz2P2  z2_n     dr_g     z2_p1    vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMz2N1  z2_n     ns_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMz2N2  z2_n     dr_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMz2bP  z2_b     z2_n     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMz2bN  z2_b     z2_n     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMz2cP  z2       z2_b     vdd_tx   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMz2cN  z2       z2_b     gnd_tx   gnd_tx  sg13_hv_nmos w=60u   l=0.45u ng=3

* ----------------------------------------------------------------------------
* Buffer chains
* ----------------------------------------------------------------------------
* Four equal chains, each ending on about 4 pF of last-stage gates with a
* fan-out near 5 a stage.

* dr
XMbDr1P dr_1     dr_g     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMbDr1N dr_1     dr_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMbDr2P dr_2     dr_1     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMbDr2N dr_2     dr_1     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMbDr3P dr_3     dr_2     vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=6
XMbDr3N dr_3     dr_2     gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=3
XMbDr4P dr       dr_3     vdd_tx   vdd_tx  sg13_hv_pmos w=480u  l=0.4u  ng=16
XMbDr4N dr       dr_3     gnd_tx   gnd_tx  sg13_hv_nmos w=190u  l=0.45u ng=8

* df
XMbDf1P df_1     df_g     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMbDf1N df_1     df_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMbDf2P df_2     df_1     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMbDf2N df_2     df_1     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMbDf3P df_3     df_2     vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=6
XMbDf3N df_3     df_2     gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=3
XMbDf4P df       df_3     vdd_tx   vdd_tx  sg13_hv_pmos w=480u  l=0.4u  ng=16
XMbDf4N df       df_3     gnd_tx   gnd_tx  sg13_hv_nmos w=190u  l=0.45u ng=8

* wr
XMbWr1P wr_1     wr_g     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMbWr1N wr_1     wr_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMbWr2P wr_2     wr_1     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMbWr2N wr_2     wr_1     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMbWr3P wr_3     wr_2     vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=6
XMbWr3N wr_3     wr_2     gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=3
XMbWr4P wr       wr_3     vdd_tx   vdd_tx  sg13_hv_pmos w=480u  l=0.4u  ng=16
XMbWr4N wr       wr_3     gnd_tx   gnd_tx  sg13_hv_nmos w=190u  l=0.45u ng=8

* wf
XMbWf1P wf_1     wf_g     vdd_tx   vdd_tx  sg13_hv_pmos w=6u    l=0.4u  ng=1
XMbWf1N wf_1     wf_g     gnd_tx   gnd_tx  sg13_hv_nmos w=2.4u  l=0.45u ng=1
XMbWf2P wf_2     wf_1     vdd_tx   vdd_tx  sg13_hv_pmos w=30u   l=0.4u  ng=2
XMbWf2N wf_2     wf_1     gnd_tx   gnd_tx  sg13_hv_nmos w=12u   l=0.45u ng=1
XMbWf3P wf_3     wf_2     vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=6
XMbWf3N wf_3     wf_2     gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=3
XMbWf4P wf       wf_3     vdd_tx   vdd_tx  sg13_hv_pmos w=480u  l=0.4u  ng=16
XMbWf4N wf       wf_3     gnd_tx   gnd_tx  sg13_hv_nmos w=190u  l=0.45u ng=8

* ----------------------------------------------------------------------------
* Bridge gate drivers
* ----------------------------------------------------------------------------

* P1 on = dr + wf, NOR2
XMp1Na  gp1      dr       gnd_tx   gnd_tx  sg13_hv_nmos w=500u  l=0.45u ng=20 ; 6 pF of P1 gate down in about 0.1 ns
XMp1Nb  gp1      wf       gnd_tx   gnd_tx  sg13_hv_nmos w=300u  l=0.45u ng=12 ; P1 takes the current soon after N1 lets go
XMp1Pa  gp1_p    dr       vdd_tx   vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30 ; series pair, P1 off in about 0.15 ns
XMp1Pb  gp1      wf       gp1_p    vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30

* P2 on = df + wr, NOR2
XMp2Na  gp2      df       gnd_tx   gnd_tx  sg13_hv_nmos w=500u  l=0.45u ng=20 ; as the P1 driver
XMp2Nb  gp2      wr       gnd_tx   gnd_tx  sg13_hv_nmos w=300u  l=0.45u ng=12
XMp2Pa  gp2_p    df       vdd_tx   vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30
XMp2Pb  gp2      wr       gp2_p    vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30

* N1 on = not (dr + wf + z1), NOR3
XMn1Pa  gn1_p1   z1       vdd_tx   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18 ; three in series, N1 on as P1 lets go
XMn1Pb  gn1_p2   wf       gn1_p1   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18
XMn1Pc  gn1      dr       gn1_p2   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18
XMn1Na  gn1      z1       gnd_tx   gnd_tx  sg13_hv_nmos w=150u  l=0.45u ng=6  ; N1 off before P1 conducts
XMn1Nb  gn1      wf       gnd_tx   gnd_tx  sg13_hv_nmos w=300u  l=0.45u ng=12 ; N1 off before P1 on
XMn1Nc  gn1      dr       gnd_tx   gnd_tx  sg13_hv_nmos w=150u  l=0.45u ng=6

* N2 on = not (df + wr + z2), NOR3
XMn2Pa  gn2_p1   z2       vdd_tx   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18 ; as the N1 driver
XMn2Pb  gn2_p2   wr       gn2_p1   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18
XMn2Pc  gn2      df       gn2_p2   vdd_tx  sg13_hv_pmos w=450u  l=0.4u  ng=18
XMn2Na  gn2      z2       gnd_tx   gnd_tx  sg13_hv_nmos w=150u  l=0.45u ng=6
XMn2Nb  gn2      wr       gnd_tx   gnd_tx  sg13_hv_nmos w=300u  l=0.45u ng=12
XMn2Nc  gn2      df       gnd_tx   gnd_tx  sg13_hv_nmos w=150u  l=0.45u ng=6

* Nfw1 on = not (s_g + dr + wf), NOR3
XMf1Pa  gf1_p1   s_g      vdd_tx   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6  ; three in series
XMf1Pb  gf1_p2   wf       gf1_p1   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMf1Pc  gf1      dr       gf1_p2   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMf1Na  gf1      s_g      gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=2  ; Nfw1 off as P1 turns on
XMf1Nb  gf1      wf       gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=2
XMf1Nc  gf1      dr       gnd_tx   gnd_tx  sg13_hv_nmos w=100u  l=0.45u ng=4

* Nfw2 on = not (ns_g + df + wr), NOR3
XMf2Pa  gf2_p1   ns_g     vdd_tx   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMf2Pb  gf2_p2   wr       gf2_p1   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMf2Pc  gf2      df       gf2_p2   vdd_tx  sg13_hv_pmos w=150u  l=0.4u  ng=6
XMf2Na  gf2      ns_g     gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=2
XMf2Nb  gf2      wr       gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=2
XMf2Nc  gf2      df       gnd_tx   gnd_tx  sg13_hv_nmos w=100u  l=0.45u ng=4

* ----------------------------------------------------------------------------
* Bridge
* ----------------------------------------------------------------------------
* Each switch drops less than 0.5 V at the 0.24 A peak at the slow corner,
* so the drains stay inside their junction clamps.

XMP1    t1       gp1      vdd_tx   vdd_tx  sg13_hv_pmos w=4000u l=0.4u  ng=40 ; 1.2 Ohm at typical, 2 Ohm at slow
XMN1    t1       gn1      gnd_tx   gnd_tx  sg13_hv_nmos w=1200u l=0.45u ng=12 ; 1.2 Ohm at typical
XMP2    t2       gp2      vdd_tx   vdd_tx  sg13_hv_pmos w=4000u l=0.4u  ng=40
XMN2    t2       gn2      gnd_tx   gnd_tx  sg13_hv_nmos w=1200u l=0.45u ng=12

* freewheel
* The freewheel resistance sits at the positive end of the coil, so that end
* rises by the residual current times Rfw and never falls below ground.
XRfw1   t1       fw1      gnd_tx   rppd    w=100u  l=6u                       ; 16 Ohm, t1 below VDD_TX + 0.5 V at 0.2 A
XMfw1   fw1      gf1      gnd_tx   gnd_tx  sg13_hv_nmos w=400u  l=0.45u ng=8  ; 3.5 Ohm switch
XRfw2   t2       fw2      gnd_tx   rppd    w=100u  l=6u
XMfw2   fw2      gf2      gnd_tx   gnd_tx  sg13_hv_nmos w=400u  l=0.45u ng=8

* wire
Cw_gp1  gp1      gnd_tx   60f
Cw_gp2  gp2      gnd_tx   60f
Cw_gn1  gn1      gnd_tx   30f
Cw_gn2  gn2      gnd_tx   30f
Cw_t1   t1       gnd_tx   100f
Cw_t2   t2       gnd_tx   100f

.ends tx_driver
