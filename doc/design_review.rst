.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings of the channel plan
.. ----------------------------------------------------------------------------

1 Design Review
===============

The plan was reviewed twice by reviewers who had no part in it and were given
only the requirement and the plan. Its budgets were reviewed once more after
the first cut, by a reviewer given the requirement, the plan and the figures
of that cut (findings 10 to 14). They worked cases through by hand, and each
finding below held for the plan as it then stood. The redesigned
transmitter and receiver cells were then read by one more reviewer, given
only the requirement, the plan and the cells, who ran the project's benches
and decks of its own on the cells as they stood at commit 4d51e8f
(findings 15 to 22). The calibration logic and the channel model were read
by one more reviewer, given the requirement, the plan and those files, who
ran their benches and cases of its own at commit 8fd977e (findings 23 to
26). The revised transmitter plan (edges and levels at the bridge, ratio
codes, refresh through an ordinary edge event, time-outs) was read by one
more reviewer by hand calculation, given the requirement, the revised plan,
the transmitter cells and the measured failures of commit 9d59654
(findings 27 to 31). The rebuilt residual comparator was read by one more
reviewer, given the requirement, the plan and the cell with its bench, who
ran it on the present transmitter with the coil pair and on a bridge of
its own at commit d558d46 (findings 32 to 36). The table gives the failing
case, its severity, the fix taken into the design, and the bench or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reverse phase timed by gate delays against the coil's L/R. At slow the
       current overshoots and a third lobe refires ST_H, so the next falling
       edge is lost. At fast a third of the peak is left and decays slowly,
       so the fall is slower than the rise.
     - serious
     - The reverse phase at code 01 ends short of the zero crossing at every
       corner and the rest decays through small freewheel switches with a
       loop resistance several times the drive loop. The stretcher is
       non-retriggerable.
     - counter bench at every corner (slope ratio, false edges, current left
       after the reverse phase); prbs7 at every corner; ``make counter-codes``
       (codes 00 and 11 at slow and fast, recorded in the datasheet, section 6).
   * - 2
     - Schmitts bistable at power-up. ST_H comes up fired, the latch is set
       with IN low, and OUT is the inverse of IN from then on.
     - serious
     - rx_por holds both Schmitts at rest through their hold devices and the
       latch reset until V_mid has settled. Every stretcher pulse holds both
       Schmitts, so the one that fired is cleared within its own blanking.
     - startup row at every corner; the project row startup_fired, which
       fires ST_H at release and needs correct data from the second edge.
   * - 3
     - Counter lobe about twice the signal at E, so E falls below -0.5 V at
       fast. At slow the short lobe is filtered to 0.18 to 0.26 V and stays
       above threshold for less than t_d. At slow_cold a threshold set by
       device ratios rises with Vth.
     - serious
     - The high-pass divides by about 0.7 into a light shunt, R_term near
       75 Ohm damps the coil, and the Schmitt thresholds are set by a
       resistor divider around a mid-supply inverter, so they track V_mid.
     - prbs7 and cmti at slow and slow_cold; the project rows on the lowest
       and highest E of the counter bench at every corner.
   * - 4
     - The calibration logic had no supply or clock, and a gated IN lost an
       edge during calibration and at handover.
     - major
     - The logic runs from VDD_CORE on CLK and fires refresh pulses of IN's
       present polarity, so IN is never gated.
     - not built yet; listed in signoff/pending.
   * - 5
     - CPU time of the long benches with a capped step was 108 to 139
       minutes before faults.
     - major
     - Quiet stretches run on ngspice's own step control with a large tmax,
       the supply bench covers one 2 us period, and faults aim at short
       benches.
     - the CI run, whose CPU times the README records.
   * - 6
     - The blanking window is narrow once a slow transmitter meets a fast
       receiver, and the locked corners put both dies at one corner.
     - minor
     - W_b comes from an rppd and cap_cmim timer centred on the counter-lobe
       timing.
     - crossed-corner runs of each block's shortest bench; the crossing bench
       is not built yet and is listed in signoff/pending.
   * - 7
     - A refresh pulse close to an asynchronous IN edge. A refresh lobe that
       lands inside the other lobe's blanking, or whose counter lobe follows
       the end of it, leaves OUT at the wrong level until a later edge.
     - serious
     - The calibration logic gets a busy output, and the gate driver holds IN
       static from before the first refresh until 2 ns after the last. The
       rule stands in the datasheet's calibration section.
     - not built yet; a transmitter bench with refresh active is listed in
       signoff/pending with the calibration logic.
   * - 8
     - The slow-corner signal lobe is too short to fire a Schmitt under
       common mode. The budget compared only the peak, while the lobe is
       above V_t plus common mode plus 50 mV for about 0.1 ns against a
       t_d of 0.2 ns.
     - serious
     - The time above threshold is budgeted. The bridge is sized for a
       lower drive loop resistance, which lengthens the lobe, and the
       front end divides by about 0.7 instead of 0.5.
     - prbs7 and cmti at slow and slow_cold.
   * - 9
     - The coil current drives t1 below ground and t2 above VDD_TX at each
       reversal, and the freewheel current asks for -1.7 V at t1, which
       forward-biases drain junctions and injects into the substrate.
     - serious
     - The bridge switches drop less than 0.5 V at the peak current, and the
       freewheel phase keeps the low-side switch of the negative end on and
       puts its resistance between the other end and ground.
     - the project rows on the lowest and highest t1 and t2 of the counter
       bench at every corner.
   * - 10
     - The slow-corner signal lobe of 0.22 V decays with a time constant of
       0.63 ns and stays above V_t plus common mode plus 50 mV for only 0.08
       and 0.01 ns at slow and slow_cold, against a t_d of 0.2 ns.
     - serious
     - The lobe at E is at least 0.30 V at slow and slow_cold, and V_t is
       held between 80 and 110 mV at every corner.
     - the Schmitt bench (thresholds and firing delay on a lobe of the
       slow_cold size); prbs7 and cmti at slow and slow_cold.
   * - 11
     - With three times the drive loop resistance in the freewheel loop and
       70 % of the peak left after the reverse phase, the 80-20 % fall takes
       longer than the rise (slope ratio 0.83 at tt, 0.60 at fast). A
       freewheel resistance large enough for a ratio of 1 lifts the
       positive coil end to 4.2 V.
     - serious
     - The reverse phase leaves 0 to 30 % of the peak at every corner, so
       the fall is mostly reverse drive, and the freewheel is about 25 to
       30 Ohm of rppd in series with a switch.
     - counter_slope and the bridge rows of the counter bench at every
       corner, with the current left and the opposite current printed.
   * - 12
     - The freewheel tail reaches V_t/2 only about 1.05 ns after the lobe
       starts, so a fast receiver needs W_b of at least 1.05 ns and a slow
       one at most 1.5 ns, a spread of 1.43 against 1.54 for an RC timer
       alone.
     - serious
     - W_b is 1.07, 1.25 and 1.45 ns at fast, tt and slow, and the timer with
       its detector spreads no more than 1.35.
     - W_b printed by the delay bench at every corner; the crossing bench
       (transmitter die at the opposite process) at every corner.
   * - 13
     - Two 4000 um bridge PMOS at the size that the bridge-node rule needs
       hold 16 pF of channel, so the bridge gates alone take 73 pC per edge
       and the transmitter at least 410 pJ per edge, not 250.
     - serious
     - The budget is about 400 pJ per edge at tt. The energy stretch row is
       printed as unmet with this driver.
     - the supply and energy benches at tt.
   * - 14
     - A reverse window of 80 ps is 0.73 FO4 of the HV devices, so a taper
       stage passes only 39 % of the swing and the reverse that reaches the
       bridge is set by the taper and not by the code.
     - serious
     - The reverse phase at code 01 is at least 1.2 FO4 wide at the bridge
       gates, timed by rppd and cap_cmim, with a code step near 30 ps.
     - the counter bench's current left at codes 00, 01 and 11
       (``make counter-codes``).
   * - 15
     - A 2 ns bit is lost at slow and slow_cold on the extracted core. At
       slow_cold W_b is 1.82 ns and the firing delay 0.45 ns on the real
       0.29 V lobe, so blank_h ends 3.43 ns after the first edge and the
       next lobe is above threshold for only 0.1 ns after that.
     - serious
     - Fixed for the locked corners. The timer reads its ramp higher, its
       resistor is shorter, the Schmitt resets are stronger so the fire
       pulse ends within W_b, the firing devices of both Schmitt outputs
       are larger, and ST_H is held from ST_L's firing before blank_l
       arrives (design failures, section 1.27). The full sign-off run
       of commit a6f816a loses no edge in PRBS7, CMTI and the delay bench
       at any corner. ST_H and ST_L still fire 0.46 to 0.49 ns after E
       crosses V_mid +/- 0.1 V at the slow corners, a blanking ends 0.13 ns
       before the next lobe at slow_cold against the plan's 0.3 ns, and the
       crossing bench at fast loses edges on the slow transmitter's tail
       (section 1.28); listed.
     - delay, prbs7 and crossing benches at slow and slow_cold; core_errors
       of the drawn core at every corner.
   * - 16
     - tx_por clears the polarity state whatever IN is. With IN high at
       power-up, the first falling edge finds N2 still on, the drive
       current reaches only 0.16 A and the reverse phase pushes the coil
       current to +63 mA, so ST_H fires on the counter lobe and OUT goes
       high 2.4 ns after IN has fallen.
     - serious
     - Open. The polarity state cannot follow IN while hold is high, because
       tx_driver has no IN input. A faster low-side turn-off removed this
       fault too but broke the bridge rows (design failures, section 1.24).
       The datasheet asks for IN held low until the receiver has released.
     - a start-up deck with IN high through the ramps, run outside CI; a
       bench for it is listed in signoff/pending.
   * - 17
     - Shoot-through in leg 2 at the hand-over from drive to reverse. N2 is
       turned off one stage after P1 while P2 turns on as P1 turns off, so
       at slow_cold P2 drives 150 mA into N2 (22 pC per edge).
     - major
     - Open. A faster low-side turn-off from the P taper removed it (12 pC
       to 0 at tt) but let the reverse push the current past zero and broke
       the bridge rows at slow and slow_cold (design failures, section
       1.24).
     - supply bench at tt; counter bench at every corner.
   * - 18
     - The coil current changes sign after every pulse, by 13.8 % of the
       peak at tt, 21.8 % at slow_cold and 14.7 % at fast.
     - major
     - Open. The freewheel resistance is held low because the reverse
       PMOS's turn-off charge lifts the node, and a driver that shortened
       the reverse at every corner cost 1277 pJ per edge (design failures,
       section 1.22).
     - the project row opposite_current of the counter bench, listed as
       unmet.
   * - 19
     - At fast t2 falls to -0.21 V with VDD_TX at 3.6 V, so P2 sees 3.81 V
       from drain to source for a few tens of picoseconds on every edge.
     - major
     - Open. The bridge rows hold the nodes within 0.5 V of the rails; the
       transient against the kit's reliability rules is not checked.
     - the bridge rows of the counter bench at every corner.
   * - 20
     - rx_por's level detector let go at 1.037 V at slow_cold on the 1 us
       ramp, 4 % below the lowest supply, so a small droop re-arms the
       reset.
     - major
     - The detector's PMOS diode is shorter and wider, which moves the trip
       point to 0.91 V at slow_cold (0.62 to 0.71 V at the other corners).
     - the reset bench and the startup row at every corner.
   * - 21
     - A rising refresh transition fires a drive pulse 1.2 ns late with a
       peak of 186 mA against 244 mA for an IN edge, and a falling one fires
       none, because rf_b trails rf_n by one inverter.
     - major
     - Open. The refresh bench shows the case, and a refresh that repeats
       the last edge's sense also leaves the freewheeling low side to turn
       off through a small NMOS, so the falling refresh transition with IN
       low sets OUT against IN. Two changes were tried and not taken
       (design failures, section 1.29).
     - the refresh bench at every corner, its rows listed as not met.
   * - 22
     - V_t of the Schmitt pair at slow_cold is 131 mV in the Schmitt bench,
       above the planned 80 to 110 mV, and the bench's lobe of 0.80 V at E
       hides the 0.45 ns firing delay of the channel's 0.29 V lobe.
     - minor
     - Partly fixed. The Schmitt bench takes the threshold at the onset of
       blank_n on a 10 ns ramp. V_t at slow_cold is still above 110 mV and
       the bench's lobe is still larger than the channel's (both listed).
     - the Schmitt bench at every corner.
   * - 23
     - A reset while refresh is high clears it, which fires a pulse, and
       cleared busy at the same instant. With IN falling 0.85 ns later, as
       busy allowed, the model left OUT high with IN low at every corner.
     - major
     - Fixed. Reset sets busy, which stays high until the calibration that
       follows has ended.
     - the calibration bench's case of a reset in the run, which fails on
       the earlier logic.
   * - 24
     - The model's firing delay is fitted from its own E crossing, so its
       delay agrees with the transistors' whatever the lobe's size: 0.02 %
       with the front-end gain at 0.45 of its value.
     - major
     - Open and listed. A figure for the lobe's amplitude at E is needed.
     - none yet.
   * - 25
     - The model adds the common mode at E without the front end's
       high-pass: 14 mV against 0.05 mV at E 10 ns into a 50 kV/us ramp at
       tt.
     - minor
     - Open and listed. The datasheet calls the sweep pessimistic.
     - make model-cm-sweep, outside CI.
   * - 26
     - The committed parameter files that the calibration bench reads are
       not compared in CI with the model bench's fresh fit, so a circuit
       change could leave them stale.
     - minor
     - Fixed. The model bench reads the committed file of its corner and
       prints the largest change of a fitted parameter against its own
       fit, which the project row model_params_current holds to 2 % at tt.
     - the model bench at tt in CI.
   * - 27
     - At slow the coil carries 249 mA into about 4 pF at t1, which slews
       past -0.5 V about 56 ps after P1 cuts off, while a dead time that
       scales with gate delay is about 70 ps before N1 starts (-0.66 V
       measured). The reverse-to-freewheel hand-over lifts t2 0.5 V above
       VDD_TX in about 27 ps.
     - serious
     - Open. Each hand-over must be a window, the incoming switch at its
       threshold 0 to 20 ps after the outgoing one cuts off. A transmitter
       with split final stages overlapped P1 and N1 by about 150 ps instead
       (design failures, section 1.33).
     - bridge_lowest and bridge_highest of the counter bench at every
       corner, listed as not met.
   * - 28
     - Code steps of 20 % above a nominal code 01 leave gaps in the band of
       widths that leaves 0 to 10 % of the peak, and two steps upward
       cannot span the timer's spread against T_zc.
     - serious
     - Open. Code 00 is to become the nominal code with steps of about
       8.5 % of T_B(00); the present transmitter still takes code 01.
     - make counter-codes and the calibration bench, once built.
   * - 29
     - 10 % of the peak across a low-side switch is 17 to 31 mV against a
       comparator offset near 13 mV (sigma), a strobe apart from the P
       gate skews by tens of ps, and the node keeps reversing the current
       for about R_fw times its capacitance after the switch opens.
     - serious
     - Open. The comparator is to read the freewheel node about 0.2 ns
       after the reverse PMOS cuts off, strobed from that gate's own
       threshold crossing.
     - residual_offset_mismatch and residual_select, listed.
   * - 30
     - After an edge of the same sense N1 and the freewheel switch are
       still on, so a refresh drive phase that first turns N1 off loses
       about 0.1 ns of T_A: 206 mA against 242 mA.
     - serious
     - Open. A refresh is to set the bridge to the idle state that an IN
       edge of that sense finds, then fire an ordinary edge event (tried
       in the transmitter of design failures, section 1.33, not taken).
     - the refresh rows, listed as not met.
   * - 31
     - The long runs took 450 to 577 s against the benches' 10-minute
       time-out, so other runs on the machine pushed prbs7 at slow_cold
       past it.
     - major
     - Each bench's time-out is about three times its longest run on a
       quiet machine.
     - .ci/run on a clean clone, with its CPU time recorded in the README.
   * - 32
     - The strobe opens while the sensed bridge node is still falling from
       VDD_TX, because the freewheel switch saturates for 0.1 to 0.2 ns after
       the reverse PMOS turns off. At fast, code 01, the current is -19 mA
       at the strobe with t2 still at 1.91 V, and the decision reads the
       drive direction while the current passes zero by 14.7 % of the peak.
     - serious
     - Fixed. The latch evaluates only once the selected node has fallen
       below about 1 V, inside the strobe window; a node that stays higher
       carries a large current of the drive sense, which finding 33's
       preset gives.
     - the residual bench's case of a node held at 3 V for 0.15 ns after
       the reverse gate is back, which reads wrong on the earlier cell
       (row residual_held).
   * - 33
     - When the reverse gate never dips (code 00 at tt, slow and fast, code
       01 at slow) no strobe fires and the previous decision stays, so the
       logic reads an earlier pulse's sign.
     - serious
     - Fixed. Either bridge PMOS gate going low presets the held decision
       to the drive direction, which is the current's sense when no
       reverse arrives; a strobe then overwrites it.
     - the residual bench's no-strobe case on both legs, from a reversed
       decision (row residual_held).
   * - 34
     - The residual bench held the node static through the strobe with a
       fixed gate dip, so it could not see findings 32 and 33.
     - major
     - Fixed for those two cases as above. A bench on the live bridge
       against the coil current's sign is not built.
     - the residual bench at every corner.
   * - 35
     - With VDD_TX absent and VDD_CORE up, residual reads 1.2 V, the drive
       direction, at every code.
     - minor
     - The datasheet (section 7.2) asks for the logic's reset to be
       released only once VDD_TX is up; the cell itself does not force
       residual low without VDD_TX.
     - none; a supply-order case is not in the residual bench.
   * - 36
     - The plan's port table for tx_residual_sense (sense, rev) does not
       match the cell (t1, t2, gp1, gp2, level), and tx did not instantiate
       it, so no channel bench carried it.
     - minor
     - Fixed in the project: tx instantiates it with tx_edge's delayed
       level and brings out residual (datasheet, section 2). The plan's
       table is not the project's to change.
     - every channel bench, and the counter bench's printed decisions.
   * - 37
     - Fast transistors at 125 C, inside the specification's range, were in
       no CI corner. There the blanking ended inside the freewheel tail.
     - major
     - A wider detector and a PMOS-gate timer capacitor narrow the spread
       of W_b; design failures, section 1.38.
     - altispan_hot.toml, prbs7 and delay.
   * - 38
     - The hot corners took both supplies at one end. At VDD_RX 1.32 V with
       VDD_TX 3.0 V ST_L fired on the freewheel tail.
     - major
     - ST_H's timer resistor is 10 % longer; design failures, section 1.39.
     - altispan_hot.toml, both crossings.
