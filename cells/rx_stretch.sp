* ----------------------------------------------------------------------------
* rx_stretch.sp    Non-retriggerable blanking pulse stretcher
* ----------------------------------------------------------------------------

.subckt rx_stretch fire_n por_n blank blank_n vdd gnd l_time=11.8u

* l_time is the timer resistor's length, which sets W_b. The core gives
* ST_H's stretcher a longer one (rx_core).

* state gate, state = nand(fire_n, run_n, por_n)
* The hold loop closes through this lightly loaded gate and not through the
* blank net, so a fire pulse of two light stage delays is caught.
XMst_pf    state   fire_n  vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  ; light load, fast
XMst_pr    state   run_n   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; holds state
XMst_pp    state   por_n   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; reset level only
XMst_nr    state   run_n   st_1   gnd  sg13_lv_nmos w=0.7u  l=0.13u ng=1  ; 3-stack, not timing critical
XMst_nf    st_1    fire_n  st_2   gnd  sg13_lv_nmos w=0.7u  l=0.13u ng=1  ; same as stack partner
XMst_np    st_2    por_n   gnd    gnd  sg13_lv_nmos w=0.7u  l=0.13u ng=1  ; same as stack partner

* hold loop, run_n = nand(state, done_n)
XMrun_ps   run_n   state   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; minimum, light load
XMrun_pd   run_n   done_n  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; minimum, light load
XMrun_ns   run_n   state   run_1  gnd  sg13_lv_nmos w=2u    l=0.13u ng=1  ; fast fall closes the loop
XMrun_nd   run_1   done_n  gnd    gnd  sg13_lv_nmos w=2u    l=0.13u ng=1  ; same as stack partner

* output gate, blank = not(fire_n and por_n and (run_n or done))
* done ends the pulse directly, one stage ahead of run_n. por_n low holds
* blank high and blank_n low.
XMout_pf   blank   fire_n  vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  ; onset edge into 20 fF
XMout_pp   blank   por_n   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; reset level only
XMout_pr   blank   run_n   out_p  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; holds blank
XMout_pd   out_p   done    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; same as stack partner
XMout_nd   blank   done    out_1  gnd  sg13_lv_nmos w=4u    l=0.13u ng=4  ; end edge, 3-stack
XMout_nr   blank   run_n   out_1  gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; static level only
XMout_nf   out_1   fire_n  out_2  gnd  sg13_lv_nmos w=4u    l=0.13u ng=4  ; same as XMout_nd
XMout_np   out_2   por_n   gnd    gnd  sg13_lv_nmos w=4u    l=0.13u ng=4  ; same as XMout_nd
XMinv_p    blank_n blank   vdd    vdd  sg13_lv_pmos w=5u    l=0.13u ng=2  ; holds and wire
XMinv_n    blank_n blank   gnd    gnd  sg13_lv_nmos w=3u    l=0.13u ng=2  ; holds and wire

* RC timer
* Ctime is kept charged at rest and runs down through Rtime into blank_n, so
* the timer draws no current at rest. It refills only once state has fallen,
* so done stays high until the hold loop has let go.
* Ctime is the gate of a PMOS and not a cap_cmim, whose wcs and bcs values
* would spread W_b by 1.5 together with rppd. The gate capacitance moves the
* other way with the oxide, and it sets in only once ramp is a PMOS
* threshold below vdd, which is later with slow transistors when cold, so
* W_b there gains less than at the fast corners.
XMfill     ramp    state   vdd    vdd  sg13_lv_pmos w=3u    l=0.13u ng=2  ; refills the timer within 0.3 ns
XRtime     blank_n ramp    gnd    rppd w=1u    l={l_time} ; 3.1 kOhm at 11.8 um, W_b near 1.0 ns at typical when extracted
XCtime     vdd     ramp    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=8  ; about 300 fF once inverted, in the PMOS row's n-well

* threshold detector
* The first inverter reads the falling ramp near 0.4 vdd. It is wide because
* at 1.08 V with slow transistors when cold a small one has so little
* current near its trip point that the ramp ran on to 0.30 vdd before
* ramp_n switched, which spread W_b too far for a blanking that covers the
* tail with fast transistors when hot and still ends before the next lobe
* at slow_cold. XMkick makes the crossing regenerative.
XMdet_p    ramp_n  ramp    vdd    vdd  sg13_lv_pmos w=8u    l=0.13u ng=4  ; trip point near 0.4 vdd
XMdet_n    ramp_n  ramp    gnd    gnd  sg13_lv_nmos w=24u   l=0.13u ng=12 ; trip point near 0.4 vdd
XMdone_np  done_n  ramp_n  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; low trip point
XMdone_nn  done_n  ramp_n  gnd    gnd  sg13_lv_nmos w=3u    l=0.13u ng=2  ; low trip point
XMkick     ramp_n  done_n  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; regenerates ramp_n, loses to XMdet_n
XMdone_p   done    done_n  vdd    vdd  sg13_lv_pmos w=3u    l=0.13u ng=2  ; drives the end of blank
XMdone_n   done    done_n  gnd    gnd  sg13_lv_nmos w=2u    l=0.13u ng=1  ; drives the end of blank

.ends rx_stretch
