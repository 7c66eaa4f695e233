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
A start-up calibration of the transmitter's delay code runs from the
gate-driver chip's core supply, and a real-number SystemVerilog model of the
channel carries the runs that are too long for the transistors. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 VDD_TX domain                                        VDD_RX domain
 IN ------> tx_edge --drive--> tx_driver --t1--+  +--coil_p--> rx_frontend --E--> rx_schmitt
 refresh -->   |                  H-bridge     |  |            (74 Ohm, high-pass,   ST_H, ST_L
 code ----> tx_fall_delay --rev-->  and        |  |             V_mid bias)            |
            tx_por --hold-->      freewheel --t2--+  |coil_n=gnd                 fire_h_n, fire_l_n
                                            coil pair                                  |
 VDD_CORE domain                       (bench fixture)        rx_stretch x2 <----------+
 tx_calibration --refresh, code--> tx_code_shift              blank holds both Schmitts
      ^--residual-- tx_residual_sense (t1, t2)               rx_latch (set ST_H, reset ST_L) --> OUT
                                                              rx_por holds Schmitts and latch at power-up
```

## Results

The table gives each row of the specification at the four corners, from the
run of `.ci/run` on a clean clone of commit 24874e9, which gave the verdicts
SIGNOFF OPEN for altispan.toml and SIGNOFF PASS for rx_core.toml. The
receiver core is simulated from the C-only extraction of its layout, and the
transmitter, rx_por and the calibration blocks from their schematics. Every
row that is not met is listed in `signoff/pending` with its figure. A dash
is a corner at which the row is not taken, "n.m." a corner at which the
bench ran but the figure could not be measured because edges were lost.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| function_typical, PRBS7 errors | 0 | 0 | - | - | - | met |
| prbs7, PRBS7 errors | 0 | 0 | 0 | 0 | 0 | met |
| counter_pulse, false edges | 0 | 0 | 0 | 0 | 0 | met |
| counter_slope, rise over fall time | >= 1.0 | 1.54 | 1.07 | 1.65 | 1.31 | met |
| tpd, propagation delay | <= 3 ns | 1.29 ns | 2.01 ns | 1.75 ns | 0.95 ns | met |
| pwd, pulse-width distortion | <= 300 ps | 38 ps | 88 ps | 97 ps | 16 ps | met |
| pwd_mismatch, 20 samples | <= 300 ps | 13 to 53 ps | - | - | - | met |
| cmti, errors at 50 kV/us | 0 | 0 | 0 | 0 | 0 | met |
| cmti_130, errors at 130 kV/us (stretch) | 0 | 0 | 0 | 0 | 0 | met |
| supply_current, 1 Mb/s | <= 0.4 mA | 0.378 mA | - | - | - | met |
| energy, 100 Mb/s PRBS7 (stretch) | <= 150 pJ/bit | 473 pJ/bit | - | - | - | printed |
| startup, errors | 0 | 0 | 0 | 0 | 0 | met |
| model_agreement, model against transistors | <= 10 % | 0.08 % | - | - | - | met |
| calibration_bench, failures | 0 | 0 | - | - | - | met |
| calibration_reset, unknown outputs | 0 | 0 | - | - | - | met |
| calibration_routed, violations | 0 | 0 | - | - | - | met |
| calibration_setup_slow, calibration_hold_slow | >= 0 ns | 14.82, 0.348 ns | - | - | - | met |
| calibration_setup_fast, calibration_hold_fast | >= 0 ns | 15.38, 0.115 ns | - | - | - | met |

The project adds the following rows of its own. The counter bench gives the
E and bridge extremes, the opposite current and the transmitter latency (IN
at mid-swing to 20 mA of coil current). The crossing bench is the delay
bench with the transmitter die at the opposite process corner (ff where the
receiver is at ss, ss where it is at tt or ff). The refresh bench fires
refresh transitions at both IN levels with IN held static, and the
residual_sense and code_shift benches take the calibration's analog blocks
alone.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| e_lowest, lowest E | >= -0.5 V | -0.18 V | 0.17 V | 0.04 V | -0.34 V | met |
| e_highest, highest E above VDD_RX | <= 0.5 V | 0.12 V | -0.25 V | -0.08 V | 0.29 V | met |
| bridge_lowest, lowest t1 or t2 | >= -0.5 V | -0.27 V | -0.51 V | -0.41 V | -0.22 V | pending |
| bridge_highest, t1 or t2 above VDD_TX | <= 0.5 V | 0.10 V | -0.26 V | 0.15 V | -0.06 V | met |
| opposite_current, share of the peak | <= 10 % | 13.9 % | 0.6 % | 21.1 % | 14.9 % | pending |
| tx_latency_typical, tx_latency_slow | <= 0.9, 1.3 ns | 0.88 ns | 1.20 ns | 0.95 ns | - | met |
| counter_missed, lost isolated edges | 0 | 0 | 0 | 0 | 0 | met |
| delay_mismatch_slow_cold, 10 samples | 0 errors | - | - | 0 in each | - | met |
| crossing_errors | 0 | 0 | 0 | 0 | 9 | pending |
| crossing_tpd | <= 3 ns | 1.38 ns | 1.81 ns | 1.56 ns | n.m. | pending |
| startup_fired, errors from the second edge | 0 | 0 | - | - | - | met |
| refresh_errors, IN static | 0 | 2 | 2 | 0 | 2 | pending |
| refresh_drive_width, share of an IN edge's | >= 90 % | 0 % | 0 % | 0 % | 0 % | pending |
| refresh_pulse, peak share of an IN edge's | >= 80 % | 0 % | 0 % | 0 % | 0 % | pending |
| code_held, code_passed, wrong code outputs | 0 | 0 | 0 | 0 | 0 | met |
| code_shift_delay | <= 10 ns | 2.45 ns | 3.99 ns | 2.58 ns | 1.66 ns | met |
| residual_offset, no mismatch | <= 10 mV | 0.77 mV | 0.77 mV | 0.77 mV | 0.77 mV | met |
| residual_offset_mismatch, 10 samples | <= 58 mV | 1.1 to 14.8 mV | - | - | - | met |
| residual_held, wrong held decisions | 0 | 0 | 0 | 0 | 0 | met |
| residual_decision | <= 5 ns | 1.76 ns | 2.72 ns | 1.99 ns | 1.27 ns | met |
| model_params_current, fitted parameters against model/params | <= 2 % | 0 % | - | - | - | met |
| rx_core.toml core_errors, drawn core alone | 0 | 0 | 0 | 0 | 0 | met |

The same run prints the blanking width W_b of the delay bench (0.95, 1.21,
1.27 and 0.80 ns at tt, slow, slow_cold and fast for ST_H), the current left
after the reverse phase (33, 100, 10 and 36 % of the peak; at slow the
reverse pulse does not reach the bridge), the transmitter energy (934, 704,
719 and 1173 pJ per edge), and how many of the counter bench's four pulses
the residual comparator in tx read as still in the drive direction (0, 4,
0 and 0: the current passes zero after the reverse at tt, slow_cold and
fast, and at slow no reverse reaches the bridge). The drawn core passes DRC and LVS, holds
22,878 um2 and 898 fF of wiring, and its three planted faults (the
stretcher's timer capacitor at the width of one finger, which moves the
model's blanking, ST_L's hold wired to its own blanking, and ST_H's timer
drawn too narrow) are caught, as are the transmitter's reverse timer at the
wrong length and the calibration keeping a code whose residual turned
negative.

## Commands

The main job runs the PRBS7 bench at 500 Mb/s at the typical corner:

    make prbs7

The tests of the measurement, pattern, model-fitting and flow-report code
run with:

    make test

Both install what they need. `make` (all) writes the bench stimuli and draws
the receiver core into build/layout/rx_core.gds. `make signoff` runs the
channel's sign-off. The following targets run outside CI, and their last
results are recorded in the datasheet.

| Target | Runs |
|---|---|
| `make counter-codes` | the counter bench at the four delay codes at the four corners and at fast_wcs and slow_bcs |
| `make crossed` | each block's shortest bench at the crossed corners of `signoff/crossed/altispan_crossed.toml` |
| `make model-params` | the model bench at the four corners, and the fitted parameter files into model/params |
| `make model-prbs15` | PRBS15 at 500 Mb/s on the model with each corner's parameters |
| `make model-cm-sweep` | the model's common-mode slew sweep of both polarities up to the failing rate |
| `make calib-bench`, `calib-reset`, `calib-flow` | the calibration logic's benches and its stock flow, as CI runs them |

## Sign-off

The project needs the `signoff` tool. `signoff/altispan.toml` runs every
bench at every corner and judges each figure against the locked limits, with
the receiver core simulated from its extraction. `signoff/rx_core.toml`
checks the drawn core alone: DRC, LVS, C-only extraction, the core bench
and its three planted faults. `signoff/altispan_hot.toml` runs the prbs7
and delay benches with fast transistors at 125 C at both supply ends and at
their two crossings, which the locked corners do not hold. Both of its rows
are met there (sign-off run of commit bd8c50a, extracted core). The last line of each run is the verdict, and
only SIGNOFF PASS is signed off. Everything that fails is on the pending
list, `signoff/pending`, which CI prints. The continuous integration script
is `.ci/run`. It also needs Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, and KLayout, as installed on the
build machine.

The run of `.ci/run` on a clean clone of commit 24874e9, with an empty HOME,
shared/ beside it and no other load, exited 0 after 19 minutes on 8 cores
and 139 CPU minutes in all, within the 150 that CI is held to. The channel
benches took about 70 % more than in the run of commit 224d044 (86 CPU
minutes), which had the residual comparator outside tx. A second run, on
a clean clone of commit da397cc (documents on top of 24874e9), exited 0
after 17 minutes and 126 CPU minutes with the same verdicts and figures,
and `make prbs7` and `make test` passed in a fresh clone with an empty
HOME. The analysis time
that ngspice printed for each bench is given below, as the longest single
run and the sum over the bench's runs. The residual bench prints only its
last analysis, so its time comes from a separate run of the bench (about
77 s a run). The logic benches and the stock flow took about 2 CPU minutes
together.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| cmti (50 and 130 kV/us) | 8 | 336 s | 2449 s |
| delay (4 corners, 20 samples at tt, 10 at slow_cold) | 34 | 75 s | 2106 s |
| prbs7 | 4 | 387 s | 1372 s |
| residual_sense (4 corners, 10 samples at tt) | 14 | about 77 s | about 1080 s |
| energy | 1 | 335 s | 335 s |
| startup and startup_fired | 5 | 87 s | 288 s |
| crossing | 4 | 51 s | 187 s |
| counter | 4 | 52 s | 184 s |
| refresh | 4 | 40 s | 140 s |
| model (block runs and the transistor delay bench, tt) | 1 | 99 s | 99 s |
| supply | 1 | 41 s | 41 s |
| code_shift | 4 | 3 s | 9 s |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the leaf cells and the levels tx, rx_core and rx |
| layout | KLayout script that draws rx_core from the kit's PCells, and its picture generator |
| bench | ngspice benches, the coil pair and channel fixtures, and the command benches (crossing, model, calibration) |
| model | real-number SystemVerilog model of the channel, its pattern testbench and long runs, and the fitted parameter files |
| rtl | the calibration logic tx_calibration |
| flow | stock OpenROAD flow settings and the timing script of tx_calibration |
| stimulus | generator of the bench data patterns (PWL sources, built into build/stim by make) |
| measure | error count, edge timing, coil-current slopes and the model fit from a bench's waveforms |
| signoff | sign-off configurations, the locked limits, the pending list and the crossed corners |
| tests | unit tests, the calibration testbenches, their cases, and the planted faults |
| doc | datasheet, design review, design failures, and the datasheet plots with their generators |
