// ----------------------------------------------------------------------------
// altispan_channel.sv    Transmitter, coil pair and receiver
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module altispan_channel #(
    parameter real TX_T_LATENCY = 0.5e-9,
    parameter real TX_T_A       = 0.5e-9,
    parameter real TX_T_B01     = 0.2e-9,
    parameter real TX_T_B_STEP  = 30e-12,
    parameter real TX_V_DRIVE   = 3.3,
    parameter real TX_R_LOOP    = 15.0,
    parameter real TX_R_FW      = 45.0,
    parameter real TX_L_COIL    = 5e-9,
    parameter real COUPLING     = 0.3,
    parameter real FE_GAIN      = 0.7,
    parameter real FE_TAU_HP    = 5e-9,
    parameter real FE_TAU_LP    = 0.1e-9,
    parameter real FE_V_MID     = 0.6,
    parameter real RX_V_T_H     = 0.1,
    parameter real RX_V_T_L     = 0.1,
    parameter real RX_T_D_H     = 0.1e-9,
    parameter real RX_T_D_L     = 0.1e-9,
    parameter real RX_W_B_H     = 1.25e-9,
    parameter real RX_W_B_L     = 1.25e-9,
    parameter real RX_T_OUT_H   = 0.1e-9,
    parameter real RX_T_OUT_L   = 0.1e-9,
    parameter real T_STEP       = 2e-12
) (
    input  logic       in,
    input  logic       refresh,
    input  logic [1:0] code,
    input  real        v_gnd_tx,  // transmitter ground against the receiver's, V
    output logic       out
);

    real  i_coil;
    real  residual;
    logic strobe;
    real  e;
    logic blank_h;
    logic blank_l;

    altispan_tx #(
        .T_LATENCY (TX_T_LATENCY),
        .T_A       (TX_T_A),
        .T_B01     (TX_T_B01),
        .T_B_STEP  (TX_T_B_STEP),
        .V_DRIVE   (TX_V_DRIVE),
        .R_LOOP    (TX_R_LOOP),
        .R_FW      (TX_R_FW),
        .L_COIL    (TX_L_COIL),
        .T_STEP    (T_STEP)
    ) transmitter (
        .in        (in),
        .refresh   (refresh),
        .code      (code),
        .i_coil    (i_coil),
        .residual  (residual),
        .strobe    (strobe)
    );

    altispan_rx #(
        .COUPLING  (COUPLING),
        .L_COIL    (TX_L_COIL),
        .GAIN      (FE_GAIN),
        .TAU_HP    (FE_TAU_HP),
        .TAU_LP    (FE_TAU_LP),
        .V_MID     (FE_V_MID),
        .V_T_H     (RX_V_T_H),
        .V_T_L     (RX_V_T_L),
        .T_D_H     (RX_T_D_H),
        .T_D_L     (RX_T_D_L),
        .W_B_H     (RX_W_B_H),
        .W_B_L     (RX_W_B_L),
        .T_OUT_H   (RX_T_OUT_H),
        .T_OUT_L   (RX_T_OUT_L),
        .T_STEP    (T_STEP)
    ) receiver (
        .i_coil    (i_coil),
        .v_gnd_tx  (v_gnd_tx),
        .e         (e),
        .blank_h   (blank_h),
        .blank_l   (blank_l),
        .out       (out)
    );

endmodule
