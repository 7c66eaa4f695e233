// ----------------------------------------------------------------------------
// altispan_tx.sv    Transmitter bridge phases and coil current
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module altispan_tx #(
    parameter real T_LATENCY = 0.5e-9,  // IN mid-swing to start of drive
    parameter real T_A       = 0.5e-9,  // drive phase
    parameter real T_B01     = 0.2e-9,  // reverse phase at code 01
    parameter real T_B_STEP  = 30e-12,  // reverse phase per code step
    parameter real V_DRIVE   = 3.3,     // bridge voltage across the loop
    parameter real R_LOOP    = 15.0,    // drive and reverse loop resistance
    parameter real R_FW      = 45.0,    // freewheel loop resistance
    parameter real L_COIL    = 5e-9,
    parameter real T_STEP    = 2e-12    // fixed integration step
) (
    input  logic       in,
    input  logic       refresh,   // each transition fires a pulse of IN's present sense
    input  logic [1:0] code,
    output real        i_coil,    // A, positive during a rising edge's pulse
    output real        residual,  // current left when the last reverse ended, positive = drive direction
    output logic       strobe     // high for 100 ps when a reverse phase ends
);

    typedef enum {IDLE, DRIVE, REVERSE, FREEWHEEL} phase_t;

    phase_t phase;
    real    now;
    real    sense;
    real    phase_end;
    real    target;
    real    resistance;

    logic   pending;
    logic   pending_rising;
    real    pending_start;

    initial begin
        phase    = IDLE;
        sense    = 1.0;
        pending  = 1'b0;
        i_coil   = 0.0;
        residual = 0.0;
        strobe   = 1'b0;
    end

    function automatic real reverse_width(input logic [1:0] setting);
        return T_B01 + (real'(setting) - 1.0) * T_B_STEP;
    endfunction

    // pulse requests
    task automatic request();
        pending        = 1'b1;
        pending_rising = in;
        pending_start  = $realtime * 1e-12 + T_LATENCY;
    endtask

    always @(in)      request();
    always @(refresh) request();

    // phase sequence
    always #(T_STEP * 1e12) begin
        now = $realtime * 1e-12;

        if (pending && now >= pending_start) begin
            pending   = 1'b0;
            sense     = pending_rising ? 1.0 : -1.0;
            phase     = DRIVE;
            phase_end = now + T_A;
        end else if (phase == DRIVE && now >= phase_end) begin
            phase     = REVERSE;
            phase_end = phase_end + reverse_width(code);
        end else if (phase == REVERSE && now >= phase_end) begin
            phase    = FREEWHEEL;
            residual = sense * i_coil;
            strobe   = 1'b1;
            strobe  <= #100 1'b0;
        end

        // loop equation L di/dt = v - R i
        case (phase)
            DRIVE:   begin target =  sense * V_DRIVE / R_LOOP; resistance = R_LOOP; end
            REVERSE: begin target = -sense * V_DRIVE / R_LOOP; resistance = R_LOOP; end
            default: begin target = 0.0;                       resistance = R_FW;   end
        endcase

        // The step is the exact solution over T_STEP, so the current stays
        // right at any step that resolves the phase edges.
        i_coil = target + (i_coil - target) * $exp(-T_STEP * resistance / L_COIL);
    end

endmodule
