* ----------------------------------------------------------------------------
* rx_frontend.sp    Coil termination, high-pass and mid-rail bias
* ----------------------------------------------------------------------------

.subckt rx_frontend coil_p coil_n e vdd gnd

* coil return
* The live-end receiver grounds coil_n on a metal strap, written as a resistor.
Rwire    coil_n   gnd      0.5                             ; wire

* termination
XRterm   coil_p   coil_n   gnd   rppd      w=8u    l=2u    ; 74 Ohm at typical, damps 5 nH against the coil_p load

* high-pass
* a = Chp/(Chp + Csh + Schmitt inputs) is near 0.7, so the slow-corner lobe
* clears the threshold while the fast-corner counter lobe keeps E above -0.5 V.
XChp     coil_p   e              cap_cmim  w=14u   l=14u   ; 294 fF
XCsh     e        gnd            cap_cmim  w=7.3u  l=7.3u  ; 81 fF, plus about 50 fF of Schmitt inputs
XRhp     e        mid      gnd   rppd      w=0.5u  l=25u   ; 13 kOhm, 5 ns with the 0.4 pF at E
Cw1      e        gnd      4f                              ; wire

* mid-rail bias
* Ctop is larger than Cbot by the capacitance at E, so mid and E start at
* VDD/2 while the supply ramps and the slow divider only holds the level.
XRtop    vdd      mid      gnd   rppd      w=0.5u  l=114u  ; 59 kOhm, 10 uA divider at typical
XRbot    mid      gnd      gnd   rppd      w=0.5u  l=114u  ; 59 kOhm
XCtop    vdd      mid            cap_cmim  w=23.5u l=23.5u ; 0.83 pF
XCbot    mid      gnd            cap_cmim  w=18.3u l=18.3u ; 0.50 pF

.ends rx_frontend
