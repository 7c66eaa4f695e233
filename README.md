<!-- ------------------------------------------------------------------------
  README.md    Altispan isolator channel
------------------------------------------------------------------------- -->

# Altispan

Altispan is a 500 Mb/s inductively coupled isolator channel for a gate-driver
chip on IHP SG13G2. Every edge of IN becomes one current pulse in the
transmitter coil, and a counter-pulse immune receiver turns the first lobe of
the received pulse into an output edge while it blanks the opposite lobe
that follows. The transmitter is built from sg13_hv devices at VDD_TX
(3.0 to 3.6 V), the receiver from sg13_lv devices at VDD_RX (1.08 to
1.32 V), and the coil pair (two 250 um coils of 5 nH) lies outside the core.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 VDD_TX domain                                        VDD_RX domain
 IN ------> tx_edge --drive--> tx_driver --t1--+  +--coil_p--> rx_frontend --E--> rx_schmitt
 refresh -->   |                  H-bridge     |  |            (74 Ohm, high-pass,   ST_H, ST_L
 code ----> tx_fall_delay --rev-->  and        |  |             V_mid bias)            |
            tx_por --hold-->      freewheel --t2--+  |coil_n=gnd                 fire_h_n, fire_l_n
                                            coil pair                                  |
                                       (bench fixture)        rx_stretch x2 <----------+
                                                              blank holds both Schmitts
                                                              rx_latch (set ST_H, reset ST_L) --> OUT
                                                              rx_por holds Schmitts and latch at power-up
```

## Results

The table gives each row of the specification at the four corners, from the
sign-off run of commit a6f816a (`signoff run` of both configurations, as CI
runs them), which gave the verdicts SIGNOFF OPEN for altispan.toml and
SIGNOFF PASS for rx_core.toml. The
receiver core is simulated from the C-only extraction of its layout, and the
transmitter and rx_por from their schematics. Every row that is not met is
listed in `signoff/pending` with its figure. A dash is a corner at which the
row is not taken, "n.m." a corner at which the bench ran but the figure could
not be measured because edges were lost.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| function_typical, PRBS7 errors | 0 | 0 | - | - | - | met |
| prbs7, PRBS7 errors | 0 | 0 | 0 | 0 | 0 | met |
| counter_pulse, false edges | 0 | 0 | 0 | 0 | 0 | met |
| counter_slope, rise over fall time | >= 1.0 | 1.55 | 1.07 | 1.66 | 1.31 | met |
| tpd, propagation delay | <= 3 ns | 1.28 ns | 2.00 ns | 1.75 ns | 0.95 ns | met |
| pwd, pulse-width distortion | <= 300 ps | 38 ps | 94 ps | 96 ps | 16 ps | met |
| pwd_mismatch, 20 samples | <= 300 ps | 20 to 60 ps | - | - | - | met |
| cmti, errors at 50 kV/us | 0 | 0 | 0 | 0 | 0 | met |
| cmti_130, errors at 130 kV/us (stretch) | 0 | 0 | 0 | 0 | 0 | met |
| supply_current, 1 Mb/s | <= 0.4 mA | 0.371 mA | - | - | - | met |
| energy, 100 Mb/s PRBS7 (stretch) | <= 150 pJ/bit | 462 pJ/bit | - | - | - | printed |
| startup, errors | 0 | 0 | 0 | 0 | 0 | met |
| model_agreement | <= 10 % | not built | - | - | - | pending |
| calibration rows (seven) | | not built | - | - | - | pending |

The project adds the following rows of its own. The counter bench gives the
E and bridge extremes, the opposite current and the transmitter latency (IN
at mid-swing to 20 mA of coil current). The crossing bench is the delay
bench with the transmitter die at the opposite process corner (ff where the
receiver is at ss, ss where it is at tt or ff).

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| e_lowest, lowest E | >= -0.5 V | -0.17 V | 0.20 V | 0.05 V | -0.34 V | met |
| e_highest, highest E above VDD_RX | <= 0.5 V | 0.12 V | -0.25 V | -0.08 V | 0.29 V | met |
| bridge_lowest, lowest t1 or t2 | >= -0.5 V | -0.26 V | -0.66 V | -0.41 V | -0.21 V | pending |
| bridge_highest, t1 or t2 above VDD_TX | <= 0.5 V | 0.10 V | -0.26 V | 0.15 V | -0.07 V | met |
| opposite_current, share of the peak | <= 10 % | 13.8 % | 0.7 % | 21.8 % | 14.8 % | pending |
| tx_latency_typical, tx_latency_slow | <= 0.9, 1.3 ns | 0.87 ns | 1.20 ns | 0.95 ns | - | met |
| counter_missed, lost isolated edges | 0 | 0 | 0 | 0 | 0 | met |
| delay_mismatch_slow_cold, 10 samples | 0 errors | - | - | 0 in each | - | met |
| crossing_errors | 0 | 0 | 0 | 0 | 9 | pending |
| crossing_tpd | <= 3 ns | 1.38 ns | 1.81 ns | 1.56 ns | n.m. | pending |
| startup_fired, errors from the second edge | 0 | 0 | - | - | - | met |
| rx_core.toml core_errors, drawn core alone | 0 | 0 | 0 | 0 | 0 | met |

The same run prints the blanking width W_b of the delay bench (0.95, 1.21,
1.27 and 0.79 ns at tt, slow, slow_cold and fast for ST_H), the current left
after the reverse phase (32, 100, 10 and 36 % of the peak; at slow the
reverse pulse does not reach the bridge) and the transmitter energy (913,
681, 704 and 1147 pJ per edge). The drawn core passes DRC and LVS, holds
22,878 um2 and 898 fF of wiring, and its two planted faults, one in the
layout and one in the wiring of ST_L's hold against ST_H's blanking, are
caught.

## Commands

The main job runs the PRBS7 bench at 500 Mb/s at the typical corner:

    make prbs7

The tests of the measurement and pattern code run with:

    make test

Both install what they need. `make` (all) writes the bench stimuli and draws
the receiver core into build/layout/rx_core.gds. `make signoff` runs the
channel's sign-off, `make counter-codes` the counter bench at delay codes 00
and 11 at slow and fast, and `make crossed` each block's shortest bench at
the crossed corners of `signoff/crossed/altispan_crossed.toml`, all outside
CI. Their last results are recorded in the datasheet, section 6.

## Sign-off

The project needs the `signoff` tool. `signoff/altispan.toml` runs every
bench at every corner and judges each figure against the locked limits, with
the receiver core simulated from its extraction. `signoff/rx_core.toml`
checks the drawn core alone: DRC, LVS, C-only extraction, the core bench
and its two planted faults. The last line of each run is the verdict, and
only SIGNOFF PASS is signed off. Everything that fails is on the pending
list, `signoff/pending`, which CI prints. The continuous integration script
is `.ci/run`.

The run of `.ci/run` on a clean clone of commit b65a758, with the same
figures as the sign-off run above, exited 0 after 24 minutes on 8 cores and
162 CPU minutes in all, more than the 160 aimed at (listed). The analysis
time that ngspice printed for each bench is given below, as the longest
single run and the sum over the bench's runs.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| prbs7 | 4 | 460 s | 1669 s |
| cmti (50 and 130 kV/us) | 8 | 480 s | 3468 s |
| delay (4 corners, 20 samples at tt, 10 at slow_cold) | 34 | 92 s | 2752 s |
| counter | 4 | 50 s | 175 s |
| crossing | 4 | 89 s | 327 s |
| supply | 1 | 52 s | 52 s |
| energy | 1 | 477 s | 477 s |
| startup and startup_fired | 5 | 80 s | 346 s |
| planted circuit fault | | | 182 s |
| rx_core.toml, whole | | | 1 min of wall time |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the leaf cells and the levels tx, rx_core and rx |
| layout | KLayout script that draws rx_core from the kit's PCells, and its picture generator |
| bench | ngspice benches, the coil pair and channel fixtures, and the crossing command bench |
| stimulus | generator of the bench data patterns (PWL sources, built into build/stim by make) |
| measure | error count, edge timing and coil-current slopes from a bench's waveforms |
| signoff | sign-off configurations, the locked limits, the pending list and the crossed corners |
| tests | unit tests, their cases, and the planted faults |
| doc | datasheet, design review, design failures, and the datasheet plots with their generators |
