* ----------------------------------------------------------------------------
* tx_code_shift.sp    Delay code from VDD_CORE to VDD_TX
* ----------------------------------------------------------------------------

.subckt tx_code_shift code1_core code0_core code1 code0 vdd_core vdd_tx gnd_tx

* ----------------------------------------------------------------------------
* VDD_CORE detector
* ----------------------------------------------------------------------------
* hold is high while VDD_CORE is below about one threshold. The load is a
* long PMOS, so the detector draws about 2 uA from VDD_TX once VDD_CORE is up.

XMkN    core_n   vdd_core gnd_tx   gnd_tx  sg13_hv_nmos w=4u    l=0.45u ng=1
XMkP    core_n   gnd_tx   vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=20u   ng=1   ; weak load
XMk1P   core_p   core_n   vdd_tx   vdd_tx  sg13_hv_pmos w=1u    l=0.4u  ng=1
XMk1N   core_p   core_n   gnd_tx   gnd_tx  sg13_hv_nmos w=1u    l=0.45u ng=1
XMk2P   hold     core_p   vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMk2N   hold     core_p   gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* ----------------------------------------------------------------------------
* Input complements on VDD_CORE
* ----------------------------------------------------------------------------

XMi1P   code1_cn code1_core vdd_core vdd_core sg13_lv_pmos w=1u  l=0.13u ng=1
XMi1N   code1_cn code1_core gnd_tx   gnd_tx   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMi0P   code0_cn code0_core vdd_core vdd_core sg13_lv_pmos w=1u  l=0.13u ng=1
XMi0N   code0_cn code0_core gnd_tx   gnd_tx   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* Each input NMOS sees only VDD_CORE on its gate, so it must overcome the
* cross-coupled PMOS at the lowest VDD_CORE and the slow corner.

* code1, held low
XMa1P   s1_n     s1_p     vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=2u    ng=1   ; weak against the input NMOS
XMb1P   s1_p     s1_n     vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=2u    ng=1
XMa1N   s1_n     code1_core gnd_tx gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMb1N   s1_p     code1_cn gnd_tx   gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMh1N   s1_p     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMo1P   code1    s1_n     vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMo1N   code1    s1_n     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

* code0, held high
XMa0P   s0_n     s0_p     vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=2u    ng=1
XMb0P   s0_p     s0_n     vdd_tx   vdd_tx  sg13_hv_pmos w=0.5u  l=2u    ng=1
XMa0N   s0_n     code0_core gnd_tx gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMb0N   s0_p     code0_cn gnd_tx   gnd_tx  sg13_hv_nmos w=10u   l=0.45u ng=1
XMh0N   s0_n     hold     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1
XMo0P   code0    s0_n     vdd_tx   vdd_tx  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMo0N   code0    s0_n     gnd_tx   gnd_tx  sg13_hv_nmos w=2u    l=0.45u ng=1

.ends tx_code_shift
