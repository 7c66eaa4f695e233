.. ----------------------------------------------------------------------------
.. datasheet.rst    Altispan isolator channel datasheet
.. ----------------------------------------------------------------------------

=====================================
Altispan 500 Mb/s Isolator Channel
=====================================

1 Description
=============

Altispan carries one logic signal across a galvanic barrier at up to
500 Mb/s for a gate-driver chip on IHP SG13G2. The transmitter turns every
edge of IN into one current pulse in the transmitter coil. The receiver coil
sees the derivative of that current, a signal lobe followed by an opposite
counter lobe, and a counter-pulse immune receiver turns the first lobe into
an output edge and blanks the second. The receiver follows the CPIR scheme
of Kagaya, Miyazaki, Takamiya and Sakurai, "A 500-Mbps Digital Isolator
Circuits using Counter-Pulse Immune Receiver Scheme for Power Electronics",
section III.

The transmitter runs from VDD_TX (3.0 to 3.6 V) in sg13_hv devices, the
receiver from VDD_RX (1.08 to 1.32 V) in sg13_lv devices. The coil pair is
two 250 um coils outside the core, modelled as 5 nH with 3.93 Ohm each. A
start-up calibration on the gate-driver chip's core supply VDD_CORE can set
the transmitter's reverse-phase code once after reset. Every figure of this
datasheet is taken at the nominal code 01 without calibration.

The block diagram below shows the channel.

.. code-block:: text

    VDD_CORE domain          VDD_TX domain                             VDD_RX domain
    CLK, reset_n             IN -----> tx_edge --drive--> tx_driver --t1--+    +--coil_p--> rx_frontend --E--> rx_schmitt
    tx_calibration  (refresh, 7.2)        |                H-bridge       |    |            (74 Ohm, high-pass,   ST_H, ST_L
        |   busy, error  --code--> tx_code_shift --> tx_fall_delay -rev-> |    |             V_mid bias)            |
        |                                       tx_por --hold-->  freewheel --t2--+  coil_n=gnd                 fire_h_n, fire_l_n
        +<--residual-- tx_residual_sense (in tx) <-- t1, t2, P gates      coil pair                                  |
                                                                      (bench fixture)        rx_stretch x2 <--------+
                                                                                             blanking holds both Schmitts
                                                                                             rx_latch (set ST_H, reset ST_L) --> OUT
                                                                                             rx_por holds Schmitts and latch at power-up

2 Pins
======

The transmitter top cell ``tx`` and the receiver top cell ``rx`` have the
following ports.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 64

   * - Cell
     - Port
     - Direction
     - Function
   * - tx
     - in
     - input
     - data, VDD_TX logic levels
   * - tx
     - refresh
     - input
     - VDD_TX logic levels; every transition fires one drive pulse of IN's
       present polarity
   * - tx
     - code1, code0
     - input
     - reverse-phase delay code, 01 unless calibrated
   * - tx
     - t1, t2
     - output
     - H-bridge outputs to the transmitter coil
   * - tx
     - residual
     - output
     - decision of the residual comparator on VDD_CORE levels, to
       tx_calibration
   * - tx
     - vdd_core
     - supply
     - gate-driver chip's core supply, for the residual output
   * - tx
     - vdd_tx, gnd_tx
     - supply
     - transmitter supply and ground
   * - rx
     - coil_p
     - input
     - live end of the receiver coil
   * - rx
     - coil_n
     - input
     - grounded end of the receiver coil, tied to gnd in the front end
   * - rx
     - out
     - output
     - received data, VDD_RX logic levels
   * - rx
     - vdd, gnd
     - supply
     - receiver supply and ground

The calibration blocks sit beside the transmitter on the gate-driver chip and
have the following ports. VDD_CORE (1.08 to 1.32 V) and VDD_TX share gnd_tx.

.. list-table::
   :header-rows: 1
   :widths: 18 18 10 54

   * - Cell
     - Port
     - Direction
     - Function
   * - tx_calibration
     - clk
     - input
     - 50 MHz clock of the gate-driver chip
   * - tx_calibration
     - reset_n
     - input
     - asynchronous reset, released on a clock edge inside
   * - tx_calibration
     - residual
     - input
     - decision of tx_residual_sense, 1 while the current left is in the
       drive direction
   * - tx_calibration
     - refresh
     - output
     - VDD_CORE levels, one transition for each measurement; does not
       switch tx's refresh input (section 7.2)
   * - tx_calibration
     - code[1:0]
     - output
     - delay code to tx_code_shift, 01 out of reset
   * - tx_calibration
     - busy
     - output
     - high from reset until the calibration has ended, IN must be held
       static meanwhile
   * - tx_calibration
     - error, done
     - output
     - code 01 already reverses the current, calibration ended
   * - tx_residual_sense
     - t1, t2, gp1, gp2
     - input
     - bridge nodes and the gates of their PMOS, inside tx
   * - tx_residual_sense
     - level
     - input
     - IN's delayed level from tx_edge, high selects t2 and gp2
   * - tx_residual_sense
     - residual
     - output
     - decision on VDD_CORE levels, held until the next strobe, brought
       out as tx's residual
   * - tx_residual_sense
     - vdd_core, vdd_tx, gnd_tx
     - supply
     - output stage, comparator, ground
   * - tx_code_shift
     - code1_core, code0_core
     - input
     - code from tx_calibration, VDD_CORE levels
   * - tx_code_shift
     - code1, code0
     - output
     - code to tx, VDD_TX levels, 01 while VDD_CORE is absent
   * - tx_code_shift
     - vdd_core, vdd_tx, gnd_tx
     - supply
     - input side, output side, ground

3 Operation
===========

3.1 Transmitter
---------------

tx_edge buffers IN and forms drive_p as IN and not q, and drive_n as not IN
and q, where q is IN delayed by T_A through four small gates and inverted by
each transition of refresh. The edge of IN therefore reaches the bridge
through seven stages (an inverter, a NOR gate, the driver's input gate and a
four-stage taper) without waiting for the delay line, and a refresh
transition is meant to fire a pulse of IN's present polarity. The refresh
path does not yet do so at full strength (section 5). tx_fall_delay forms
each reverse window from the end of its drive pulse and an rppd and
cap_cmim timer, whose capacitance the delay code extends. tx_driver drives each
bridge gate through one plain inverter taper, with no series stack at the
bridge gates. Each low-side and freewheel switch is driven by a short branch
tapped off its leg's P taper, so a leg's PMOS lets go before the low side of
that leg comes on.

A rising edge drives t1 high and t2 low for T_A (drive), reverses the bridge
for T_B (reverse), and then lets the rest of the coil current decay through
N1 and a 6.5 Ohm freewheel resistor in series with a switch from t2 to
ground (freewheel). A falling edge mirrors this. The freewheel switch is
gated by the polarity state, so it never conducts against the drive.
tx_por holds all bridge switches off but the freewheel ones while VDD_TX
ramps, and resets the polarity state to that of a falling edge.

3.2 Receiver
------------

rx_frontend terminates the coil in 74 Ohm and couples the live end to E
through 294 fF into a light shunt, so E carries about 0.7 of the coil
voltage on a mid-supply bias V_mid. ST_H fires when E rises above
V_mid + V_t and ST_L when E falls below V_mid - V_t.

Each Schmitt is one input transistor that rests just below its trip
current, an NMOS for ST_H and a PMOS for ST_L. E reaches its gate through
200 fF of cap_cmim, which passes about 0.8 of E, and the gate is biased
through 150 kOhm at 0.88 of the gate voltage that a matched replica needs
for the load current. V_t therefore follows the device threshold, not the
supply, and tracks V_mid through the coupling. Past the threshold the
input current grows with the overdrive well beyond the load current, so
the Schmitt fires fully at slow_cold, where an inverter held at its own
trip point would sit in weak inversion. The bias is a resistor into a
diode with no loop, so it needs no start-up circuit.

A firing starts its stretcher, whose rppd timer into the gate capacitance
of a PMOS gives a non-retriggerable blanking pulse of W_b. The gate
capacitance moves against the resistor over the corners, and it sets in
only once the ramp is a PMOS threshold below VDD, which is later with slow
transistors when cold. A wide inverter reads the ramp, so that its trip
point does not lag at the low supply when cold. Both narrow the spread of
W_b, so one timer covers the freewheel tail with fast transistors when hot
and still ends before the next edge's lobe with slow transistors when
cold. ST_H's timer resistor is 10 % longer than ST_L's (13 against
11.8 um): ST_H's blanking holds ST_L, whose threshold is the lower one with
fast transistors when hot, through the tail that follows a rising edge,
while ST_L's blanking ends close to the next rising edge's lobe at slow.
While either
blanking pulse runs, series switches cut the source of both input devices
and pull-ups (ST_H) or pull-downs (ST_L) hold both at rest. This blanks the
other Schmitt against the counter lobe and clears the one that fired, so no
Schmitt stays fired past its own blanking. ST_L's firing also holds ST_H at
rest through an inverter beside ST_L's output stage, before its blanking
arrives, because with slow transistors the counter spike that follows a
falling edge can cross ST_H's threshold before blank_l reaches it. ST_H
sets the output latch and ST_L resets it. rx_por holds both Schmitts at
rest and the latch reset until VDD_RX has reached its level and V_mid and
the gate bias have settled.

3.3 Timing of one edge
----------------------

The diagram below gives one rising edge at the typical corner, with the
times of the channel model's fitted parameters (section 6) counted from IN
at mid-swing. A falling edge gives the mirror image, with ST_L firing and
OUT falling.

.. code-block:: text

    IN        __/'''''''''''''''''''''''''''''''''''''''''''''''''''''''''
                 0
    coil I    ______/''''''\__________    drive T_A 0.59 ns from 0.83 ns,
                    ^0.83   ^1.42         reverse 0.43 ns, then freewheel
    E - V_mid ______/\    ________        signal lobe above V_t (102 mV),
                        \/                counter lobe below -V_t
    fire_h_n  ''''''''''\_/''''''''''     ST_H fires 0.21 ns after E crosses
    blank_h   __________/''''''''\____    W_b 1.14 ns from the firing, holds ST_L
    OUT       ____________/''''''''''''   latch 0.19 ns after the firing
                          ^1.28 ns        propagation delay

3.4 Power-up
------------

rx_por holds OUT low and both Schmitts at rest until VDD_RX has passed a
level of 0.6 to 0.9 V over the corners and a further 120 to 220 ns have
run, so OUT starts low on a 1 us ramp as on a 10 ns one. tx_por holds the
bridge idle while VDD_TX ramps and sets the polarity state as after a
falling edge. tx_code_shift holds the code at 01 while VDD_CORE is absent.

4 Calibration
=============

4.1 Sequence
------------

tx_calibration runs once after reset from VDD_CORE on the 50 MHz CLK. It
steps the code up from 01 and fires one refresh pulse at each code. Each
pulse carries IN's present polarity, so OUT does not change. At the end of
the pulse's reverse phase, tx_residual_sense compares the freewheel node of
the leg that carries the current with gnd_tx and latches the sign of the
coil current that is left. The logic reads that decision through a
two-stage synchroniser 100 ns after the pulse. It keeps the largest code
whose residual is still in the drive direction, sets error and keeps 01
when code 01 already reverses the current, and fires one closing pulse at
the kept code. The whole sequence takes at most 26 CLK cycles (520 ns)
after reset is released, or 14 cycles (280 ns) when it ends in the error.
done then stays high until the next reset.

The diagram below gives a calibration that keeps code 10, because code 11
reverses the current.

.. code-block:: text

    CLK       _/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\_/'\
    busy      ''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''\___
    refresh   ____________/'''''''''''''''''\_________________/'''''''''''''''\___________
    code      ==01==================X===10============X===11==========X===10==============
    residual  xxxxxxxxxxxxxxxxxx 1 xxxxxxxxxxxxxxx 1 xxxxxxxxxxxxx 0 xxxxxxxxxxxxxxxxxxxxx
    done      ________________________________________________________________________/'''

Each transition of refresh is one pulse. The decision is read five CLK
cycles after it, where residual is marked, and the code moves on one cycle
later. The diagram is not to scale.

4.2 Busy rule
-------------

A refresh lobe close to an IN edge can land inside the other lobe's
blanking, or place its counter lobe just after it, and leave OUT wrong until
a later edge. busy is therefore high from reset until 80 ns after the last
refresh transition, at least one CLK cycle before the first, and the gate
driver must hold IN static while busy is high. Reset sets busy at once,
because clearing a high refresh output fires a pulse too. The refresh bench
holds IN this way (section 8).

4.3 Sense and code blocks
-------------------------

tx_residual_sense is a strobed latch with one PMOS input pair for each
leg, because the sensed node sits near and below gnd_tx. It reads the
bridge node of the leg that carries the freewheel current, behind the
freewheel rppd and switch (about 12 Ohm, so 10 % of the 0.24 A peak gives
0.29 V): t2 when its level input is high, after a rising edge, and t1 when
it is low. The level input selects the tail of that leg's pair, so no
switch sits in the signal path. The strobe is taken from the leg's own
reverse PMOS gate, once it has risen almost back to VDD_TX, and opens an
evaluation window of about 3 ns, in which the latch evaluates once the
selected node has fallen below about 1 V, so that it does not read a node
that the still-saturated freewheel switch holds high. Either bridge PMOS
gate going low presets the held decision to the drive direction, so a
pulse whose reverse never reaches the bridge, and so gives no strobe,
reads the sense its current has. The decision is held on VDD_CORE levels
until the next strobe, high while the current is still in the drive
direction. tx instantiates the comparator with tx_edge's delayed level q,
so every channel bench runs it on the live bridge, and the counter bench
prints how many of its four pulses left a positive decision
(residual_positive). Its offsets, decision time and held-decision cases
are given in section 5. tx_code_shift holds code 01 while VDD_CORE is
absent and passes the logic's code once VDD_CORE is up.

4.4 Logic implementation
------------------------

tx_calibration is synthesised and routed by the kit's stock OpenROAD flow
with the sg13g2 standard cells, repaired at the slow and fast library
corners, and timed by OpenSTA with one corner loaded at a time and a 5 %
derate. The results of the flow are given below, from the calib_flow bench
of the run of ``.ci/run`` on a clean clone of commit 4ed0667, which holds
the reset of section 4.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, of them flip-flops
     - 78, 19
   * - Cell area, die area
     - 1,501 um2, 10,190 um2
   * - Detailed-route and antenna violations
     - 0
   * - Setup and hold slack, slow corner (1.08 V, 125 C)
     - 14.82 ns, 0.348 ns
   * - Setup and hold slack, fast corner (1.32 V, -40 C)
     - 15.38 ns, 0.115 ns

5 Electrical Characteristics
============================

The characteristics below are taken at the four corners of section 8, with
the receiver core simulated from the C-only extraction of its layout and
the transmitter, rx_por and the calibration blocks from their schematics,
in the sign-off run of commit bd8c50a (``signoff run`` in the working tree). Minimum
and maximum are over the corners (fast, tt, slow, slow_cold), and the
typical value is that of tt. A figure of a row that is not met is marked
with its limit and stands in ``signoff/pending``.

Fast transistors at 125 C, inside the specification's temperature range
but outside these four corners, are run as well (section 8).

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit, source
   * - Propagation delay, IN to OUT
     - 0.951
     - 1.286
     - 2.064
     - ns
     - at most 3, extracted
   * - Pulse-width distortion
     - 16
     - 37
     - 104
     - ps
     - at most 300, extracted
   * - Pulse-width distortion, 20 mismatch samples at tt
     - 28
     - -
     - 53
     - ps
     - at most 300, extracted
   * - PRBS7 errors at 500 Mb/s
     - 0
     - 0
     - 0
     - errors
     - 0, extracted
   * - Errors, 1 kV ground steps at 50 kV/us during PRBS7
     - 0
     - 0
     - 0
     - errors
     - 0, extracted
   * - Errors, 1 kV ground steps at 130 kV/us during PRBS7
     - 0
     - 0
     - 0
     - errors
     - 0 (stretch), extracted
   * - False edges, counter pulse as strong as the signal
     - 0
     - 0
     - 0
     - edges
     - 0, extracted
   * - Lost isolated edges, counter bench
     - 0
     - 0
     - 0
     - edges
     - 0, extracted
   * - Coil current rise over fall time
     - 1.06
     - 1.54
     - 1.65
     - 
     - at least 1, schematic
   * - Opposite coil current after a pulse, share of peak
     - 0.6
     - 13.9
     - 21.1
     - %
     - at most 10, schematic (not met)
   * - Lowest E
     - -0.34
     - -0.18
     - 0.17
     - V
     - at least -0.5, extracted
   * - Highest E above VDD_RX
     - -0.25
     - 0.12
     - 0.29
     - V
     - at most 0.5, extracted
   * - Lowest t1 or t2
     - -0.51
     - -0.27
     - -0.22
     - V
     - at least -0.5, schematic (not met)
   * - Highest t1 or t2 above VDD_TX
     - -0.26
     - 0.10
     - 0.15
     - V
     - at most 0.5, schematic
   * - IN at mid-swing to 20 mA of coil current, tt and slow corners
     - 0.95
     - -
     - 1.20
     - ns
     - at most 0.9 (tt), 1.3 (slow), schematic
   * - Errors after the supply ramps
     - 0
     - 0
     - 0
     - errors
     - 0, extracted
   * - Supply current of both supplies, 1 Mb/s, tt only
     - 0.378
     - 0.378
     - 0.378
     - mA
     - at most 0.4, extracted
   * - Energy per bit, PRBS7 at 100 Mb/s, tt only
     - 473
     - 473
     - 473
     - pJ/bit
     - at most 150 (stretch, not met), extracted
   * - Errors, transmitter at the opposite process corner
     - 0
     - 0
     - 0
     - errors
     - 0, extracted
   * - Propagation delay, transmitter at the opposite process corner
     - 1.096
     - 1.382
     - 1.833
     - ns
     - at most 3, extracted
   * - Errors through refresh transitions, IN static
     - 0
     - 2
     - 2
     - errors
     - 0, extracted (not met)
   * - Refresh drive width, share of an IN edge's
     - 0
     - 0
     - 0
     - %
     - at least 90, schematic (not met)
   * - Residual comparator offset, no mismatch
     - 0.77
     - 0.77
     - 0.77
     - mV
     - at most 10, schematic
   * - Residual comparator offset, 10 mismatch samples at tt
     - 1.1
     - -
     - 14.8
     - mV
     - at most 58, schematic
   * - Residual comparator, wrong held decisions
     - 0
     - 0
     - 0
     - errors
     - 0, schematic
   * - Residual comparator decision time
     - 1.27
     - 1.76
     - 2.72
     - ns
     - at most 5, schematic
   * - Code level shifter delay
     - 1.66
     - 2.45
     - 3.99
     - ns
     - at most 10, schematic
   * - Code outputs away from 01 with VDD_CORE off
     - 0
     - 0
     - 0
     - outputs
     - 0, schematic
   * - Model propagation delay error, tt only
     - 0.36
     - 0.36
     - 0.36
     - %
     - at most 10, model against extracted
   * - Blanking width W_b of ST_H and ST_L
     - 0.87
     - 1.07
     - 1.32
     - ns
     - plan 1.07 to 1.45, extracted

Two rows of the transmitter are not met. At slow its reverse pulse does not
pass the P taper, so the coil current only freewheels and t1 falls to
-0.51 V, and at the other corners the coil current passes zero after the
reverse phase by up to 22 % of the peak (design failures, sections 1.17,
1.22, 1.24 and 1.33). The margins of the receiver are thin at the slow
corners: ST_H and ST_L fire 0.46 to 0.49 ns after E crosses
V_mid +/- 0.1 V there (delay bench waveforms at commit a6f816a), and the
blanking of one edge ends 0.13 to 0.27 ns before the lobe of an edge 2 ns
later crosses V_t (delay bench waveforms at commit dba5de1, before ST_H's
timer was lengthened). At slow the propagation delay grows with either
timer: ST_H's 10 % longer resistor raised it from 2.017 to 2.064 ns
(sign-off runs of commits dba5de1 and bd8c50a, extracted core), and both timers 11 and
14 % longer took it to 2.197 and 2.542 ns, the latter with a pulse-width
distortion of 447 ps (scratch runs with the resistors scaled in the
extracted netlist of commit 094e426). At fast_hot_rx_high_tx_low PRBS7
lost 11 edges with both timers 3 % longer than at commit 094e426 and none
with 4.5 % (the same scratch runs), so ST_H's timer, 10 % longer, keeps
about 5 % of its resistance in hand there.

The refresh rows are not met at any corner. With IN low the falling refresh
transition sets OUT high against IN about 3 ns later (at tt, slow and fast),
and with IN high a refresh transition fires no drive pulse, because rf_b
trails rf_n by one inverter on the XOR gate of q (design review, finding
21, and design failures, section 1.29). The calibration must therefore not
be run on this transmitter yet. Its comparator and code level shifters meet
their own rows at every corner, and the comparator's offset over 10
mismatch samples at tt is 1.1 to 14.8 mV, against the 58 mV of its row.

The figure below shows the coil current and E over one rising and one
falling edge of the counter bench at tt, slow_cold and fast, from the
sign-off run of commit 24874e9, before the present blanking timer. It is drawn by ``doc/plots/edge_pair.py`` from the bench's waveform
files.

.. image:: plots/edge_pair.png

The propagation delay and the pulse-width distortion over the corners are
shown below, drawn by ``doc/plots/delay_corners.py`` from the same run's
table of values.

.. image:: plots/delay_corners.png

6 Channel Model
===============

6.1 Equations
-------------

``model/`` holds a real-number SystemVerilog model of the channel for
Icarus, which steps its equations on a fixed 2 ps grid. T_LATENCY after IN
at mid-swing, the transmitter drives the coil by
L di/dt = s V_DRIVE - R_LOOP i for T_A, reverses it by
L di/dt = -s V_DRIVE - R_LOOP i for T_B(code) = T_B01 + (code - 1) T_B_STEP,
and lets the current freewheel by L di/dt = -R_FW i, where s is the sense
of the edge. The receiver turns k L di/dt into E through a first-order
low-pass and high-pass with the gain a on V_mid. A ground slew adds
a (3.93 Ohm I_cm + 5 nH dI_cm/dt) with I_cm = 0.11 pF dV_gnd/dt. Each
Schmitt fires T_D after E passes V_mid +/- V_t, if E stays past the
threshold that long, and blanks both Schmitts for W_b from the firing. The
latch follows after T_OUT.

6.2 Parameters and agreement
----------------------------

The model bench fits the parameters at its corner from block runs of the
transmitter, the coil pair and the extracted receiver core (one isolated
edge of each sense, and a slow ramp of E past each threshold), runs the
model on the delay bench's pattern, and compares its propagation delay with
that of the transistor delay bench. CI runs it at tt, where the
specification compares the two, and ``make model-params`` at all four
corners writes the parameter files ``model/params/<corner>.svh``. The
table below gives the values that the model bench fitted at the four
corners at commit bd8c50a, whose files are the committed ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_cold
     - fast
   * - Model tpd (transistors)
     - 1.282 (1.286) ns
     - 1.997 (2.064) ns
     - 1.740 (1.751) ns
     - 0.947 (0.951) ns
   * - Peak coil current
     - 260 mA
     - 276 mA
     - 250 mA
     - 236 mA
   * - Front-end gain, high-pass and low-pass time constants
     - 0.65, 1.86 ns, 86 ps
     - 0.65, 2.52 ns, 87 ps
     - 0.66, 1.85 ns, 84 ps
     - 0.65, 1.67 ns, 87 ps
   * - V_t of ST_H, ST_L
     - 102, 87 mV
     - 108, 91 mV
     - 139, 125 mV
     - 97, 73 mV
   * - T_D of ST_H, ST_L
     - 0.21, 0.23 ns
     - 0.44, 0.53 ns
     - 0.40, 0.47 ns
     - 0.14, 0.15 ns
   * - W_b of ST_H, ST_L
     - 1.14, 1.05 ns
     - 1.43, 1.32 ns
     - 1.41, 1.30 ns
     - 1.00, 0.91 ns
   * - Latch delay, set and reset
     - 0.19, 0.20 ns
     - 0.31, 0.32 ns
     - 0.31, 0.32 ns
     - 0.13, 0.13 ns

The firing delay is counted from the model's own E crossing, so that the
model's threshold and delay together give the transistors' firing time.
The transmitter values are effective fits and not device values. At slow,
where the reverse does not reach the bridge, the fit gives R_LOOP 0.27 Ohm
and V_DRIVE 1.75 V, and at the other corners the fitted reverse runs past
zero, as the transistors' current does. T_B_STEP is the plan's 30 ps, since
the block runs are at code 01 alone. The bench also reads the committed
parameter file of its corner, which the calibration bench uses, and prints
the largest change of a fitted parameter against its own fit
(params_change_pct). CI holds it to 2 % at tt. The effective loop
resistance is the most sensitive value: the solver tolerance of the
channel benches moved it by 9.9 % at tt and by 37 % at slow, where it is
near zero. The transmitter fit starts from two reverse times and two
freewheel resistances and keeps the best, because the current's tail
leaves shallow minima far from the circuit (design failures, section
1.36).

Because T_D is counted from the model's own E crossing, the model's delay
agrees with the transistors' for an isolated edge whatever the lobe's size.
In a run that refitted the tt blocks of the sign-off run with the
front-end gain at 0.45 of its value, the agreement was still 0.02 %. The
agreement figure therefore shows that the fit is consistent, and not that
the lobe at E is right, on which the common-mode sweep depends. Counting
T_D from the transistors' E crossing gave 4 false edges at fast in the
model, so the lobe's amplitude needs a figure of its own (listed).

6.3 Long runs
-------------

The model carries the runs that are too long for the transistors. ``make
model-prbs15`` and ``make model-cm-sweep`` were run at commit bd8c50a with
each corner's parameter file. PRBS15 at 500 Mb/s (32,767 bits) gave no
error at any corner. The common-mode sweep raises the slew of a 1 kV ground
step during PRBS7 at 500 Mb/s by 1.25 from 50 kV/us until the first error
and then bisects, up to 1000 kV/us, where the source's 1 ns rounding and
not the ramp sets the slew. The table below gives the highest passing and
the first failing slew.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising ground step
     - Falling ground step
   * - tt
     - 311, fails at 315 kV/us
     - 1000 kV/us, no failure
   * - slow
     - 343, fails at 347 kV/us
     - 306, fails at 311 kV/us
   * - slow_cold
     - 417, fails at 422 kV/us
     - 144, fails at 146 kV/us
   * - fast
     - 294, fails at 298 kV/us
     - 249, fails at 252 kV/us

At slow_cold with the falling step the ramp takes about 40 mV off the lobe
of a rising data edge at E, the lobe then stays past V_t for less than the
0.40 ns firing delay, and ST_L fires on the counter lobe instead. That
margin above the 130 kV/us stretch row is thin. The model adds the common
mode at E without the front end's high-pass, as the plan's formula does, so
its failing slews are pessimistic (14 mV against 0.05 mV at E 10 ns into a
50 kV/us ramp at tt, by the model's equations with and without the
high-pass). The figure below is drawn by
``doc/plots/cm_sweep.py`` from the record of the same run.

.. image:: plots/cm_sweep.png

7 Application Notes
===================

7.1 Supply order and default output
-----------------------------------

IN must be low while either supply ramps and until the receiver has
released. OUT then starts low on a 1 us ramp as on a 10 ns one, and the
first edge of IN is received. With IN high at power-up OUT stays low until
the first edge, and that first falling edge can set OUT high instead (design
review, finding 16). VDD_CORE may come up in any order with VDD_TX, because
tx_code_shift holds code 01 until it does.

7.2 Calibration
---------------

The calibration is optional, and every figure of section 5 is taken at code
01 without it. It must not be run on the present transmitter, whose refresh
path sets OUT against IN and fires no pulse with IN high (section 5). Once
that is mended, the gate driver must hold IN static while busy is high
(section 4.2), and must release the logic's reset only once VDD_TX is
up, because without it the residual output reads the drive direction.
tx brings out one residual output for the leg that IN's present level
uses. With the present transmitter the model's residual at
code 01 is already negative at tt, slow_cold and fast, so the calibration
ends in the error there and keeps 01 (calib_bench on the fitted parameter
files). At slow the model keeps code 11 because its code step is the plan's
30 ps. On the transistors code 10 already reverses the current at slow
(section 10.1), so the calibration there keeps 01.

tx_calibration's refresh output swings to VDD_CORE and does not switch
tx's refresh input, which needs VDD_TX levels. No level shifter for refresh
is built, so the calibration cannot drive tx yet. A refresh input held at
VDD_CORE's high level draws current from VDD_TX, so it must rest low.

7.3 Supply decoupling
---------------------

tx holds no decoupling capacitance. Its bridge draws the coil current's
peak (section 6.2) from VDD_TX within about 1 ns of each edge, so VDD_TX
must be decoupled to gnd_tx beside tx. Every figure of this datasheet is
taken with VDD_TX and VDD_RX applied at the cells' pins with no series
impedance.

8 Verification
==============

The benches run at four corners, listed below. VDD is the receiver supply.
The transmitter supply and the coupling factor k follow the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD_RX
     - VDD_TX
     - Temperature
     - k
   * - tt
     - tt
     - 1.2 V
     - 3.3 V
     - 27 C
     - 0.3
   * - slow
     - ss, passives wcs
     - 1.08 V
     - 3.0 V
     - 125 C
     - 0.2
   * - slow_cold
     - ss, passives wcs
     - 1.08 V
     - 3.0 V
     - -40 C
     - 0.2
   * - fast
     - ff, passives bcs
     - 1.32 V
     - 3.6 V
     - -40 C
     - 0.4

The specification's ranges also hold fast transistors at 125 C, which the
four corners take only at -40 C, and the two supplies are separate, so each
end of one range meets each end of the other. ``signoff/altispan_hot.toml``
runs the prbs7 and delay benches in CI with ff transistors, bcs passives,
125 C and k 0.4 at four supply pairs: fast_hot_high (VDD_RX 1.32 V,
VDD_TX 3.6 V), fast_hot_low (1.08 V, 3.0 V), fast_hot_rx_high_tx_low
(1.32 V, 3.0 V) and fast_hot_rx_low_tx_high (1.08 V, 3.6 V). Both rows are
met at all four. PRBS7 gives no error, and the delay bench gives a
propagation delay of 1.149, 1.384, 1.292 and 1.236 ns and a pulse-width
distortion of 18, 32, 41 and 24 ps, with W_b of ST_H 1.11, 1.13, 1.11 and
1.14 ns (sign-off run of commit bd8c50a, extracted core, transmitter
from its schematic). With VDD_TX at 3.0 V the reverse
pulse does not pass the P taper, so the coil current freewheels from its
peak, and at VDD_RX 1.32 V the Schmitts are fastest; ST_L, whose threshold
is the lower one with fast transistors when hot, then needs ST_H's
blanking to last longer than about 1.06 ns (design failures, sections
1.38 and 1.39).

The supplies are applied at the cells' pins with no series impedance and
no decoupling (section 7.3).

Each channel bench ramps both supplies from zero in 10 ns, waits 300 ns for
the power-on resets and the bias, and then applies its pattern. IN comes
from a VDD_TX source with 100 ps edges through 200 Ohm, and OUT drives an
sg13g2_inv_4 and 20 fF. An error is an IN edge without an OUT edge of the
same sense within 3 ns, an OUT edge that no IN edge explains, or OUT at
another level than IN when the pattern starts. The error count, the delay
and the coil-current slopes are measured by ``measure/channel.py`` from the
waveforms that each bench writes. The benches and their figures are listed
below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Pattern
     - Figures
   * - prbs7, cmti
     - PRBS7 at 500 Mb/s, with 1 kV ground ramps at 50 and 130 kV/us
     - errors
   * - delay, crossing
     - 16 bits at 500 Mb/s, the crossing bench with the transmitter at
       the opposite process corner
     - propagation delay, pulse-width distortion, W_b
   * - counter
     - four isolated edges 40 ns apart
     - false and missed edges, slope ratio, E and bridge extremes, latency
   * - supply, energy
     - 1 Mb/s alternating data, PRBS7 at 100 Mb/s
     - supply current, energy per bit
   * - startup, startup_fired
     - 1 us supply ramps, ST_H fired at power-up
     - errors
   * - refresh
     - refresh transitions at both IN levels around one IN edge of each
       sense
     - OUT edges, refresh pulse width and peak against an IN edge's
   * - residual_sense, code_shift
     - bisection of a small input step, VDD_CORE off and on
     - offset, decision time, held and passed codes
   * - model
     - block runs, the model and the transistors on the delay pattern
     - model tpd error, fitted parameters, their change against the
       committed parameter file
   * - calib_bench, calib_reset, calib_flow
     - model transmitter at each corner and at a crossing before, between
       and after the codes; reset in Icarus; the stock flow
     - failures, unknown outputs, violations, slack

The CI run of commit 24874e9 (``.ci/run`` on a clean clone with an empty
HOME and shared/ beside it, 8 cores, no other load) took 19 minutes 24
seconds and 139 CPU minutes, against the budget of 150. The table below
gives the analysis time that ngspice printed for each bench, as the
longest single run and the sum over the bench's runs, mismatch samples
included. The residual bench prints only its last analysis, so its time is
taken from a separate run of the bench at the four corners side by side
(about 77 s a run). The channel benches take trtol 14 from the channel
fixture (design failures, section 1.35). With the residual comparator in
tx they took about 70 % more than without it (86 CPU minutes in all in the
run of commit 224d044). A second run on a clean clone of commit da397cc, whose
circuits and benches are those of 24874e9, took 17 minutes and 126 CPU
minutes with the same figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run
     - All runs
   * - cmti (50 and 130 kV/us)
     - 8
     - 336 s
     - 2449 s
   * - delay (4 corners, 20 samples at tt, 10 at slow_cold)
     - 34
     - 75 s
     - 2106 s
   * - prbs7
     - 4
     - 387 s
     - 1372 s
   * - residual_sense (4 corners, 10 samples at tt)
     - 14
     - about 77 s
     - about 1080 s
   * - energy
     - 1
     - 335 s
     - 335 s
   * - startup and startup_fired
     - 5
     - 87 s
     - 288 s
   * - crossing
     - 4
     - 51 s
     - 187 s
   * - counter
     - 4
     - 52 s
     - 184 s
   * - refresh
     - 4
     - 40 s
     - 140 s
   * - model (block runs and the transistor delay bench, tt)
     - 1
     - 99 s
     - 99 s
   * - supply
     - 1
     - 41 s
     - 41 s
   * - code_shift
     - 4
     - 3 s
     - 9 s

Three circuit faults, one layout fault and one logic fault are planted as
patches in ``tests/faults`` and must each be caught: the reverse timer of
the transmitter at the wrong length (counter_slope), the stretcher's timer
capacitor at the bias devices' length, which moves the model's blanking
(core_errors), ST_L's hold switch wired to its own blanking (core_errors),
ST_H's timer drawn at the width of the Schmitt ladders (core_errors), and
the calibration keeping the code after the residual turned negative
(calibration_bench).

9 Layout of the Receiver Core
=============================

rx_core is drawn by ``layout/rx_core.py`` from the kit's PCells and is
checked by the kit's DRC deck and by LVS in ``signoff/rx_core.toml``. It
holds 24,594 um2 with 924 fF of extracted wiring (sign-off run of commit
bd8c50a). The front end lies at the bottom with E on the vertical axis, the
Schmitt pair at the top with its V_t resistors against the axis and dummies
at the array ends, and the two stretchers on either side, ST_L's mirrored,
with both timer resistors interleaved right of E (ST_H's segments and the
row's dummies 6.5 um long, ST_L's 5.9 um) and each timer capacitor
in its stretcher's PMOS row. ST_H has an NMOS and ST_L a PMOS
input, so the two Schmitt halves are complements and not mirror images.
The picture is made by ``layout/snapshot.py`` from the built GDS.

.. image:: plots/rx_core_layout.png

10 Runs Outside CI
==================

10.1 Delay codes
---------------

``make counter-codes`` runs the counter bench at each of the four delay
codes at the four locked corners and with the passives crossed against the
transistors (fast_wcs and slow_bcs of section 10.3). The table below gives the
run on the schematic transmitter and the extracted receiver core at commit
2e053a4. The current left is taken once the reverse PMOS's gate is back at
90 % of VDD_TX (a negative share has already changed sign), and the
opposite current is the largest current of the opposite sign after the
pulse. No run gave a false edge.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - Current left
     - Opposite current
     - Slope ratio
     - Lowest, highest bridge node
   * - 00
     - tt
     - 100 % (no reverse)
     - 0.7 %
     - 0.69
     - -0.27 V, VDD_TX - 0.21 V
   * - 00
     - slow
     - 100 % (no reverse)
     - 0.7 %
     - 0.86
     - -0.67 V, VDD_TX - 0.26 V
   * - 00
     - slow_cold
     - 100 % (no reverse)
     - 0.7 %
     - 0.79
     - -0.46 V, VDD_TX - 0.20 V
   * - 00
     - fast
     - 100 % (no reverse)
     - 0.8 %
     - 0.47
     - -0.16 V, VDD_TX - 0.18 V
   * - 00
     - fast_wcs
     - 56 %
     - 0.9 %
     - 1.17
     - -0.17 V, VDD_TX - 0.18 V
   * - 00
     - slow_bcs
     - 100 % (no reverse)
     - 0.6 %
     - 0.85
     - -0.67 V, VDD_TX - 0.26 V
   * - 01
     - tt
     - 32 %
     - 13.8 %
     - 1.54
     - -0.26 V, VDD_TX + 0.10 V
   * - 01
     - slow
     - 100 % (no reverse)
     - 0.7 %
     - 1.07
     - -0.66 V, VDD_TX - 0.26 V
   * - 01
     - slow_cold
     - 10 %
     - 21.8 %
     - 1.66
     - -0.41 V, VDD_TX + 0.15 V
   * - 01
     - fast
     - 36 %
     - 14.8 %
     - 1.31
     - -0.21 V, VDD_TX - 0.07 V
   * - 01
     - fast_wcs
     - 3 %
     - 43.6 %
     - 1.33
     - -0.66 V, VDD_TX + 0.03 V
   * - 01
     - slow_bcs
     - 100 % (no reverse)
     - 0.6 %
     - 0.85
     - -0.67 V, VDD_TX - 0.26 V
   * - 10
     - tt
     - -12 %
     - 42.6 %
     - 1.56
     - -0.74 V, VDD_TX + 0.09 V
   * - 10
     - slow
     - -34 %
     - 45.2 %
     - 1.86
     - -0.85 V, VDD_TX + 0.11 V
   * - 10
     - slow_cold
     - -30 %
     - 48.2 %
     - 1.66
     - -0.84 V, VDD_TX + 0.15 V
   * - 10
     - fast
     - 3 %
     - 42.6 %
     - 1.34
     - -0.60 V, VDD_TX + 0.03 V
   * - 10
     - fast_wcs
     - -22 %
     - 64.0 %
     - 0.31
     - -0.86 V, VDD_TX + 0.02 V
   * - 10
     - slow_bcs
     - 100 % (no reverse)
     - 0.6 %
     - 1.02
     - -0.68 V, VDD_TX - 0.26 V
   * - 11
     - tt
     - -30 %
     - 55.9 %
     - 0.34
     - -0.89 V, VDD_TX + 0.09 V
   * - 11
     - slow
     - -51 %
     - 59.4 %
     - 0.44
     - -1.00 V, VDD_TX + 0.11 V
   * - 11
     - slow_cold
     - -48 %
     - 60.9 %
     - 0.40
     - -0.99 V, VDD_TX + 0.15 V
   * - 11
     - fast
     - -13 %
     - 57.2 %
     - 0.26
     - -0.75 V, VDD_TX + 0.02 V
   * - 11
     - fast_wcs
     - -33 %
     - 75.0 %
     - 0.33
     - -0.96 V, VDD_TX + 0.02 V
   * - 11
     - slow_bcs
     - -9 %
     - 33.7 %
     - 1.84
     - -0.68 V, VDD_TX + 0.13 V

No code meets the opposite-current row (10 %), the slope row and the
bridge rows together at any corner. Code 00 gives no reverse at the bridge
but at fast_wcs, so the fall is slower than the rise. Code 01 reverses the
current by 14 to 44 % where its reverse reaches the bridge and gives none
at slow and slow_bcs. Codes 10 and 11 reverse it by 34 to 75 %. The step
from code 01 to code 10 moves the opposite current from 14 to 43 % at tt,
far more than the band that the calibration needs (design failures,
sections 1.24 and 1.33), so the calibration cannot find a valid code on
this transmitter (calibration_outcome, listed).

10.2 Earlier code runs
----------------------

The counter bench was run at delay codes 00 and 11 at the slow and fast
corners by ``make counter-codes`` at commit b36ea01, on the schematic. The
table below also gives code 01 from the CI run of the same commit. The
current left is taken as P2's gate passes mid-supply after the first rising
edge, as a share of the peak.

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - Current left
     - Slope ratio
     - False edges
     - Lowest, highest bridge node
   * - 00
     - slow
     - 65 %
     - 1.31
     - 0
     - -0.64 V, VDD_TX + 0.75 V
   * - 00
     - fast
     - 100 %
     - 0.92 (fails)
     - 0
     - -0.29 V, VDD_TX + 0.21 V
   * - 01
     - slow
     - 36 %
     - 1.26
     - 0
     - -0.83 V, VDD_TX + 0.75 V
   * - 01
     - fast
     - 85 %
     - 1.26
     - 0
     - -0.29 V, VDD_TX + 0.26 V
   * - 11
     - slow
     - 2 %
     - 0.47 (fails)
     - 0
     - -0.99 V, VDD_TX + 0.75 V
   * - 11
     - fast
     - 62 %
     - 1.32
     - 0
     - -0.55 V, VDD_TX + 0.17 V

At code 00 the reverse phase at the fast corner ends before P2 conducts, and
the slope ratio falls below 1. At code 11 the reverse phase at the slow
corner ends at the zero crossing (2 % left) and the slope ratio falls to
0.47, so a residual that is only just positive does not make a code safe.
No code gives a false edge.

The transmitter of the present design was run the same way by ``make
counter-codes`` on the working tree of its branch at commit 460e85c, with
the receiver of the first cut. No code gives a false edge, but codes 00 and
11 fail as the table below gives, so the code step is far larger than the
plan's 30 ps (design failures, sections 1.22 and 1.24).

.. list-table::
   :header-rows: 1

   * - Code
     - Corner
     - Current left
     - Opposite current
     - Slope ratio
     - Lowest bridge node
   * - 00
     - slow
     - 100 % (no reverse)
     - 0.7 %
     - 0.86 (fails)
     - -0.67 V
   * - 00
     - fast
     - 100 % (no reverse)
     - 0.8 %
     - 0.47 (fails)
     - -0.16 V
   * - 11
     - slow
     - -51 % (reversed)
     - 59 %
     - 0.44 (fails)
     - -1.00 V
   * - 11
     - fast
     - -13 % (reversed)
     - 57 %
     - 0.26 (fails)
     - -0.75 V

10.3 Crossed corners
--------------------

Each block's shortest bench was run by ``make crossed`` at commit a6f816a
(receiver core extracted) at four corners that the locked set does not
hold. Slow transistors when cold are the locked corner slow_cold itself.
The crossed corners are listed below, each with k and VDD_TX as given.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - rppd and cap_cmim
     - VDD_RX, VDD_TX
     - Temperature
     - k
   * - fast_hot_low
     - ff
     - bcs
     - 1.08 V, 3.0 V
     - 125 C
     - 0.4
   * - fast_wcs
     - ff
     - wcs
     - 1.32 V, 3.6 V
     - -40 C
     - 0.4
   * - slow_bcs
     - ss
     - bcs
     - 1.08 V, 3.0 V
     - 125 C
     - 0.2
   * - slow_cold_bcs
     - ss
     - bcs
     - 1.08 V, 3.0 V
     - -40 C
     - 0.2

The results are given below. The counter bench gives the transmitter's
figures, the delay and core benches the channel's and the drawn core's, the
Schmitt bench the thresholds, and the reset bench the release on the 1 us
ramp. A figure that misses its row or the plan's target is marked "fails".

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - fast_wcs
     - slow_bcs
     - slow_cold_bcs
   * - Current left after the reverse phase
     - 100 % (no reverse)
     - 3 %
     - 100 % (no reverse)
     - 100 % (no reverse)
   * - Opposite current
     - 0.7 %
     - 43.6 % (fails)
     - 0.6 %
     - 0.7 %
   * - Slope ratio
     - 0.78 (fails)
     - 1.33
     - 0.85 (fails)
     - 0.79 (fails)
   * - Lowest bridge node
     - -0.33 V
     - -0.66 V (fails)
     - -0.67 V (fails)
     - -0.46 V
   * - False and missed edges, counter bench
     - 2, 2 (fails)
     - 0, 0
     - 0, 0
     - 0, 0
   * - Delay bench
     - 5 errors (fails)
     - 0 errors, 1.13 ns, 189 ps
     - 0 errors, 2.12 ns, 147 ps
     - 0 errors, 1.87 ns, 142 ps
   * - W_b of ST_H
     - 0.92 ns
     - 0.91 ns
     - 1.10 ns
     - 1.15 ns
   * - Core bench errors
     - 0
     - 0
     - 0
     - 0
   * - V_t of ST_H and ST_L
     - 69 and 46 mV (fails)
     - aborted (fails)
     - 107 and 99 mV
     - 136 and 133 mV (fails)
   * - Reset release on the 1 us ramp
     - 0.52 V
     - 0.99 V
     - 0.93 V
     - 1.08 V

The transmitter's reverse window is set by an rppd and cap_cmim timer
against gate delays. With bcs passives the window is too short to pass the
P taper, so no reverse reaches the bridge and the slope ratio falls below 1,
and with wcs passives and fast transistors it is too long and the current
passes zero by 44 %. The transmitter has not changed since commit 4299ae1,
and its figures in this run equal those of the run there. The receiver, with
the shorter blanking and faster Schmitts of design failures section 1.27,
now passes the delay and core benches with slow transistors and bcs
passives, where it lost edges at commit 4299ae1. At fast_hot_low its
blanking of 0.9 ns no longer covers the tail that the transmitter leaves
without a reverse, so the delay bench loses 5 edges and the counter bench
2. Its thresholds follow the device thresholds, so they fall below 80 mV
with fast transistors. The Schmitt bench at fast_wcs aborted with a time
step too small on the front end's coupling capacitor at 105 ns, so its
thresholds were not measured there (79 and 48 mV at commit 4299ae1). These
cases are listed in ``signoff/pending`` and in the design failures,
sections 1.26 and 1.28. The channel with the transmitter die at the opposite process corner is
the crossing bench of the CI run (section 5). These runs predate the
blanking timer of commit 879ffe7 and were not repeated with it. With that
timer the channel passes prbs7 and the delay bench at fast_hot_low in CI
(section 8).
