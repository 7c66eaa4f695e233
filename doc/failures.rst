.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met and their fixes
.. ----------------------------------------------------------------------------

1 Design Failures
=================

Each failure below was met in simulation, sections 1.1 to 1.14 while the
first cut was built and the later ones while the transmitter and receiver
were redesigned and the receiver core was drawn. The cause and the fix are
given, and an open failure says so.

The figures of sections 1.1 to 1.14 come from ngspice runs of the
schematic. Those of 1.1 to
1.4, 1.13 and the transmitter delay and blanking width of 1.11 come from
block decks of the transmitter or receiver cells that are not kept in the
repository. The supply currents of 1.5 come from the supply bench at
commits 35d62ba and b36ea01, the edge times and error counts of 1.11 from
the delay and prbs7 benches on the working tree between commits 3d3f6df
and 68ea414, and the figures of 1.7, 1.9,
1.10 and 1.14 from the channel benches at the commit that each note names
or, where none is named, at the commit that made the fix. From section
1.15 on, each note names its run, and runs from section 1.21 on simulate
the receiver core extracted from its layout unless they say otherwise.

1.1 Reverse phase late and too long
-----------------------------------

The first transmitter formed the reverse pulse rev_p as a short logic pulse
and stretched it into steps inside the driver. The path from rev_p to the
bridge gates took about 0.7 ns against the 0.35 ns of the drive turn-off
path, so P2 came on after the freewheel switch had taken the current, and
the late reverse drove the coil current negative by 12 to 30 % at typical.
The reversed current then pulled t1 and t2 to about -1.1 V. The driver was
redrawn so that the reverse windows are formed before the buffer chains,
and all four chains (drive and reverse, both polarities) are equal and
equally loaded. A leg's two switches now change on one signal.

1.2 Reverse pulse lost in the HV predriver
------------------------------------------

A reverse window of 60 to 150 ps does not survive a tapered chain of HV
inverters, whose fan-out-of-four delay is 90 to 170 ps at typical. The P
gates are 6 pF, so they need about 0.15 ns to switch each way. The window is
therefore about 0.3 ns at the chain outputs at code 01, and the current left
when P2 opens is set by the window and by the P2 gate edges together.

1.3 Delay stage that integrated its input pulse
-----------------------------------------------

The first tx_fall_delay loaded a weak first inverter with the code
capacitors. Its node never swung fully within the 0.5 ns drive pulse, so the
output delay did not move with the load. The stages now swing fully and the
code loads sit on the second of four stages, about 50 ps a code step at
typical.

1.4 Low-side switch late after power-up
---------------------------------------

The freewheel state s of the driver came up at random. With s set, the first
rising edge found N2 off and turned it on only through a weakly buffered
release signal about 0.4 ns late, which cut the first drive pulse to about
half. hold now resets s, so the bridge starts as after a falling edge with
IN low, and the release buffers were enlarged for refresh pulses of the same
polarity.

1.5 Shoot-through at the end of the drive phase
-----------------------------------------------

The low-side switch of the leg that leaves the drive turned on faster than
the 4000 um PMOS of that leg turned off, and P2 turned on while N2 was still
on. The supply bench at typical gave 0.44 mA, over the 0.4 mA limit. The
low-side turn-on and the reverse turn-on of the P gates were slowed, and the
turn-off of N2 and of the freewheel switches was sped up. The supply bench
now gives 0.38 mA at typical, of which the receiver draws 0.12 mA.

1.6 Comments read as netlist words
----------------------------------

Size comments written after an asterisk in the middle of a device line were
read as subcircuit names by the sign-off netlister. Inline comments now start
with a semicolon.

1.7 Simulation time of the channel benches
------------------------------------------

The first channel had 383 MOS devices, 311 of them in the transmitter, and
PRBS7 at 500 Mb/s had not finished after 10 minutes. Device evaluation took
86 % of the run. The transmitter was reduced to about 200 devices (a single
transition delay in tx_edge serves both edges and refresh). Looser
tolerances shorten the runs, but they brought the failures of 1.9 and
1.10, so the benches settled on reltol = 5e-4 with the default trtol.

1.8 Measures that read other measures
-------------------------------------

Netlist .meas lines whose window or parameter named another measure failed
in ngspice's parameter pass. These measures now run in the control section.

1.9 Latch resolved in one long time step
----------------------------------------

With trtol = 10 ngspice crossed the release of the receiver's power-on reset
at the fast corner in a single step of about 0.5 ns, and the output latch
came out set with IN low. The first edge of every fast bench was then
missed. With the default trtol the step is cut at the release and the latch
stays reset, in a rerun of the same deck to 162 ns.

1.10 Time step too small in quiet stretches
-------------------------------------------

At reltol = 2e-3, in one typical run at reltol = 1e-3, and in two of the
twenty mismatch samples of the delay bench at reltol = 5e-4, ngspice stopped
with a time step of 1.25e-21 s as the receiver's power-on reset released,
reporting a node of the transmitter's logic. The step before the release
was about 1 ns long. The failing sample ran through with abstol = 1e-11,
with a largest step of 0.5 ns or 0.25 ns, and at reltol = 2e-4. The
benches now use reltol = 5e-4 with abstol = 1e-11 and method = gear, and a
largest step of 0.5 ns (1 ns in the long supply and start-up benches).

1.11 Pulses 2 ns apart lost at the slow corners
-----------------------------------------------

In the delay and PRBS7 benches at the slow corner an isolated edge was
received in 2.8 to 2.97 ns, but the second of two edges 2 ns apart was lost, so PRBS7
and the delay bench fail there. The transmitter takes about 2.4 ns from IN
to the bridge at the slow corner, and the blanking pulse of the receiver is
1.6 ns long there against 1.2 ns at typical, with about 0.3 ns to re-arm.
A timer resistor 15 % shorter was tried and made the slow corner worse
(61 errors against 50), so it was put back. Closed by the changes of
section 1.27.

1.12 Bridge nodes beyond the rails
----------------------------------

The bridge nodes leave the rails by more than 0.5 V while a leg changes
over, because the node capacitance of a 4000 um PMOS and a 1200 um NMOS is
charged by the coil current before the next switch conducts. Releasing the
low-side switch later brings the node below ground, and turning the high
side on later takes it above VDD_TX. The counter bench prints the extremes
at every corner, and the failing corners are listed. This failure is open.

1.13 No edge received at slow_cold
----------------------------------

At slow_cold no edge reaches OUT in any channel bench. V_mid is 0.54 V
there, about the threshold voltage of both device types, so the Schmitt
input inverters work in weak inversion. Block runs of the Schmitt pair with
an ideal stand-in for the transmitter showed fire pulses that stop at 0.55
to 0.63 V, short of the stretcher's trip point, so the other Schmitt is not
held. The cause has not yet been isolated in the channel benches. This
failure is open.

1.14 Coil current past zero after the reverse phase
---------------------------------------------------

The counter bench of the CI run at commit b36ea01 shows the coil current
overshooting zero at the typical corner, to about -50 mA after a 195 mA
pulse and +40 mA after a -235 mA one, although the current left as P2's
gate passes mid-supply is 70 %. P2 keeps conducting while its 6 pF gate
rises the rest of the way, and the current falls fastest then. No false
edge follows at any corner, but the plan's rule that the current never
changes sign is not yet kept, and the printed current left is taken too
early to show it. This failure is open.

1.15 Receiver released at half supply on a slow ramp
----------------------------------------------------

On the 1 us supply ramp of the start-up bench at the fast corner, the RC
timer of rx_por ran out while VDD_RX was still near 0.55 V. At that supply
the Schmitt pair fired by itself over and over as its stretchers cleared it,
and the first firing set the output latch with IN low (2 errors at fast in
the CI run at commit b36ea01). rx_por now holds its timer empty until VDD_RX
exceeds a PMOS diode drop plus an NMOS threshold (0.8 to 1.0 V over the
corners), so the release waits for the supply level as well as for the
time. The start-up bench at fast gives 0 errors with the receiver of that
commit, and the reset bench (``bench/por.sp``, run by ``signoff sim`` at
commit 8e9d9e7) releases at 1.07, 1.07, 1.08 and 1.01 V on the 1 us ramp
and 151, 191, 216 and 117 ns after the 10 ns ramp, at tt, slow, slow_cold
and fast.

1.16 Shoot-through and late freewheel in the tapered driver
-----------------------------------------------------------

The transmitter was rebuilt with one plain inverter taper for each bridge
gate and the IN edge on a seven-stage path to the bridge. In its first
runs P2 turned on before N2 and P1 were off, about 1 nJ per edge at tt, and
the freewheel switch, driven by a three-input NOR, came on 150 to 200 ps
after the PMOS turned off, so the node stayed at VDD_TX and the current
reversed by 40 to 50 %. Each low side and freewheel switch is now driven by
a two-stage branch tapped off its leg's P taper, sized to turn off faster
than it turns on (P1 off, N1 on, N2 off, P2 on), and the freewheel switch
is gated by the polarity state, so it no longer fights the drive PMOS at
the end of the drive (about 100 pJ). The polarity latch missed a reset on
a 0.35 ns drive pulse and let N1 come on 0.5 ns late at slow, where t1 fell
to -1.2 V, and was resized. These are counter-bench runs at commit 460e85c
of the transmitter's working branch.

1.17 Current past zero from the reverse switch's turn-off charge
----------------------------------------------------------------

With a freewheel resistance of 26 Ohm the coil current went about 20 %
past zero at tt even with current left when the reverse phase ended,
because about 12 pC of the reverse PMOS's channel and gate charge returns
into its drain as it turns off. The freewheel resistance was cut to 6.5 Ohm
of rppd (12 Ohm with its switch), which brought the opposite current to
14 % at tt (counter bench, commit 460e85c). This departs from the plan's 25
to 30 Ohm and is still above the 10 % row.

1.18 Differential Schmitt inputs without headroom at slow_cold
--------------------------------------------------------------

The first replacement for the inverter Schmitts was a pair of NMOS
differential comparators on a reference ladder around V_mid. At slow_cold
ST_L's tail node sat at 63 mV, so it never fired. With V_mid raised to
0.64 VDD it fired, but t_d was still 0.45 ns at slow_cold, because the
comparator output rests near VDD and slews about 0.5 V on the tail current
alone. Each Schmitt is now one input transistor held just below its trip
current by a replica that carries the load current, with E coupled to its
gate through 200 fF of cap_cmim (NMOS input for ST_H, PMOS for ST_L). The
input current then grows with the overdrive well past the load current, so
the Schmitt fires fully at slow_cold. Block runs of the Schmitt bench at
commit d0d367f of the receiver's working branch.

1.19 Schmitt left fired by a weak output sink
---------------------------------------------

In the replica-biased Schmitt, ST_H's output was discharged only by a
5 uA sink, so at slow_cold its firing and the blanking it started lasted
3 ns, and the next edge was lost. Clear devices driven by both blanking
pulses now pull each output back to rest. A stretcher also started on a
partial dip of fire_n near threshold on a slow ramp at the fast corner,
so the Schmitt bench takes the threshold at the onset of blank_n.

1.20 Blanking width spread of the rppd and cap_cmim timer
---------------------------------------------------------

With an rppd and cap_cmim timer the blanking width ran from 0.93 ns at
fast to 1.63 ns at slow, a spread of 1.75, because both passives move the
same way at wcs and bcs. The timer capacitor is now the gate of an NMOS,
whose capacitance moves the other way with the oxide and falls away once
the ramp is below the NMOS threshold, and the end path was sized up. The
schematic gives 1.08 ns at fast to 1.54 ns at slow_cold (Schmitt bench,
commit d0d367f), still a spread of 1.43 against 1.35.

1.21 Blanking lengthened by the core's wiring
---------------------------------------------

The C-only extraction of the drawn core makes W_b 18 to 23 % longer than
the schematic (delay bench at commit 5e02b5a: 1.43 against 1.21 ns at tt,
1.76 against 1.44 ns at slow), mostly on the detector chain of the
stretcher (ramp_n, done_n, done and blank). At slow the blanking of ST_H
then outlasts the falling lobe 2 ns later, so ST_L does not fire, and the
core bench gives 3 errors at slow and slow_cold. The timer resistor was
shortened from 21 to 15 um to take back the extracted wiring, and the
output stages of both Schmitts were resized (section 1.23). The core bench
then gives 0 errors at every corner on the extracted core (rx_core
sign-off at commit 3fccc3c of the receiver's working branch). Timer
resistors of 13, 14 and 16 um failed the core bench at slow or slow_cold,
so the margin is thin.

1.23 ST_L late on the extracted core
------------------------------------

On the extracted core the drain of ST_L's input device rises slowly at the
slow corners, and a single output NMOS driven from it pulled fire_l_n down
so late that at slow_cold ST_L never fired in time. ST_L's output is now
three stages, the first a light inverter with a low trip point that restores
the swing, and ST_H's firing devices were widened, which took ST_H's firing
at slow from 0.47 to about 0.36 ns after the lobe starts. ST_L still fires
about 0.45 ns after E crosses its threshold at slow and slow_cold, and with
W_b of 1.45 to 1.51 ns there the blanking can outlast the next lobe, so the
delay bench gives 1 error at slow and 5 at slow_cold (commit 3fccc3c).

1.22 Reverse window at the gate against predriver energy
--------------------------------------------------------

With the reverse window formed before a four-stage taper onto the 7 pF P
gates, a 0.18 to 0.21 ns window arrived as 0.16 to 0.30 ns at the gate,
and at slow a 0.25 ns window did not pass the taper at all, so code 01
gave no reverse there (counter bench, commit 460e85c of the transmitter's
working branch). A second driver formed a long rev window that passes its
own taper as a full-swing step and combined it with the end of the drive
only in the last small gates, with the pull-up and pull-down of each P
gate driven apart. The window at the gate was then 0.29, 0.27 and 0.28 ns
at tt, slow and fast, and the bridge nodes stayed inside 0.5 V of the
rails at every corner, but the driver took 1277 pJ per edge at tt and the
supply bench gave 0.509 mA against the 0.4 mA limit, so it was not taken.
Those runs also showed that an rppd and cap_cmim delay spreads 1.24 at
slow and 0.82 at fast in this kit, about as much as gate delays (1.45 and
0.77), while the coil's zero-crossing time moves only 1.07 and 0.93, so
no plain RC window at code 01 fits every corner. The current left after
the reverse phase and the opposite current after it stay open (listed).

1.24 Reverse pulse on a cliff
-----------------------------

The reverse window at code 01 is 210 to 227 ps wide before the P tapers.
The gates that end the drive phase and start the reverse (two 16 um PMOS in
series) are slow to rise and stretch it by about 150 ps, and the same
stack ends the drive, so it cannot be sped up alone. At slow the reverse
never reaches the bridge (the P gate stays above 0.95 of VDD_TX), the coil
current only freewheels, and t1 or t2 falls to -0.66 V. A faster low-side
turn-off from the P taper removed the shoot-through of leg 2 at the
hand-over from drive to reverse (12 pC to 0 at tt) and the wrong first
falling edge after a start with IN high, but the stronger reverse then
pushed the current past zero (opposite current 23 % at tt, 36 % at
slow_cold) and broke the bridge rows at slow and slow_cold, so it was not
taken. A longer timer gave slow a reverse but left the opposite current at
24 % and the bridge at -0.63 V. Counter-bench runs on the working tree of
the transmitter's branch at commit 080748f. Together with sections 1.17
and 1.22 these are three recorded attempts on the current left after the
reverse phase, the opposite current and the lowest bridge node at slow.
The reverse path needs gates of its own that pass a pulse of about 0.2 ns
without stretching it, with its end separate from the end of the drive.
This failure is open.


1.25 ST_H refiring on the counter spike at slow_cold
----------------------------------------------------

To end the blanking sooner at the slow corners, the stretcher's first
detector PMOS was widened from 1 to 2 um. The delay bench then gave no
error at slow and slow_cold (tpd 1.99 and 1.76 ns, W_b 1.31 and 1.38 ns),
but the core bench gave 4 errors at slow_cold. The waveforms show ST_H
firing again on the counter spike about 0.29 ns after ST_L fires, because
blank_l reaches ST_H too late. The present design has the same refire at
slow_cold (at 102.78 ns in the core bench), and OUT stays correct there
only because the two fire pulses overlap and the latch resolves them the
right way. An NMOS in ST_H's input stack driven from ST_L's first output
stage removed the refire, but its load made ST_L fire about 0.1 ns later
and held blank_l longer, so the delay bench lost the next edge at
slow_cold. Runs on the working tree of the receiver's branch at commit
05343dc, none of which was taken. Closed by the faster output stages of
section 1.27, with which blank_l_n reaches ST_H in time.

1.26 Reverse window and thresholds at the crossed corners
---------------------------------------------------------

The crossed-corner runs of ``make crossed`` at commit 4299ae1 (datasheet,
section 10.3) show the reverse window at code 01 failing both ways once the
passives move against the transistors. With rppd and cap_cmim at bcs the RC
window is too short to pass the P taper at fast_hot_low, slow_bcs and
slow_cold_bcs, so no reverse reaches the bridge, the coil current only
freewheels and the slope ratio falls to 0.78 to 0.85. With wcs passives and
ff transistors the window is too long, the current passes zero by 44 % of
the peak and t2 falls to -0.66 V. The receiver's thresholds follow the
device thresholds, 63 and 42 mV at fast_hot_low against 80 to 110 mV, and
the receiver reset lets go at 0.52 V on the 1 us ramp there. No block was
mended for these cases in this work; they are listed.

1.27 Edges lost at the slow corners on the extracted core
---------------------------------------------------------

In the CI run of commit 68b0051 the channel lost edges at slow and
slow_cold: PRBS7 17 and 27 errors, CMTI 19 and 25, the delay bench 1 and 5.
The delay bench's waveforms at slow_cold showed the cause. ST_L fired
0.51 ns after E crossed its threshold and the blanking then lasted 1.47 ns,
so blank_l of a falling edge let go 0.14 ns after the lobe of the rising
edge 2 ns later had crossed ST_H's threshold, and ST_H fired 0.7 ns late or
not at all. The fire pulse itself lasted 1.14 ns at slow_cold, because the
reset devices of both Schmitts were minimal, and the stretcher holds blank
while its fire input is low, so a shorter timer alone could not end the
blanking sooner.

Four changes fixed it. The stretcher's first detector PMOS went from 1 to
2 um, so the falling ramp is read near 0.4 vdd. The reset devices of the
Schmitt outputs were doubled (XMH8, XMH9, XML7, XML9, XML12), which ends
the fire pulse within W_b (0.77 to 0.82 ns at slow_cold in a scratch run).
The timer resistor went from 15 to 13 um. The shorter blanking exposed the
ST_H refire of section 1.25 on more edges (4 errors in the core bench at
slow_cold), which an early hold of ST_H from ST_L's output stage removed
for a first full run at commit 31525fe (0 errors in PRBS7, CMTI and the
delay bench at every corner, tpd 1.79 ns and 0.08 ns between the end of
one blanking and the next lobe at slow_cold). The firing devices of both
Schmitt outputs were then made larger (XMH7 3 to 4 um, XMH10 3 to 6 um,
XML8 3 to 4.5 um, XML11 2 to 4 um, XML10 3 to 6 um), which brought the
firing delay at slow_cold from 0.46 and 0.50 ns to 0.41 and 0.45 ns and
blank_l_n to ST_H before the counter lobe, so the early hold no longer
changed any waveform of the delay and core benches at the locked corners
and was taken out at commit 919b421. The crossed-corner runs of that commit
then lost 4 and 3 edges in the core bench with slow transistors and bcs
passives, where ST_H refired on the counter spike, and a scratch run with
the hold put back lost none, so it was restored at commit a6f816a.
A first version of that hold, driven from fire_l_n itself across the
Schmitt pair, had added 12 fF to fire_l_n and put back 3 errors at
slow_cold. A timer capacitor made of a PMOS gate, whose capacitance sets in
later at the slow corners, lowered the spread of W_b from 1.52 to 1.41 in
runs of the stretcher alone and was not taken: it would have moved the
timer row of the layout into an n-well for about 0.07 ns at slow_cold. The
runs before the full runs were scratch copies of the extracted netlists,
outside CI. The full sign-off run of commit a6f816a then gave 0 errors in
PRBS7, CMTI at 50 and 130 kV/us and the delay bench at all four corners,
tpd 1.28, 2.00, 1.75 and 0.95 ns, pwd 16 to 96 ps, 0 errors in all 10
mismatch samples at slow_cold, and W_b from 0.78 ns at fast to 1.27 ns at
slow_cold. In the delay bench's waveforms of that netlist the Schmitts
fire 0.46 to 0.49 ns after E crosses V_mid +/- 0.1 V at the slow corners,
about 0.04 ns later than without the hold, and a blanking ends 0.13 to
0.25 ns before the lobe of an edge 2 ns later crosses.

1.28 The slow transmitter's tail at the fast receiver
-----------------------------------------------------

With the blanking of section 1.27 the crossing bench at fast, with the
receiver at ff and the transmitter at ss, lost 9 of 10 edges in the full
run of commit 31525fe, where it had lost none before. The ss transmitter's
reverse does not reach the bridge, so its coil current ends in a
freewheel tail with a time constant near 0.3 ns, and E stays above ST_H's
threshold for about 1.2 ns after ST_L fires, while the fast receiver
blanks for 0.78 ns. Three changes were tried on scratch copies of the
extracted netlists of commit 31525fe, and none was taken. A timer resistor
of 15 um cleared the crossing bench at fast but lost an edge in the delay
bench at slow_cold, and one of 14 um passed the delay bench at slow_cold
while the crossing run at fast aborted with a time step too small at
13.7 ns, in the supply ramp. A freewheel resistor of 25 Ohm instead of
6.5 cleared the crossing bench at fast but took the bridge node to -0.68 V
at tt and -0.86 V at slow_cold, and one of 15 Ohm left 1 error. Blanking
that is held on while the opposite Schmitt's first stage is still active,
with that Schmitt's output held instead of its input, grew W_b to 4.1 ns at
tt and lost 8 edges there, because dl falls only through the small trip
current once E is back. A transmitter whose reverse reaches the bridge at
ss (sections 1.17, 1.22 and 1.24), or a blanking end that follows E through
a detector that recovers within about 0.1 ns, is needed. With the faster
Schmitt outputs of commit a6f816a the crossing bench at fast lost 9
edges. It was closed by the timer of section 1.38 at commit 879ffe7, whose
blanking of 0.89 ns at fast covers that tail: the sign-off run of that
commit gave no crossing error at any corner.

1.29 Refresh pulses that flip OUT
---------------------------------

The refresh bench, with IN held static and two refresh transitions at each
IN level, gave 2 errors at tt on the transmitter of commit f1116bf. A
rising refresh transition fired a drive pulse 1.2 ns late with a peak of
186 mA against 244 mA for an IN edge, and a falling one fired none,
because rf_b trails rf_n by one inverter on the XOR gate of q (design
review, finding 21). In the refresh bench's waveforms at tt (commit
2dfda01), rf_n took 1.5 ns to rise after refresh fell with IN high,
because its 1 um inverter drives about 50 um of XOR gates, and c_n fell
0.9 ns after refresh while rf_b was still high, so q never left its level.
A refresh also repeats the sense of the last edge, so the low side that
carries the freewheel current must turn off through the 8 um NMOS of its
branch alone, and the bridge conducts from VDD_TX to ground meanwhile. The
falling refresh transition with IN low set OUT high against IN about 3 ns
later at tt, slow and fast, so the rising IN edge that followed found OUT
already high. Two changes were tried, and neither was taken. A kick that
drives rf_n and rf_b hard after each refresh transition, with the timer of
q fed from its own delayed copy of refresh, fired pulses at least 95 % as
wide as an IN edge's at every corner and left the delay bench at tt within
3 ps, but the counter bench at fast then gave an opposite current of 400 %
and a bridge node of -0.73 V, because the falling edge's T_A had been set
with rf_b bouncing on the q gate, where the kick now holds it. Widening
the branch NMOS to 24 um as well cleared the OUT edges in the refresh
bench at every corner (the peak of the weakest refresh pulse 65 to 95 % of
an IN edge's), but the counter bench at fast gave an opposite current of
59 % and a bridge node of -0.58 V, and 22 % and -0.32 V with the wider
NMOS alone. The kick and the wider NMOS were run by the refresh and
counter benches at every corner, and the two changes apart on scratch
copies of the counter bench's deck at fast. This failure is open. The
refresh path needs a T_A that does not depend on the refresh nets, and a
turn-off of the freewheeling low side that the drive phase of a repeated
sense starts.

1.30 A floating stack node that slowed ngspice fivefold
-------------------------------------------------------

With the kick of section 1.29 the refresh bench took 260 to 350 s a corner
where it had taken 40 s. Each time step took about 16 Newton iterations
against 3, in the quiet stretches as well, and removing either of the two
kick stacks restored the count. In each stack the device that is on at
rest sat at the output, so the inner node was held only through a device
in weak inversion. With the devices of each stack swapped, the device that
is off at rest sits at the output and the count fell back to 3. The kick
was not taken (section 1.29), and the rule is kept for stacks that hold a
node at rest.

1.31 Layout builds that ran side by side
----------------------------------------

In the run of ``.ci/run`` on a clean clone of commit 8fd977e, the build of
the planted fault stretch_timer_cap stopped in the kit's PCell library with
a file not found, for a module file that exists, and the faults check of
rx_core.toml failed. The library preprocesses each PCell module into one
fixed file name in the temporary folder, so two layout builds that run at
the same time (the planted layout faults, or another build on the machine)
rewrite each other's copy. The layout target now gives each build its own
temporary folder, and three builds started together gave the same GDS as
one alone.

1.32 A reset that fired a pulse outside busy
--------------------------------------------

The calibration logic cleared refresh and busy together on reset. With
refresh high, after an odd number of pulses, the clear is one more refresh
transition and fires a pulse, while busy already allowed the gate driver
to move IN. In the channel model with the tt parameters, IN falling 0.85 ns
after such a reset left OUT high. Reset now sets busy, which stays high
until the calibration that follows has ended, and the calibration bench
has a case that resets the logic while its first pulse settles, which
fails on the earlier logic.

1.33 Level-steered transmitter with a late low side
---------------------------------------------------

The transmitter's phases were rebuilt from three levels, x (IN through a
buffer with a hysteresis keeper), q (x after the drive time T_A) and r (q
after the reverse time T_B), so that every bridge gate is set by levels and
each phase boundary is the edge of one of them. P1 on is q_n and z, P2 on
is q and y, with z = (x + r) and y = (x_n + r_n), N1 follows q, N2 follows
q_n and each freewheel switch is the complement of z or y. Each level
reaches a two-input final stage at its bridge gate through the same three
stages, and the last predriver stage is split into a net that drives only
PMOS and one that drives only NMOS. The reverse timer is a pair of rppd and
cap_cmim timers set and reset by q, with an SR latch for r, tapped from the
T_A chain so that T_B at the gates is the RC's share and one stage. A
refresh transition lowers the drive enable for a window and runs the T_A
chain on x_n meanwhile, so q and r settle at the idle state that an IN edge
of IN's sense finds before the window ends as an ordinary edge. These cells
were kept on a working branch (tx-levels, commits acfb5c8 to 77a8aa1) and
were not taken.

All figures below come from the counter bench with the schematic
transmitter and the extracted receiver core. With the sizes of acfb5c8 the
reverse reached the bridge at every corner, which the present transmitter
does not do at slow, and the four corners gave 0 false and 0 missed edges,
a slope ratio of 1.03 to 1.23, an opposite current of 11.1, 16.5, 11.6 and
10.9 % at tt, slow, slow_cold and fast, a bridge node 0.67 V above VDD_TX
at slow and a latency of 0.90, 1.21, 0.99 and 0.72 ns, but 1109 pJ per edge
at tt and 1588 pJ at fast (these sizes were a step before the commit, which
gave 1081 pJ at tt). A supply split by stage at tt put 450 pJ per edge in
the final stages, about 250 of it crowbar current, because the split
predrivers had been sized for speed until their skew no longer kept the
outgoing device of a final stage off first. With the skew restored, on the
working tree after that commit, the final stages took 234 pJ and the
transmitter 799 pJ per edge.

The drive-to-reverse hand-over was the next fault. At tt P1 and N1
conducted together for about 150 ps with 560 to 670 mA from VDD_TX, so the
reverse reached the coil only as its window ended and the current left over
flowed into VDD_TX through P2's drain junction. P1 kept conducting with its
gate node already above 2.9 V, where the device passes 1.3 uA in a DC
sweep, because the kit's PSP models carry a gate sheet resistance (rshg of
40 Ohm per square for sg13_hv_pmos and 20 for sg13_hv_nmos). A 4000 um PMOS
in 40 fingers of 100 um has about 21 Ohm of gate resistance, about 150 ps
with its 7 pF, and the 1200 um NMOS in 12 fingers about 31 Ohm. The present
transmitter has the same fingers. With every device split into fingers of
at most 10 um the level-steered transmitter's latency fell from 0.92 to
0.79 ns at tt. The same split in the present transmitter, tried alone, gave
a reverse that overshot the zero crossing at every corner (opposite current
24 to 117 %, a bridge node at -0.82 to -2.0 V), so it was not taken there
either.

Once the gates were fast, the bridge nodes themselves set the hand-over:
the coil current swings t1 from VDD_TX to ground in about 80 ps at tt after
P1 cuts off, and N1 must reach its threshold near the end of that swing. An
N1 gate turned on through a series PMOS whose gate is t1 (a zero-voltage
sense) switched at the right moment but stopped ngspice with a time step
too small at t1; N1 gates delayed by one and by three inverter stages
turned N1 on during the overlap (opposite current 34 %, t1 at -0.64 V) and
after the swing (t1 at -1.15 V, then a time step too small) respectively. A
low side turned on through a series PMOS driven by an inverter on its own
leg's P gate, with its turn-off made stronger, ran without that stop and
held t1 at -0.23 V on the first edge at tt, but the reverse window then
ended while P2's gate was still rising, the current passed zero by 26 to 31
%, and the transmitter took 1002 to 1060 pJ per edge, which at one edge a
microsecond would take the supply row past 0.4 mA (working tree after
commit 77a8aa1). This failure is open. The hand-over needs the N
gate's turn-on tied to the bridge node's swing in a form that ngspice can
integrate, T_B must be centred from the end of that swing, and the final
stages and predrivers need about half the charge that these sizes take.

1.34 Residual latch that decided only as its window closed
-----------------------------------------------------------

The residual comparator was rebuilt to read the freewheel node of the leg
that IN's level selects, with one input pair a leg and 16 um by 2 um inputs
for matching. Its first version, with 4 um by 1 um regenerating devices,
regenerated so slowly near the threshold that it resolved only as the
3 ns evaluation window closed: the decision took 3.6 ns at tt, and a band
of 2 to 5 mV either side of the threshold kept the previous decision,
which read as hysteresis in the offset (residual bench, schematic).
Shorter and wider regenerating devices (6 um by 0.6 um) with 20 um by 1 um
input pairs, for the same matching area, brought the offset to 0.9 mV and
the decision to 2.0 ns at tt, and the worst of 10 mismatch samples to
14.2 mV.

1.35 Time step too small after a long quiet step
------------------------------------------------

To cut the CPU time of the channel benches, ngspice's truncation-error
tolerance was doubled (trtol 14) and the largest time step was raised from
0.5 to 5 ns. Together they stopped cmti at fast at 112 ns with a time step
of 6.25e-21 s on vdd_tx, as the receiver's power-on reset released after a
long quiet step, while either change alone ran through. With trtol 14 in
the configuration's own options the residual comparator's bisection at tt
also lost its answer. The channel benches therefore keep the 0.5 ns step
and take trtol 14 from the channel fixture, which the block benches do not
include (runs on the working tree before commit 557fc6c; that commit's
prbs7, cmti, delay and startup runs at the four corners gave the same
errors and delays within 0.4 %).

1.36 A model fit that moved with a small load
---------------------------------------------

The residual comparator was instantiated in tx, on the bridge nodes and
the P gates, with tx_edge's delayed level q, and the counter bench printed
its decisions on the live bridge at code 01: none of four pulses left a
positive decision at tt and slow_cold, where the current passes zero after
the reverse, all four at fast, and none at slow, where the reverse PMOS's
gate never dips and no strobe is taken (commit d977308). The load moved
the transmitter's waveforms only slightly (bridge_lowest at slow from
-0.66 to -0.53 V, 929 against 911 pJ per edge at tt), but ``make
model-params`` then fitted slow_cold into another minimum, with a
freewheel resistance of 434 Ohm, a front-end gain of 0.83 and a current
error of 10.4 mA rms against 3 to 4 mA at the other corners, and the
calibration bench kept code 10 there instead of the error. The effective
loop resistance at tt moved by 8.7 % and at slow by 147 %. The comparator
was taken out of tx again for a while. The transmitter fit now starts the
simplex from two reverse times and two freewheel resistances and keeps the
best fit, which gave slow_cold a freewheel resistance of 15.8 Ohm and a
current error of 3.5 mA rms with the comparator in place, and the
comparator went back into tx (commits 00e1ce3 and 9e2099a).

1.37 Residual decisions taken too early or not at all
-----------------------------------------------------

A review of the rebuilt residual comparator on the present transmitter
found two faults that its bench could not show (design review, findings
32 and 33). The strobe opened as soon as the reverse PMOS's gate was back,
while the freewheel switch, still saturated, held the bridge node at 1.5 to
3.4 V for 0.1 to 0.2 ns, so at fast, code 01, the comparator read the drive
direction with the current already 19 mA the other way. And a pulse whose
reverse never reached the bridge gave no strobe, so the logic read the
sign of an earlier pulse. The latch now waits for the selected node to fall
below about 1 V inside the strobe window, and either bridge PMOS gate
going low presets the held decision to the drive direction. The residual
bench gained a case of each kind on both legs, from a reversed decision;
the earlier cell gets all four wrong and the present one none at the four
corners (row residual_held).

1.38 Blanking that ends inside the tail with fast transistors when hot
----------------------------------------------------------------------

With ff transistors at 125 C (signoff/altispan_hot.toml) prbs7 gives 83
errors at 1.32 V and 3.6 V and 43 at 1.08 V and 3.0 V on the extracted core,
and the delay bench loses 11 and 5 edges (``signoff sim`` at commit
16915f2). After a rising edge the blanking ends 0.84 ns after ST_H fires,
while the freewheel tail of the coil current still holds E 0.35 V below
V_mid. ST_L's input rests at about 0.9 of its trip current there (V_t 33 mV
for ST_L and 56 mV for ST_H in the Schmitt bench), so it fires 0.3 ns later
on the tail, and each false firing starts a blanking that then covers the
next true lobe. Since slow_cold's blanking already ended within 0.2 ns of
the next lobe, a longer timer seemed ruled out, and three attempts held the
blanking on a level instead, copies of each Schmitt's input stage that are
live only while the other Schmitt's blanking runs and keep that blanking on
while E stays beyond them. None was taken.

- A copy at half the load current read the tail at rest with fast hot
  transistors, so the blanking never ended. A copy at the same current as
  the input stage released only through the small difference of the two
  currents, 0.5 to 0.9 ns after E was back, and lost the next edge.
- A copy at four times the input stage's trip current density, with an end
  gate that latches once the pulse has ended (a tail sensed just after the
  end started the pulse again), passed prbs7 at the locked and hot corners
  on the schematic core. On the drawn core, with 10 to 12 fF of wiring on
  each sense node, it came on only after the timer had run out at
  fast_hot_low (4 errors), let go 0.5 to 0.7 ns late at tt, and lost 5 to 7
  edges at slow_cold. A small copy of the bias current added to each
  Schmitt's ladder raised V_t at fast_hot_high from 56 and 33 mV to 79 and
  54 mV, and at slow_cold from 134 and 123 mV to 146 and 130 mV.
- A complementary copy, whose load is driven from the other Schmitt's
  coupled gate so that it gives way during the counter lobe and pulls hard
  once E is back, cleared the delay bench at both hot corners on the drawn
  core's extracted netlist with the devices edited in (tpd 1.16 and
  1.39 ns, pulse-width distortion 19 and 22 ps), but lost 5 edges at slow
  and at slow_cold. There the blanking ends within 0.1 ns of the next lobe
  and the copies' gate load on gh and gl leaves ST_H too little overdrive.
  The same netlist with the copies removed had no error at those corners.

The fourth attempt narrowed the spread of the timer instead and was taken
at commit 879ffe7. Scratch runs of the delay bench on the extracted core of
commit d77adeb, with the timer resistor scaled by 1.05 to 1.8, found the
window for W_b of ST_H. The tail is covered from about 0.91 ns at
fast_hot_high and 0.99 ns at fast_hot_low, and the next lobe is lost beyond
about 1.35 ns at slow_cold and 1.32 ns at slow. The spread of 1.52 between
slow_cold and fast_hot_high did not come from the RC, which was about
0.67 ns at both, but from the detector and the capacitor.

- At 1.08 V and -40 C with slow transistors the 2 um and 4 um detector had
  so little current near its trip point that ramp_n crossed mid-supply only
  once the ramp had fallen to 0.30 vdd, against 0.385 vdd at fast_hot_high.
  A detector of 8 um and 24 um with a 12.2 um resistor brought the ratio of
  W_b at slow_cold to that at fast_hot_low from 1.38 to 1.29 and passed
  prbs7 at all six corners, but in the sign-off run of that working tree 2
  of the 10 mismatch samples of the delay bench at slow_cold lost an edge
  (W_b 1.34 ns), and the 130 kV/us stretch row gave 2 errors at slow_cold.
- The timer capacitor became the gate of a 20 um by 1 um PMOS in the
  stretcher's own n-well, with an 11.8 um resistor. Its capacitance sets in
  only once the ramp is a PMOS threshold below vdd, which is later with
  slow transistors when cold. On the new extraction the delay bench gives
  W_b of ST_H 1.03 and 1.07 ns at fast_hot_high and fast_hot_low, 1.25 and
  1.24 ns at slow and slow_cold, and 0.89 ns at fast (ratio 1.16 between
  slow_cold and fast_hot_low), with no error. The delay bench still had
  no error at slow, slow_cold and both hot corners with the resistor 10 %
  shorter or 8 % longer, and lost 3 edges at fast_hot_low 15 % shorter and
  1 at slow 15 % longer (scratch runs with the resistor scaled in the
  extracted netlist of commit dba5de1). In the sign-off run of commit
  dba5de1 PRBS7 and the ground steps at 50 and 130 kV/us gave no error at
  the four corners, nor did the delay bench in its 10 mismatch samples at
  slow_cold, and PRBS7 gave no error at fast_hot_high and fast_hot_low,
  with a pulse-width distortion of 19 and 32 ps there. This failure is
  closed.

In scratch runs an NMOS on the ramp driven from ramp_n and a wider done_n
stage narrowed nothing, and a copy of the bias current that raised V_t lost
7 to 9 edges at slow and slow_cold. On an extraction of the wider detector
the model's block deck stopped with a time step too small in its threshold
core at fast and slow_cold, and it now runs at reltol 1e-4.

1.39 Blanking that ends inside the tail at VDD_RX 1.32 V with VDD_TX 3.0 V
--------------------------------------------------------------------------

The hot configuration took both supplies at the same end. At the crossing of
VDD_RX 1.32 V with VDD_TX 3.0 V (fast_hot_rx_high_tx_low, ff, passives bcs,
125 C, k 0.4) PRBS7 gave 53 errors and the delay bench lost 5 edges on the
extracted core of commit 094e426, while the other crossing, 1.08 V with
3.6 V, gave none (``signoff sim`` at commit 8cb0342). The waveforms of the
first rising edge show the cause. At VDD_TX 3.0 V the reverse pulse does
not pass the P2 taper (gp2 stays at VDD_TX), so the coil current freewheels
from its 0.24 A peak, while at 3.6 V the reverse reaches the bridge. ST_H's
blanking (W_b about 1.04 ns) ended while E was still 0.36 V below V_mid, and ST_L,
whose threshold is the lower one with fast transistors when hot and whose
input stage is fastest at 1.32 V, fired 0.45 ns later on the tail. At
fast_hot_low the same tail meets a slower ST_L and a blanking that ends
about 0.07 ns later, and no edge is lost.

Scratch runs on the extracted netlist of commit 094e426 measured the room
on both sides. Both timer resistors 3 % longer (W_b of ST_H 1.057 ns) left
11 PRBS7 errors at the crossing, and 4.5 % longer none. At slow, ST_L's
blanking of a falling edge ends as the next rising lobe crosses ST_H's
threshold, so the propagation delay there grows with it: both timers 5, 8,
11 and 14 % longer gave 2.050, 2.096, 2.197 and 2.542 ns against 2.017 ns,
the last with a pulse-width distortion of 447 ps.

- The detector PMOS at 2 um or 16 um, or its NMOS at 12 um, changed W_b at
  every corner alike and widened its ratio between slow and the crossing
  from 1.20 to 1.23 to 1.29. Not taken.
- A PMOS copy of the bias current into ST_L's gate ladder, which raises its
  V_t most where the bias current is largest, left 3 errors at the crossing
  and took the pulse-width distortion at slow from 91 to 160 ps. Not taken.
- ST_H's timer resistor alone 10 % longer (13 um, W_b of ST_H 1.11 ns at
  the crossing) passes, since the tail after a rising edge is ST_L's to
  ignore and ST_L's own blanking, which ends near the next lobe at slow,
  keeps 11.8 um. Taken at commit bd8c50a: rx_stretch takes its timer
  length as a parameter, and rx_core gives ST_H's stretcher 13 um. In the
  sign-off run of that commit PRBS7 gives no error at the four hot corners
  and the four locked corners, the delay bench's pulse-width distortion is
  41 ps at the crossing, and the propagation delay at slow is 2.064 ns.
  This failure is closed.

The transmitter's reverse, which does not reach the bridge at slow nor with
VDD_TX at 3.0 V and fast transistors when hot, stays open (sections 1.24
and 1.33).
