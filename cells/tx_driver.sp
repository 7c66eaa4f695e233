* ----------------------------------------------------------------------------
* tx_driver.sp    H-bridge with its phase logic and gate tapers
* ----------------------------------------------------------------------------

.subckt tx_driver drive_p drive_n rev_p rev_n hold t1 t2 gp1 gp2 vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* Phase logic
* ----------------------------------------------------------------------------
* A rising edge turns on P1 and N2 for T_A (drive), then P2 and N1 for T_B
* (reverse), and leaves N1 and the freewheel switch of t2 on. A falling
* edge mirrors it. A low-side switch is on while the other leg's PMOS is on
* or while it carries the freewheel current, never with its own leg's PMOS.

* hold
XMhP    hold_n   hold     vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMhN    hold_n   hold     gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1

* p1_n = not ((drive_p + rev_n) and hold_n)
XMa1P1  a1_p     drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMa1P2  p1_n     rev_n    a1_p     vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMa1P3  p1_n     hold_n   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMa1N1  p1_n     drive_p  a1_n     gnd_tx  sg13_hv_nmos w=20u   l=0.45u ng=1   ; first stage of the drive path
XMa1N2  p1_n     rev_n    a1_n     gnd_tx  sg13_hv_nmos w=20u   l=0.45u ng=1
XMa1N3  a1_n     hold_n   gnd_tx   gnd_tx  sg13_hv_nmos w=24u   l=0.45u ng=1

* p2_n = not ((drive_n + rev_p) and hold_n)
XMa2P1  a2_p     drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMa2P2  p2_n     rev_p    a2_p     vdd_tx  sg13_hv_pmos w=16u   l=0.4u  ng=1
XMa2P3  p2_n     hold_n   vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMa2N1  p2_n     drive_n  a2_n     gnd_tx  sg13_hv_nmos w=20u   l=0.45u ng=1
XMa2N2  p2_n     rev_p    a2_n     gnd_tx  sg13_hv_nmos w=20u   l=0.45u ng=1
XMa2N3  a2_n     hold_n   gnd_tx   gnd_tx  sg13_hv_nmos w=24u   l=0.45u ng=1

* polarity state, set by drive_p and cleared by drive_n or hold
* The set and clear inputs are delayed, so that the state changes only after
* the second taper stage of the driving PMOS has taken over the low side.
XMsdP1  sd_p1    drive_p  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMsdN1  sd_p1    drive_p  gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMsdP2  sd_p     sd_p1    vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMsdN2  sd_p     sd_p1    gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsdP3  sd_n1    drive_n  vdd_tx   vdd_tx  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMsdN3  sd_n1    drive_n  gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMsdP4  sd_n     sd_n1    vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMsdN4  sd_n     sd_n1    gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsaP1  sa_p     s        vdd_tx   vdd_tx  sg13_hv_pmos w=20u   l=0.4u  ng=1
XMsaP2  s_n      sd_p     sa_p     vdd_tx  sg13_hv_pmos w=20u   l=0.4u  ng=1
XMsaN1  s_n      s        gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsaN2  s_n      sd_p     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsbP1  sb_p1    s_n      vdd_tx   vdd_tx  sg13_hv_pmos w=20u   l=0.4u  ng=1   ; state settles within T_A at slow
XMsbP2  sb_p2    sd_n     sb_p1    vdd_tx  sg13_hv_pmos w=20u   l=0.4u  ng=1
XMsbP3  s        hold     sb_p2    vdd_tx  sg13_hv_pmos w=20u   l=0.4u  ng=1
XMsbN1  s        s_n      gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsbN2  s        sd_n     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMsbN3  s        hold     gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1

* st = s + hold, st_n = not s + hold
XMscP1  st       s_n      vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMscP2  st       hold_n   vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMscN1  st       s_n      sc_1     gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMscN2  sc_1     hold_n   gnd_tx   gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMscP3  st_n     s        vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMscP4  st_n     hold_n   vdd_tx   vdd_tx  sg13_hv_pmos w=12u   l=0.4u  ng=1
XMscN3  st_n     s        sc_2     gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMscN4  sc_2     hold_n   gnd_tx   gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1

* n1_on = not (p1 + p2_2 and st_n)
XMb1P1  b1_p     p1       vdd_tx   vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb1P2  n1_on    p2_2     b1_p     vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb1P3  n1_on    st_n     b1_p     vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb1N1  n1_on    p1       gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XMb1N2  n1_on    p2_2     b1_n     gnd_tx  sg13_hv_nmos w=16u   l=0.45u ng=1
XMb1N3  b1_n     st_n     gnd_tx   gnd_tx  sg13_hv_nmos w=16u   l=0.45u ng=1

* n2_on = not (p2 + p1_2 and st)
XMb2P1  b2_p     p2       vdd_tx   vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb2P2  n2_on    p1_2     b2_p     vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb2P3  n2_on    st       b2_p     vdd_tx  sg13_hv_pmos w=60u   l=0.4u  ng=2
XMb2N1  n2_on    p2       gnd_tx   gnd_tx  sg13_hv_nmos w=8u    l=0.45u ng=1
XMb2N2  n2_on    p1_2     b2_n     gnd_tx  sg13_hv_nmos w=16u   l=0.45u ng=1
XMb2N3  b2_n     st       gnd_tx   gnd_tx  sg13_hv_nmos w=16u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* Gate tapers
* ----------------------------------------------------------------------------
* Fan-out near 3.5 a stage onto 7 pF of P gate and 2.8 pF of N gate. The
* low-side branches start one stage after the P ones and are sized to turn
* off faster than they turn on, so a low side lets go before the PMOS of its
* leg conducts and takes over only as that PMOS turns off.

* P1
XMt1aP  p1       p1_n     vdd_tx   vdd_tx  sg13_hv_pmos w=64u   l=0.4u  ng=2
XMt1aN  p1       p1_n     gnd_tx   gnd_tx  sg13_hv_nmos w=32u   l=0.45u ng=1
XMt1bP  p1_2     p1       vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=3
XMt1bN  p1_2     p1       gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=1
XMt1cP  p1_3     p1_2     vdd_tx   vdd_tx  sg13_hv_pmos w=360u  l=0.4u  ng=9
XMt1cN  p1_3     p1_2     gnd_tx   gnd_tx  sg13_hv_nmos w=140u  l=0.45u ng=4
XMt1dP  gp1      p1_3     vdd_tx   vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30  ; P1 off through the Miller plateau
XMt1dN  gp1      p1_3     gnd_tx   gnd_tx  sg13_hv_nmos w=480u  l=0.45u ng=12  ; 7 pF down in about 0.1 ns

* P2
XMt2aP  p2       p2_n     vdd_tx   vdd_tx  sg13_hv_pmos w=64u   l=0.4u  ng=2
XMt2aN  p2       p2_n     gnd_tx   gnd_tx  sg13_hv_nmos w=32u   l=0.45u ng=1
XMt2bP  p2_2     p2       vdd_tx   vdd_tx  sg13_hv_pmos w=120u  l=0.4u  ng=3
XMt2bN  p2_2     p2       gnd_tx   gnd_tx  sg13_hv_nmos w=48u   l=0.45u ng=1
XMt2cP  p2_3     p2_2     vdd_tx   vdd_tx  sg13_hv_pmos w=360u  l=0.4u  ng=9
XMt2cN  p2_3     p2_2     gnd_tx   gnd_tx  sg13_hv_nmos w=140u  l=0.45u ng=4
XMt2dP  gp2      p2_3     vdd_tx   vdd_tx  sg13_hv_pmos w=1200u l=0.4u  ng=30
XMt2dN  gp2      p2_3     gnd_tx   gnd_tx  sg13_hv_nmos w=480u  l=0.45u ng=12

* N1
XMu1aP  n1_1     n1_on    vdd_tx   vdd_tx  sg13_hv_pmos w=90u   l=0.4u  ng=3
XMu1aN  n1_1     n1_on    gnd_tx   gnd_tx  sg13_hv_nmos w=90u   l=0.45u ng=3
XMu1bP  gn1      n1_1     vdd_tx   vdd_tx  sg13_hv_pmos w=400u  l=0.4u  ng=10
XMu1bN  gn1      n1_1     gnd_tx   gnd_tx  sg13_hv_nmos w=240u  l=0.45u ng=6   ; N1 off before P1 conducts

* N2
XMu2aP  n2_1     n2_on    vdd_tx   vdd_tx  sg13_hv_pmos w=90u   l=0.4u  ng=3
XMu2aN  n2_1     n2_on    gnd_tx   gnd_tx  sg13_hv_nmos w=90u   l=0.45u ng=3
XMu2bP  gn2      n2_1     vdd_tx   vdd_tx  sg13_hv_pmos w=400u  l=0.4u  ng=10
XMu2bN  gn2      n2_1     gnd_tx   gnd_tx  sg13_hv_nmos w=240u  l=0.45u ng=6

* freewheel switches
* A freewheel switch is on while its leg's PMOS is off, except after an edge
* whose freewheel current flows through that leg's low side. Its branch
* starts at the second P stage, so it turns on as the PMOS turns off.

* f1_1 = not (p1_2 and st_n)
XMv1aP1 f1_1     p1_2     vdd_tx   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=1
XMv1aP2 f1_1     st_n     vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMv1aN1 f1_1     p1_2     fa1      gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=1
XMv1aN2 fa1      st_n     gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=1
XMv1bP  gf1      f1_1     vdd_tx   vdd_tx  sg13_hv_pmos w=160u  l=0.4u  ng=4
XMv1bN  gf1      f1_1     gnd_tx   gnd_tx  sg13_hv_nmos w=100u  l=0.45u ng=3

* f2_1 = not (p2_2 and st)
XMv2aP1 f2_1     p2_2     vdd_tx   vdd_tx  sg13_hv_pmos w=40u   l=0.4u  ng=1
XMv2aP2 f2_1     st       vdd_tx   vdd_tx  sg13_hv_pmos w=8u    l=0.4u  ng=1
XMv2aN1 f2_1     p2_2     fa2      gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=1
XMv2aN2 fa2      st       gnd_tx   gnd_tx  sg13_hv_nmos w=40u   l=0.45u ng=1
XMv2bP  gf2      f2_1     vdd_tx   vdd_tx  sg13_hv_pmos w=160u  l=0.4u  ng=4
XMv2bN  gf2      f2_1     gnd_tx   gnd_tx  sg13_hv_nmos w=100u  l=0.45u ng=3

* ----------------------------------------------------------------------------
* Bridge
* ----------------------------------------------------------------------------
* Each switch is sized for about 0.5 V at the 0.24 A peak at the slow
* corner, so t1 and t2 stay inside the drain junction clamps.

XMP1    t1       gp1      vdd_tx   vdd_tx  sg13_hv_pmos w=4000u l=0.4u  ng=40  ; 1.3 Ohm at typical, 2.2 Ohm at slow
XMN1    t1       gn1      gnd_tx   gnd_tx  sg13_hv_nmos w=1200u l=0.45u ng=12  ; 1.3 Ohm at typical, 2.2 Ohm at slow
XMP2    t2       gp2      vdd_tx   vdd_tx  sg13_hv_pmos w=4000u l=0.4u  ng=40
XMN2    t2       gn2      gnd_tx   gnd_tx  sg13_hv_nmos w=1200u l=0.45u ng=12

* freewheel
* The resistor sits at the positive coil end, which then rises by the
* current left times Rfw and stays above ground. Rfw is lower than the
* 25 to 30 Ohm of the plan because the reverse PMOS returns about 12 pC of
* gate charge into its drain as it turns off, and a larger Rfw holds that
* node near VDD_TX long enough to drive the coil current past zero.
XRfw1   t1       fw1      gnd_tx   rppd    w=60u   l=1.5u                      ; 6.5 Ohm, 12 Ohm with the switch
XMfw1   fw1      gf1      gnd_tx   gnd_tx  sg13_hv_nmos w=250u  l=0.45u ng=5   ; 6 Ohm, stays linear at the current left
XRfw2   t2       fw2      gnd_tx   rppd    w=60u   l=1.5u
XMfw2   fw2      gf2      gnd_tx   gnd_tx  sg13_hv_nmos w=250u  l=0.45u ng=5

* wire
Cw_gp1  gp1      gnd_tx   60f
Cw_gp2  gp2      gnd_tx   60f
Cw_gn1  gn1      gnd_tx   30f
Cw_gn2  gn2      gnd_tx   30f
Cw_s    s        gnd_tx   3f
Cw_sn   s_n      gnd_tx   3f
Cw_t1   t1       gnd_tx   100f
Cw_t2   t2       gnd_tx   100f

.ends tx_driver
