* ----------------------------------------------------------------------------
* tx_por.sp       Power-on hold for the bridge
* ----------------------------------------------------------------------------

.subckt tx_por hold vdd_tx gnd_tx

* ramp timer, about 40 ns at typical
XR1     vdd_tx     timer      gnd_tx  rppd         w=1u    l=60u                 ; 16 kOhm, 30 ns with XC1
XC1     timer      gnd_tx     cap_cmim     w=35u   l=35u                 ; 1.8 pF

* threshold raised by the NMOS stack so hold waits for most of VDD_TX
XMAP    det        timer      vdd_tx     vdd_tx  sg13_hv_pmos w=1u     l=2u    ng=1  ; weak, long, no static path
XMANa   det        timer      det_a      gnd_tx  sg13_hv_nmos w=2u     l=0.45u ng=1  ; stack raises the trip point
XMANb   det_a      timer      gnd_tx     gnd_tx  sg13_hv_nmos w=2u     l=0.45u ng=1

* output buffer
XMBP    det_n      det        vdd_tx     vdd_tx  sg13_hv_pmos w=2.5u   l=0.4u  ng=1
XMBN    det_n      det        gnd_tx     gnd_tx  sg13_hv_nmos w=1u     l=0.45u ng=1
XMCP    hold       det_n      vdd_tx     vdd_tx  sg13_hv_pmos w=5u     l=0.4u  ng=1  ; drives the driver's hold gates
XMCN    hold       det_n      gnd_tx     gnd_tx  sg13_hv_nmos w=2u     l=0.45u ng=1

.ends tx_por
