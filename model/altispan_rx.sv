// ----------------------------------------------------------------------------
// altispan_rx.sv    Receiver front end, Schmitt pair and latch
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module altispan_rx #(
    parameter real COUPLING = 0.3,
    parameter real L_COIL   = 5e-9,
    parameter real R_COIL   = 3.93,     // receiver coil series resistance
    parameter real C_LIVE   = 0.11e-12, // inter-coil capacitance to the live end
    parameter real GAIN     = 0.7,      // coil EMF to E
    parameter real TAU_HP   = 5e-9,
    parameter real TAU_LP   = 0.1e-9,
    parameter real V_MID    = 0.6,
    parameter real V_T_H    = 0.1,      // ST_H threshold above V_mid
    parameter real V_T_L    = 0.1,      // ST_L threshold below V_mid
    parameter real T_D_H    = 0.1e-9,   // E crossing to ST_H firing
    parameter real T_D_L    = 0.1e-9,
    parameter real W_B_H    = 1.25e-9,  // ST_H firing to the end of its blanking
    parameter real W_B_L    = 1.25e-9,
    parameter real T_OUT_H  = 0.1e-9,   // ST_H firing to OUT rising
    parameter real T_OUT_L  = 0.1e-9,   // ST_L firing to OUT falling
    parameter real T_STEP   = 2e-12
) (
    input  real  i_coil,
    input  real  v_gnd_tx,
    output real  e,
    output logic blank_h,
    output logic blank_l,
    output logic out
);

    real now;
    real current_last;
    real emf;
    real low_pass;
    real high_pass_base;
    real ground_last;
    real i_cm;
    real i_cm_last;
    real v_cm;
    logic settled;

    logic pending_h;
    logic pending_l;
    real  fire_h_at;
    real  fire_l_at;
    real  blank_h_end;
    real  blank_l_end;

    localparam real ALPHA_LP = 1.0 - $exp(-T_STEP / TAU_LP);
    localparam real ALPHA_HP = 1.0 - $exp(-T_STEP / TAU_HP);

    initial begin
        current_last   = 0.0;
        low_pass       = 0.0;
        high_pass_base = 0.0;
        ground_last    = 0.0;
        i_cm_last      = 0.0;
        settled        = 1'b0;
        e              = V_MID;
        pending_h      = 1'b0;
        pending_l      = 1'b0;
        blank_h        = 1'b0;
        blank_l        = 1'b0;
        out            = 1'b0;
    end

    always #(T_STEP * 1e12) begin
        now = $realtime * 1e-12;

        // coil EMF
        emf          = COUPLING * L_COIL * (i_coil - current_last) / T_STEP;
        current_last = i_coil;

        // front end filter
        low_pass       = low_pass + ALPHA_LP * (emf - low_pass);
        high_pass_base = high_pass_base + ALPHA_HP * (low_pass - high_pass_base);

        // common mode through the live-end capacitance
        // The first step takes the ground as it stands, so a bench that
        // starts on a raised transmitter ground injects nothing.
        if (!settled) begin
            ground_last = v_gnd_tx;
            settled     = 1'b1;
        end
        i_cm        = C_LIVE * (v_gnd_tx - ground_last) / T_STEP;
        v_cm        = GAIN * (i_cm * R_COIL + L_COIL * (i_cm - i_cm_last) / T_STEP);
        ground_last = v_gnd_tx;
        i_cm_last   = i_cm;

        e = V_MID + GAIN * (low_pass - high_pass_base) + v_cm;

        // blanking ends
        if (blank_h && now >= blank_h_end) blank_h = 1'b0;
        if (blank_l && now >= blank_l_end) blank_l = 1'b0;

        // Schmitt crossings, ignored while either blanking runs
        if (!pending_h && !blank_h && !blank_l && e > V_MID + V_T_H) begin
            pending_h = 1'b1;
            fire_h_at = now + T_D_H;
        end
        if (!pending_l && !blank_l && !blank_h && e < V_MID - V_T_L) begin
            pending_l = 1'b1;
            fire_l_at = now + T_D_L;
        end

        // A firing is dropped when E falls back inside the threshold before
        // the firing delay has run, or when the other blanking starts first.
        if (pending_h && (blank_l || e <= V_MID + V_T_H)) pending_h = 1'b0;
        if (pending_l && (blank_h || e >= V_MID - V_T_L)) pending_l = 1'b0;

        // firings, stretched and passed to the latch
        if (pending_h && now >= fire_h_at) begin
            pending_h   = 1'b0;
            blank_h     = 1'b1;
            blank_h_end = now + W_B_H;
            out <= #(T_OUT_H * 1e12) 1'b1;
        end
        if (pending_l && now >= fire_l_at) begin
            pending_l   = 1'b0;
            blank_l     = 1'b1;
            blank_l_end = now + W_B_L;
            out <= #(T_OUT_L * 1e12) 1'b0;
        end
    end

endmodule
