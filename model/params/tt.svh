// ----------------------------------------------------------------------------
// tt.svh    Channel model parameters, typical corner
// ----------------------------------------------------------------------------
// Design targets of the timing and amplitude budgets, in the format that the
// fit writes. Seconds, volts, ohms, henries.

localparam real TX_T_LATENCY = 0.5e-9;
localparam real TX_T_A       = 0.5e-9;
localparam real TX_T_B01     = 0.2e-9;
localparam real TX_T_B_STEP  = 30e-12;
localparam real TX_V_DRIVE   = 3.3;
localparam real TX_R_LOOP    = 15.0;
localparam real TX_R_FW      = 45.0;
localparam real TX_L_COIL    = 5e-9;
localparam real COUPLING     = 0.3;
localparam real FE_GAIN      = 0.7;
localparam real FE_TAU_HP    = 5e-9;
localparam real FE_TAU_LP    = 0.1e-9;
localparam real FE_V_MID     = 0.6;
localparam real RX_V_T_H     = 0.1;
localparam real RX_V_T_L     = 0.1;
localparam real RX_T_D_H     = 0.1e-9;
localparam real RX_T_D_L     = 0.1e-9;
localparam real RX_W_B_H     = 1.25e-9;
localparam real RX_W_B_L     = 1.25e-9;
localparam real RX_T_OUT_H   = 0.1e-9;
localparam real RX_T_OUT_L   = 0.1e-9;
