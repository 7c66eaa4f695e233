* ----------------------------------------------------------------------------
* rx_por.sp    Receiver power-on reset
* ----------------------------------------------------------------------------

.subckt rx_por por_n vdd gnd

* RC timer
XRdelay    vdd     timer   gnd    rppd w=0.5u  l=320u  ; 170 kOhm, tau 200 ns with Cdelay
XCdelay    timer   gnd     cap_cmim w=28u  l=28u  ; 1.2 pF
XMdump     timer   vdd     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; empties the timer when vdd falls

* Schmitt trigger
* Long channels keep the crowbar current to a few uA while timer crosses
* slowly.
XMsp_a     trip    timer   sp_1   vdd  sg13_lv_pmos w=1u    l=1u    ng=1  ; crowbar limit
XMsp_b     sp_1    timer   vdd    vdd  sg13_lv_pmos w=1u    l=1u    ng=1  ; crowbar limit
XMsp_f     sp_1    trip    gnd    vdd  sg13_lv_pmos w=0.5u  l=1u    ng=1  ; hysteresis
XMsn_a     trip    timer   sn_1   gnd  sg13_lv_nmos w=0.5u  l=1u    ng=1  ; crowbar limit
XMsn_b     sn_1    timer   gnd    gnd  sg13_lv_nmos w=0.5u  l=1u    ng=1  ; crowbar limit
XMsn_f     sn_1    trip    vdd    gnd  sg13_lv_nmos w=0.5u  l=1u    ng=1  ; hysteresis

* output stage
* The two capacitors hold trip at vdd and por_n at gnd while the supply is
* still below the MOS thresholds.
XCtrip     trip    vdd     cap_cmim w=4u   l=4u  ; 24 fF to vdd
XMout_p    por_n   trip    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  ; drives two stretchers and the latch
XMout_n    por_n   trip    gnd    gnd  sg13_lv_nmos w=1u    l=0.13u ng=1  ; strong low from the start
XCout      por_n   gnd     cap_cmim w=4u   l=4u  ; 24 fF to gnd

.ends rx_por
