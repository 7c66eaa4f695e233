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

The table gives each row of the specification at the four corners, all
from the schematic with estimated wire loads, in the run of `.ci/run` on a
clean clone of commit b36ea01 (sign-off verdict SIGNOFF OPEN). Every row
that is not met is listed in `signoff/pending` with its figure. A dash is a
corner at which the row is not taken, "n.m." a corner at which the bench ran
but the figure could not be measured because edges were lost.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| function_typical, PRBS7 errors | 0 | 0 | - | - | - | met |
| prbs7, PRBS7 errors | 0 | 0 | 50 | 64 | 0 | pending |
| counter_pulse, false edges | 0 | 0 | 0 | 0 | 0 | met |
| counter_slope, rise over fall time | >= 1.0 | 1.34 | 1.26 | 1.32 | 1.26 | met |
| tpd, propagation delay | <= 3 ns | 1.96 ns | n.m. | n.m. | 1.47 ns | pending |
| pwd, pulse-width distortion | <= 300 ps | 56 ps | n.m. | n.m. | 56 ps | pending |
| pwd_mismatch, 20 samples | <= 300 ps | 45 to 74 ps | - | - | - | met |
| cmti, errors at 50 kV/us | 0 | 0 | 50 | 64 | 0 | pending |
| cmti_130, errors at 130 kV/us (stretch) | 0 | 0 | 50 | 64 | 0 | printed |
| supply_current, 1 Mb/s | <= 0.4 mA | 0.380 mA | - | - | - | met |
| energy, 100 Mb/s PRBS7 (stretch) | <= 150 pJ/bit | 436 pJ/bit | - | - | - | printed |
| startup, errors | 0 | 0 | 0 | 4 | 2 | pending |
| model_agreement | <= 10 % | not built | - | - | - | pending |
| calibration rows (seven) | | not built | - | - | - | pending |

The project adds the following rows of its own, on the counter bench and on
a start with ST_H forced fired.

| Row | Limit | tt | slow | slow_cold | fast | Status |
|---|---|---|---|---|---|---|
| e_lowest, lowest E | >= -0.5 V | -0.08 V | 0.14 V | 0.11 V | -0.27 V | met |
| e_highest, highest E above VDD_RX | <= 0.5 V | 0.12 V | -0.12 V | -0.10 V | 0.31 V | met |
| bridge_lowest, lowest t1 or t2 | >= -0.5 V | -0.53 V | -0.83 V | -0.63 V | -0.29 V | pending |
| bridge_highest, t1 or t2 above VDD_TX | <= 0.5 V | 0.35 V | 0.75 V | 0.49 V | 0.26 V | pending |
| startup_fired, errors from the second edge | 0 | 2 | - | - | - | pending |

## Commands

The main job runs the PRBS7 bench at 500 Mb/s at the typical corner:

    make prbs7

The tests of the measurement and pattern code run with:

    make test

`make signoff` runs the whole sign-off, and `make counter-codes` runs the
counter bench at delay codes 00 and 11 at the slow and fast corners, outside
CI. Its last results are recorded in the datasheet, section 6.

## Sign-off

The project needs the `signoff` tool, which runs every bench of
`signoff/altispan.toml` at every corner and judges each figure against the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints. The continuous integration script is
`.ci/run`.

The same run took 18 minutes on 8 cores and 113 CPU minutes in all. The
analysis time that ngspice printed for each bench is given below, as the
longest single run and the sum over the bench's runs.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| prbs7 | 4 | 389 s | 1416 s |
| cmti | 8 | 509 s | 2715 s |
| delay (4 corners and 20 mismatch samples) | 24 | 75 s | 1543 s |
| counter | 4 | 44 s | 168 s |
| supply | 1 | 33 s | 33 s |
| energy | 1 | 388 s | 388 s |
| startup | 4 | 60 s | 214 s |
| startup_fired | 1 | 75 s | 75 s |
| faults check, counter on a patched copy | 4 | - | 44 s of wall time |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the leaf cells and the levels tx, rx_core and rx |
| bench | ngspice benches, the coil pair fixture and the shared channel fixture |
| stimulus | generator of the bench data patterns (PWL sources, built into build/stim by make) |
| measure | error count, edge timing and coil-current slopes from a bench's waveforms |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, their cases, and the planted faults |
| doc | datasheet, design review, design failures, and the datasheet plot with its generator |
