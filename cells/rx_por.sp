* ----------------------------------------------------------------------------
* rx_por.sp    Receiver power-on reset
* ----------------------------------------------------------------------------

.subckt rx_por por_n vdd gnd

* supply level
* ok rises once VDD exceeds the PMOS diode drop plus the NMOS threshold,
* 0.6 to 0.9 V over the corners. Below that the receiver can come up fired,
* so the timer only starts from there.
XMlev_p    sense   sense   vdd    vdd  sg13_lv_pmos w=1u    l=3u    ng=1  ; long diode, strong inversion at 1 uA
XRlev      sense   gnd     gnd    rhigh w=0.5u l=300u                      ; 0.8 MOhm, about 1 uA
XMlev_n    low     sense   gnd    gnd  sg13_lv_nmos w=1u    l=1u    ng=1  ; detector
XMlev_ld   low     gnd     vdd    vdd  sg13_lv_pmos w=0.5u  l=10u   ng=1  ; weak load, about 1 uA
XClow      vdd     low     cap_cmim w=4u   l=4u                           ; low follows VDD before the load conducts
XMok_p     ok      low     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMok_n     ok      low     gnd    gnd  sg13_lv_nmos w=1u    l=0.13u ng=1

* RC timer
XRdelay    ok      timer   gnd    rppd w=0.5u  l=220u  ; 120 kOhm, release 120 to 220 ns after a fast ramp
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
