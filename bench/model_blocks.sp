model block bench: isolated channel edges and the Schmitt thresholds
* ----------------------------------------------------------------------------
* model_blocks.sp    Block waveforms for the channel model fit
* ----------------------------------------------------------------------------

.include channel.sp

.include supplies.sp
Vground     gnd_tx 0       0

* ============================================================================
* Isolated edges
* ============================================================================
* One rising and one falling IN edge, 30 ns apart, so each lobe, its counter
* lobe and the high-pass tail have settled before the next.

Vpattern    pattern gnd_tx  PWL(0 0 300n 0 300.1n {vdd_tx} 330n {vdd_tx} 330.1n 0)
Rsource     pattern in      200

* code 01
Xchannel    in gnd_tx vdd_tx out vdd_tx gnd_tx vdd 0      channel

* ============================================================================
* Threshold core
* ============================================================================
* E is driven from its own V_mid through 100 Ohm, in a ramp up and then down,
* each from rest. A copy of R_hp driven at 2 V_mid - E returns the ramp's
* current, which would otherwise lift V_mid.

Vpor        por_n   0       PWL(0 0 60n 0 60.1n {vdd})
Xthreshold  0 0 por_n out_threshold vdd 0               rx_core
Cthreshold  out_threshold 0  20f
Bramp       ramp    0       V = v(xthreshold.xfrontend_mid) + v(offset)
Voffset     offset  0       PWL(0 0 240n 0 250n 0.16 252n 0 270n 0 280n -0.16 282n 0)
Rramp       ramp    xthreshold.e  100
Breturn     return  0       V = 2 * v(xthreshold.xfrontend_mid) - v(xthreshold.e)
XRreturn    return  xthreshold.xfrontend_mid  0  rppd  w=0.5u  l=25u

* The threshold core's ramp stopped with a time step too small at reltol
* 5e-4 on the extracted core of the stronger timer detector.
.option reltol=1e-4

.control
save v(in) v(vdd) v(out) i(v.xchannel.vsense)
+    v(xchannel.xrx.xcore.e) v(xchannel.xrx.xcore.xfrontend_mid)
+    v(xchannel.xrx.xcore.fire_h_n) v(xchannel.xrx.xcore.fire_l_n)
+    v(xchannel.xrx.xcore.blank_h) v(xchannel.xrx.xcore.blank_l)
+    v(xthreshold.e) v(xthreshold.xfrontend_mid) v(xthreshold.fire_h_n) v(xthreshold.fire_l_n)
tran 1n 345n 0 0.5n

let data_in = v(in)
let coil = i(v.xchannel.vsense)
let e_node = v(xchannel.xrx.xcore.e)
let mid = v(xchannel.xrx.xcore.xfrontend_mid)
let fire_h_n = v(xchannel.xrx.xcore.fire_h_n)
let fire_l_n = v(xchannel.xrx.xcore.fire_l_n)
let blank_h = v(xchannel.xrx.xcore.blank_h)
let blank_l = v(xchannel.xrx.xcore.blank_l)
let data_out = v(out)
let supply = v(vdd)
let ramp_e = v(xthreshold.e)
let ramp_mid = v(xthreshold.xfrontend_mid)
let ramp_fire_h_n = v(xthreshold.fire_h_n)
let ramp_fire_l_n = v(xthreshold.fire_l_n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata blocks.dat data_in coil e_node mid fire_h_n fire_l_n blank_h blank_l data_out supply ramp_e ramp_mid ramp_fire_h_n ramp_fire_l_n
rusage time
.endc

.end
