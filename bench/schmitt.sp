schmitt bench: thresholds, rest current and firing delay of the Schmitt pair
* ----------------------------------------------------------------------------
* schmitt.sp    Schmitt pair thresholds, rest current and firing delay
* ----------------------------------------------------------------------------

.include ../cells/rx_frontend.sp
.include ../cells/rx_schmitt.sp
.include ../cells/rx_stretch.sp
.include ../cells/rx_latch.sp
.include coil_pair.sp

* ============================================================================
* Receiver core with the Schmitt pair on its own supply
* ============================================================================
* The same blocks, nets and wire loads as rx_core, so the Schmitt pair sees
* its real stretchers and latch.

.subckt schmitt_core coil_p coil_n por_n out vdd vdd_schmitt gnd

Xfrontend   coil_p coil_n e vdd gnd                                rx_frontend
Xschmitt    e blank_h blank_h_n blank_l blank_l_n fire_h_n fire_l_n vdd_schmitt gnd
+           rx_schmitt
Xstretch_h  fire_h_n por_n blank_h blank_h_n vdd gnd               rx_stretch l_time=13u
Xstretch_l  fire_l_n por_n blank_l blank_l_n vdd gnd               rx_stretch
Xlatch      fire_h_n fire_l_n por_n out vdd gnd                    rx_latch

Cw_e        e          gnd  8f
Cw_fire_h   fire_h_n   gnd  4f
Cw_fire_l   fire_l_n   gnd  4f
Cw_blank_h  blank_h    gnd  6f
Cw_blank_hn blank_h_n  gnd  6f
Cw_blank_l  blank_l    gnd  6f
Cw_blank_ln blank_l_n  gnd  6f
Cw_por      por_n      gnd  4f

.ends schmitt_core

* ============================================================================
* Supplies
* ============================================================================

Vsupply     vdd     0       PWL(0 0 10n {vdd})
Vschmitt    vdd_schmitt 0   PWL(0 0 10n {vdd})
Vpor        por_n   0       PWL(0 0 60n 0 60.1n {vdd})

* ============================================================================
* Threshold core
* ============================================================================
* E is driven from its own V_mid through a low resistance, in a ramp up and
* then down, each from rest. The ramps take 10 ns, short against the 35 ns
* gate coupling of the Schmitts and long against their firing delay. A copy
* of R_hp driven at 2 V_mid - E returns the ramp's current through R_hp,
* which would otherwise lift V_mid.

Xthreshold  0 0 por_n out_threshold vdd vdd_schmitt 0   schmitt_core
Cthreshold  out_threshold 0  20f
Bramp       ramp    0       V = v(xthreshold.xfrontend.mid) + v(offset)
Voffset     offset  0       PWL(0 0 240n 0 250n 0.16 252n 0 270n 0 280n -0.16 282n 0)
Rramp       ramp    xthreshold.e  100
Breturn     return  0       V = 2 * v(xthreshold.xfrontend.mid) - v(xthreshold.e)
XRreturn    return  xthreshold.xfrontend.mid  0  rppd  w=0.5u  l=25u

* ============================================================================
* Lobe core
* ============================================================================
* The transmitter coil current of a slow_cold rising edge, normalised to its
* 185 mA peak, drives the coil pair. It is scaled against the coupling so
* that E sees a lobe of the slow_cold size at every corner. The negative
* copy fires ST_L.

.param lobe_gain = {0.1855 * 0.2 / coupling}

Xlobe       lobe_p lobe_n por_n out_lobe vdd vdd_schmitt 0  schmitt_core
Clobe       out_lobe 0  20f
Xcoil       t1 0 lobe_p lobe_n                    coil_pair
Ghigh       0  t1  shape_high 0  {lobe_gain}
Glow        t1 0   shape_low  0  {lobe_gain}
Vhigh       shape_high 0  PWL(
+ 0.000n -0.000  0.025n -0.000  0.050n -0.001  0.075n -0.003  0.100n -0.005  0.125n -0.010  0.150n -0.016  0.175n -0.022
+ 0.200n -0.023  0.225n -0.015  0.250n +0.006  0.275n +0.044  0.300n +0.096  0.325n +0.155  0.350n +0.222  0.375n +0.292
+ 0.400n +0.361  0.425n +0.427  0.450n +0.492  0.475n +0.554  0.500n +0.614  0.525n +0.672  0.550n +0.729  0.575n +0.784
+ 0.600n +0.837  0.625n +0.888  0.650n +0.935  0.675n +0.976  0.700n +0.999  0.725n +0.994  0.750n +0.965  0.775n +0.927
+ 0.800n +0.885  0.825n +0.840  0.850n +0.788  0.875n +0.726  0.900n +0.651  0.925n +0.569  0.950n +0.481  0.975n +0.388
+ 1.000n +0.295  1.025n +0.204  1.050n +0.117  1.075n +0.035  1.100n -0.044  1.125n -0.118  1.150n -0.184  1.175n -0.235
+ 1.200n -0.269  1.225n -0.286  1.250n -0.289  1.275n -0.282  1.300n -0.268  1.325n -0.249  1.350n -0.228  1.375n -0.206
+ 1.400n -0.184  1.425n -0.162  1.450n -0.143  1.475n -0.124  1.500n -0.108  1.525n -0.093  1.550n -0.080  1.575n -0.069
+ 1.600n -0.060  1.625n -0.050  1.650n -0.044  1.675n -0.037  1.700n -0.032  1.725n -0.027  1.750n -0.023  1.775n -0.020
+ 1.800n -0.017  1.825n -0.014  1.850n -0.012  1.875n -0.010  1.900n -0.009  1.925n -0.007  1.950n -0.006  1.975n -0.005
+ 2.000n -0.004  2.025n -0.004  2.050n -0.003  2.075n -0.003  2.100n -0.002  2.125n -0.002  2.150n -0.002  2.175n -0.001
+ 2.200n -0.001  2.225n -0.001  2.250n -0.001  2.275n -0.001  2.300n -0.001  2.325n -0.000  2.350n -0.000  2.375n -0.000
+ 2.400n -0.000
+ ) td=250n
Vlow        shape_low  0  PWL(
+ 0.000n -0.000  0.025n -0.000  0.050n -0.001  0.075n -0.003  0.100n -0.005  0.125n -0.010  0.150n -0.016  0.175n -0.022
+ 0.200n -0.023  0.225n -0.015  0.250n +0.006  0.275n +0.044  0.300n +0.096  0.325n +0.155  0.350n +0.222  0.375n +0.292
+ 0.400n +0.361  0.425n +0.427  0.450n +0.492  0.475n +0.554  0.500n +0.614  0.525n +0.672  0.550n +0.729  0.575n +0.784
+ 0.600n +0.837  0.625n +0.888  0.650n +0.935  0.675n +0.976  0.700n +0.999  0.725n +0.994  0.750n +0.965  0.775n +0.927
+ 0.800n +0.885  0.825n +0.840  0.850n +0.788  0.875n +0.726  0.900n +0.651  0.925n +0.569  0.950n +0.481  0.975n +0.388
+ 1.000n +0.295  1.025n +0.204  1.050n +0.117  1.075n +0.035  1.100n -0.044  1.125n -0.118  1.150n -0.184  1.175n -0.235
+ 1.200n -0.269  1.225n -0.286  1.250n -0.289  1.275n -0.282  1.300n -0.268  1.325n -0.249  1.350n -0.228  1.375n -0.206
+ 1.400n -0.184  1.425n -0.162  1.450n -0.143  1.475n -0.124  1.500n -0.108  1.525n -0.093  1.550n -0.080  1.575n -0.069
+ 1.600n -0.060  1.625n -0.050  1.650n -0.044  1.675n -0.037  1.700n -0.032  1.725n -0.027  1.750n -0.023  1.775n -0.020
+ 1.800n -0.017  1.825n -0.014  1.850n -0.012  1.875n -0.010  1.900n -0.009  1.925n -0.007  1.950n -0.006  1.975n -0.005
+ 2.000n -0.004  2.025n -0.004  2.050n -0.003  2.075n -0.003  2.100n -0.002  2.125n -0.002  2.150n -0.002  2.175n -0.001
+ 2.200n -0.001  2.225n -0.001  2.250n -0.001  2.275n -0.001  2.300n -0.001  2.325n -0.000  2.350n -0.000  2.375n -0.000
+ 2.400n -0.000
+ ) td=275n

.control
save v(xthreshold.e) v(xthreshold.xfrontend.mid) v(xthreshold.blank_h_n) v(xthreshold.blank_l_n)
+    v(xlobe.e) v(xlobe.xfrontend.mid) v(xlobe.fire_h_n) v(xlobe.fire_l_n) i(vschmitt) v(vdd)
+    v(xlobe.blank_h_n) v(xlobe.blank_l_n)
tran 0.5n 300n 0 0.5n

* thresholds from rest, taken as the stretcher starts
meas tran supply_level find v(vdd) at=239n
let half = supply_level / 2
meas tran t_trip_high when v(xthreshold.blank_h_n)=half fall=1 from=240n
meas tran t_trip_low  when v(xthreshold.blank_l_n)=half fall=1 from=270n
meas tran e_trip_high find v(xthreshold.e)   at=t_trip_high
meas tran e_trip_low  find v(xthreshold.e)   at=t_trip_low
meas tran mid_high    find v(xthreshold.xfrontend.mid) at=t_trip_high
meas tran mid_low     find v(xthreshold.xfrontend.mid) at=t_trip_low
let vt_high_mv = 1000 * (e_trip_high - mid_high)
let vt_low_mv  = 1000 * (mid_low - e_trip_low)
let vt_diff_mv = vt_high_mv - vt_low_mv
print vt_high_mv vt_low_mv vt_diff_mv

* rest current of one Schmitt pair, both cores at rest
meas tran supply_rest avg i(vschmitt) from=225n to=238n
let rest_ua = -1e6 * supply_rest / 2
print rest_ua

* firing delay on the slow_cold lobe
let lobe_e = v(xlobe.e) - v(xlobe.xfrontend.mid)
meas tran lobe_high_peak max lobe_e from=250n to=253n
meas tran lobe_low_peak  min lobe_e from=275n to=278n
let lobe_mv = 1000 * (lobe_high_peak - lobe_low_peak) / 2
print lobe_mv
let level_high = vt_high_mv / 1000
let level_low  = -vt_low_mv / 1000
meas tran t_cross_high when lobe_e=$&level_high rise=1 from=250n
meas tran t_fire_high  when v(xlobe.fire_h_n)=half fall=1 from=250n
meas tran t_cross_low  when lobe_e=$&level_low fall=1 from=275n
meas tran t_fire_low   when v(xlobe.fire_l_n)=half fall=1 from=275n
let delay_high_ns = 1e9 * (t_fire_high - t_cross_high)
let delay_low_ns  = 1e9 * (t_fire_low - t_cross_low)
print delay_high_ns delay_low_ns

* blanking width, blank_n below half the supply
meas tran t_blank_high_on  when v(xlobe.blank_h_n)=half fall=1 from=250n
meas tran t_blank_high_off when v(xlobe.blank_h_n)=half rise=1 from=t_blank_high_on
meas tran t_blank_low_on   when v(xlobe.blank_l_n)=half fall=1 from=275n
meas tran t_blank_low_off  when v(xlobe.blank_l_n)=half rise=1 from=t_blank_low_on
let blank_high_ns = 1e9 * (t_blank_high_off - t_blank_high_on)
let blank_low_ns  = 1e9 * (t_blank_low_off - t_blank_low_on)
print blank_high_ns blank_low_ns
rusage time
.endc

.end
