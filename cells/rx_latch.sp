* ----------------------------------------------------------------------------
* rx_latch.sp    Output SR latch and buffer
* ----------------------------------------------------------------------------

.subckt rx_latch set_n reset_n por_n out vdd gnd

* reset level
XMpor_p    por    por_n   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; static, minimum
XMpor_n    por    por_n   gnd    gnd  sg13_lv_nmos w=0.5u  l=0.13u ng=1  ; static, minimum

* latch, q = nand(set_n, qb), qb = nand(reset_n, q)
* The reset pull-down on q overrides only the weak qb feedback PMOS, which
* keeps both NAND stacks at two devices for a fast capture.
XMq_ps     q      set_n   vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  ; set edge, one stage
XMq_pq     q      qb      vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; holds q, loses to XMq_np
XMq_ns     q      set_n   q_1    gnd  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; 2-stack, reset edge of q
XMq_nq     q_1    qb      gnd    gnd  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; same as stack partner
XMq_np     q      por     gnd    gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; twice XMq_pq
XMqb_pr    qb     reset_n vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  ; reset edge, one stage
XMqb_pq    qb     q       vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; holds qb only
XMqb_nq    qb     q       qb_1   gnd  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; 2-stack, closes the set loop
XMqb_nr    qb_1   reset_n gnd    gnd  sg13_lv_nmos w=1.5u  l=0.13u ng=1  ; same as stack partner

* output gate, out_n = nand(q, por_n)
* por_n forces out low even if set_n is low while the reset is asserted. The
* NMOS stack is kept slow so that the set edge waits about as long as a reset,
* which reaches q one stage later.
XMbuf_pq   out_n  q       vdd    vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  ; fast reset edge
XMbuf_pp   out_n  por_n   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  ; reset level only
XMbuf_nq   out_n  q       buf_1  gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; slowed set edge
XMbuf_np   buf_1  por_n   gnd    gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; same as stack partner

* output driver
XMdrv_p    out    out_n   vdd    vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  ; 30 fF load, edges near 40 ps
XMdrv_n    out    out_n   gnd    gnd  sg13_lv_nmos w=3u    l=0.13u ng=2  ; rise and fall matched

.ends rx_latch
