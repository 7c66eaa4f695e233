# Channel model

The model is a real-number SystemVerilog description of the channel for Icarus (`iverilog -g2012`). Every block steps its own equations on a fixed 2 ps grid with plain `real` variables. `altispan_tx` gives the coil current, `altispan_rx` turns it into E and OUT, and `altispan_channel` joins the two with the transmitter ground as a real input.

## Transmitter

Each IN edge, and each transition of refresh, starts a pulse of IN's present sense s (+1 for high) after T_LATENCY. The coil current follows L di/dt = s V_DRIVE - R_LOOP i for the drive phase T_A, L di/dt = -s V_DRIVE - R_LOOP i for the reverse phase T_B(code) = T_B01 + (code - 1) T_B_STEP, and L di/dt = -R_FW i after that. Each step uses the exact solution of the phase's equation. When a reverse phase ends, `residual` takes s i and `strobe` is high for 100 ps.

## Receiver

The coil EMF is k L di/dt. The front end passes it through a first-order low-pass (FE_TAU_LP) and a first-order high-pass (FE_TAU_HP) with the gain FE_GAIN onto FE_V_MID. A ground slew adds I_cm = 0.11 pF dV_gnd_tx/dt, which reaches E as (3.93 Ohm I_cm + 5 nH dI_cm/dt) FE_GAIN (Altispan Architecture, section 4).

ST_H fires RX_T_D_H after E rises above V_mid + RX_V_T_H, and ST_L fires RX_T_D_L after E falls below V_mid - RX_V_T_L. A firing is dropped if E comes back inside the threshold before the delay has run, because a Schmitt driven with little overdrive does not flip. A firing starts a blanking of RX_W_B_H or RX_W_B_L, counted from the firing. While either blanking runs, neither Schmitt can start a firing, and a firing already on its way in the other Schmitt is dropped. ST_H sets OUT after RX_T_OUT_H and ST_L resets it after RX_T_OUT_L.

## Parameters

`params/<corner>.svh` holds one `localparam real` line for each parameter. `bench/model.py` fits them at its corner from one deck of block waveforms. The deck runs the transmitter, the coil pair and the extracted receiver core on one isolated rising and one falling edge, and ramps E of a second core slowly past each Schmitt threshold. `make model-params` runs the bench at all four corners and copies the files here. The bench also compares its fit with the committed file of its corner and prints the largest change of a fitted parameter (params_change_pct), which CI holds to 2 % at tt.

| Name | Taken from |
|---|---|
| TX_T_LATENCY, TX_T_A, TX_T_B01, TX_V_DRIVE, TX_R_LOOP, TX_R_FW | least-squares fit of the model current to the coil current of both edges, the best of four starts (two reverse times, two freewheel resistances) |
| TX_T_B_STEP | the planned 30 ps, because the block runs are at code 01 |
| TX_L_COIL, COUPLING | the coil pair and the corner |
| FE_GAIN, FE_TAU_HP, FE_TAU_LP | least-squares fit of E - V_mid, driven by the fitted current |
| FE_V_MID | V_mid before the rising edge |
| RX_V_T_H, RX_V_T_L | E - V_mid on the slow ramp at the Schmitt output's mid-swing, less the firing delay |
| RX_T_D_H, RX_T_D_L | the model's E crossing V_mid +/- V_t to the Schmitt output's mid-swing in the transistors, on the isolated edges |
| RX_W_B_H, RX_W_B_L | Schmitt output's mid-swing to the end of blank_h or blank_l, at half VDD_RX |
| RX_T_OUT_H, RX_T_OUT_L | Schmitt output to OUT, both at half VDD_RX |

The transmitter's real current leaves the reverse phase with a slow tail of either sign. The fit matches it with an effective loop and can give values far from the drawn resistances, so the fitted TX_R_LOOP and TX_R_FW are not device values.

## Runs

`altispan_channel_tb.sv` reads IN edges as lines of seconds and level (`+edges=`), an optional transmitter ground as PWL points of seconds and volts (`+ground=`), rounded over 1 ns as by the common-mode bench's source, and writes IN and OUT to a table for `measure.channel` (`+record=`, `+stop=`). The parameter file is included as `altispan_params.svh` from the include path.

| Command | Runs |
|---|---|
| `signoff sim signoff/altispan.toml model --corner tt --samples 0` | block fit, the model and the transistors on the delay bench's pattern |
| `make model-params` | the same at all four corners, then copies each parameter file here |
| `make model-prbs15` | PRBS15 at 500 Mb/s with each corner's parameters |
| `make model-cm-sweep` | 1 kV ground ramps of either polarity during PRBS7, slew raised by 1.25 from 50 kV/us until the first error and then bisected, up to 1000 kV/us, where the source's rounding sets the slew |
