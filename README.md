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

The figures below come from the schematic with estimated wire loads. Each
names the run that made it. The rows are those of the specification, and
every row that is not met is listed in `signoff/pending` with its figure.

RESULTS_TABLE

## Commands

The main job runs the PRBS7 bench at 500 Mb/s at the typical corner:

    make prbs7

The tests of the measurement and pattern code run with:

    make test

`make signoff` runs the whole sign-off, and `make counter-codes` runs the
counter bench at delay codes 00 and 11 at the slow and fast corners, outside
CI.

## Sign-off

The project needs the `signoff` tool, which runs every bench of
`signoff/altispan.toml` at every corner and judges each figure against the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints. The continuous integration script is
`.ci/run`.

CPU_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a file, the leaf cells and the levels tx, rx_core and rx |
| bench | ngspice benches, the coil pair fixture and the shared channel fixture |
| stimulus | generator of the bench data patterns (PWL sources, built into build/stim by make) |
| measure | error count, edge timing and coil-current slopes from a bench's waveforms |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | unit tests, their cases, and the planted faults |
| doc | datasheet, design review and design failures |
