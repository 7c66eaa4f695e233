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
two 250 um coils outside the core, modelled as 5 nH with 3.93 Ohm each.

2 Ports
=======

The transmitter top cell ``tx`` and the receiver top cell ``rx`` have the
following ports.

.. list-table::
   :header-rows: 1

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
     - every transition fires one drive pulse of IN's present polarity
   * - tx
     - code1, code0
     - input
     - reverse-phase delay code, 01 unless calibrated
   * - tx
     - t1, t2
     - output
     - H-bridge outputs to the transmitter coil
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

3 Operation
===========

3.1 Transmitter
---------------

tx_edge buffers IN and forms drive_p as IN and not q, and drive_n as not IN
and q, where q is IN delayed by T_A through four small gates and inverted by
each transition of refresh. The edge of IN therefore reaches the bridge
through seven stages (an inverter, a NOR gate, the driver's input gate and a
four-stage taper) without waiting for the delay line, and a refresh
transition fires a pulse of IN's present polarity. tx_fall_delay forms each
reverse window from the end of its drive pulse and an rppd and cap_cmim
timer, whose capacitance the delay code extends. tx_driver drives each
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
of an NMOS gives a non-retriggerable blanking pulse of W_b. The gate
capacitance moves against the resistor over the corners, which narrows the
spread of W_b that an rppd and cap_cmim timer would have. While either
blanking pulse runs, series switches cut the source of both input devices
and pull-ups (ST_H) or pull-downs (ST_L) hold both at rest. This blanks the
other Schmitt against the counter lobe and clears the one that fired, so no
Schmitt stays fired past its own blanking. ST_L's firing also holds ST_H at
rest through an inverter beside ST_L's output stage, before its blanking
arrives, because with slow transistors the counter spike that follows a
falling edge can cross ST_H's threshold before blank_l reaches it. ST_H
sets the output latch and
ST_L resets it. rx_por holds both Schmitts at rest and the latch reset
until VDD_RX has reached its level and V_mid and the gate bias have
settled.

3.3 Calibration and refresh
---------------------------

The start-up calibration of the delay code is not built yet. The refresh
path of tx_edge was simulated on the transmitter alone at tt only, where a
rising refresh transition fires a pulse 1.2 ns late with a peak of 186 mA
and a falling one fires none (design review, finding 21). When the
calibration is built, it fires refresh pulses, which carry IN's present polarity, so OUT does not
change. A refresh lobe close to an IN edge can still land inside the other
lobe's blanking, or place its counter lobe just after it, and leave OUT wrong
until a later edge. The calibration therefore gets a busy output, and the
gate driver must hold IN static from before the first refresh until 2 ns
after the last.

3.4 Power-up
------------

rx_por holds OUT low and both Schmitts at rest until VDD_RX has passed a
level of 0.6 to 0.9 V over the corners and a further 120 to 220 ns have
run, so OUT starts low on a 1 us ramp as on a 10 ns one. tx_por holds the
bridge idle while VDD_TX ramps and sets the polarity state as after a
falling edge. IN must therefore be low while either supply ramps and until
the receiver has released. With IN high at power-up OUT stays low until the
first edge, and that first falling edge can set OUT high instead (design
review, finding 16).

4 Characteristics
=================

The characteristics are those of the receiver core extracted from its
layout (C only) with the transmitter and rx_por from their schematics, at
the corners of section 5. The table of results, with the limit of each row,
the figure at each corner and the run that made it, stands in the README so
that it is kept in one place. The rows that are not met are listed in
``signoff/pending`` with their figures.

The figure below shows the coil current and the data edges of the counter
bench at the typical corner, from the CI run of commit 68b0051. It is drawn
by ``doc/plots/counter_edges.py`` from the bench's waveform file.

.. image:: plots/counter_tt.png

The channel meets the rows of PRBS7, delay, pulse-width distortion,
common-mode transients (50 and 130 kV/us), counter pulses and start-up at
all four corners, and the delay bench loses no edge in any of 10 mismatch
samples at slow_cold (full sign-off run of commit a6f816a). The margins are
thin at the slow corners: ST_H and ST_L fire 0.46 to 0.49 ns after E
crosses V_mid +/- 0.1 V there, and the blanking of one edge ends 0.13 to
0.25 ns before the lobe of an edge 2 ns later crosses (delay bench
waveforms of the same netlist). The transmitter misses two rows: at slow
its reverse does not reach the bridge and t1 falls to -0.66 V, and at the
other corners the coil current passes zero after the reverse phase by up
to 22 % of the peak. The design failures, sections 1.21 to 1.28, give the
causes.

4.1 Layout of the receiver core
-------------------------------

rx_core is drawn by ``layout/rx_core.py`` from the kit's PCells and is
checked by the kit's DRC deck and by LVS in ``signoff/rx_core.toml``. It
holds 22,878 um2 with 898 fF of extracted wiring (run of commit a6f816a).
The front end lies at the bottom with E on the vertical axis, the Schmitt
pair at the top with its V_t resistors against the axis and dummies at the
array ends, and the two stretchers on either side, ST_L's mirrored, with
both timers interleaved right of E. ST_H has an NMOS and ST_L a PMOS input,
so the two Schmitt halves are complements and not mirror images. The
picture is made by ``layout/snapshot.py`` from the built GDS.

.. image:: plots/rx_core_layout.png

5 Verification
==============

The benches run at four corners, listed below. VDD is the receiver supply;
the transmitter supply and the coupling factor k follow the corner.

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

Each bench ramps both supplies from zero in 10 ns, waits 300 ns for the
power-on resets and the bias, and then applies its pattern. IN comes from a
VDD_TX source with 100 ps edges through 200 Ohm, and OUT drives an
sg13g2_inv_4 and 20 fF. An error is an IN edge without an OUT edge of the
same sense within 3 ns, an OUT edge that no IN edge explains, or OUT at
another level than IN when the pattern starts. The error count, the delay
and the coil-current slopes are measured by ``measure/channel.py`` from the
waveforms that each bench writes.

6 Runs Outside CI
=================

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

6.1 Crossed corners
-------------------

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
the crossing bench of the CI run (README).
