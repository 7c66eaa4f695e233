// ----------------------------------------------------------------------------
// tx_calibration.sv    Start-up delay-code calibration of the transmitter
// ----------------------------------------------------------------------------

module tx_calibration #(
    parameter int SETTLE_CYCLES = 4    // pulse to read, synchroniser included
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       residual,
    output logic       refresh,
    output logic [1:0] code,
    output logic       busy,
    output logic       error,
    output logic       done
);

    typedef enum logic [2:0] {
        START,
        FIRE,
        SETTLE,
        DECIDE,
        FINAL,
        TAIL,
        FINISHED
    } state_t;

    localparam logic [1:0] CODE_FIRST = 2'b01;
    localparam logic [1:0] CODE_LAST  = 2'b11;
    localparam int         COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

    logic [1:0]            reset_sync;
    logic                  run_n;
    logic [1:0]            residual_sync;
    logic                  residual_positive;
    state_t                state;
    logic [COUNT_BITS-1:0] count;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // reset_n is asynchronous to CLK. It clears every register at once but is
    // released here on a clock edge, so that no register sees a recovery or
    // removal violation and the state machine leaves reset in one piece.

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) reset_sync <= '0;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Residual synchroniser
    // ------------------------------------------------------------------------
    // tx_residual_sense changes at its own strobe, asynchronous to CLK.

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) residual_sync <= '0;
        else        residual_sync <= {residual_sync[0], residual};
    end

    assign residual_positive = residual_sync[1];

    // ------------------------------------------------------------------------
    // Code search
    // ------------------------------------------------------------------------
    // A reset while refresh is high clears it and so fires one pulse of IN's
    // present sense. busy is therefore set by reset at the same instant, and
    // IN stays held until the calibration that follows has ended.

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state   <= START;
            count   <= '0;
            refresh <= 1'b0;
            code    <= CODE_FIRST;
            busy    <= 1'b1;
            error   <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)

                // hold IN for one cycle before the first pulse
                START: begin
                    busy  <= 1'b1;
                    state <= FIRE;
                end

                // one pulse at the present code
                FIRE: begin
                    refresh <= ~refresh;
                    count   <= COUNT_BITS'(SETTLE_CYCLES);
                    state   <= SETTLE;
                end

                // coil current, comparator and synchroniser settle
                SETTLE: begin
                    count <= count - 1'b1;
                    if (count == 1) state <= DECIDE;
                end

                // keep the largest code that leaves a positive residual
                DECIDE: begin
                    if (residual_positive) begin
                        if (code == CODE_LAST) begin
                            state <= FINAL;
                        end else begin
                            code  <= code + 1'b1;
                            state <= FIRE;
                        end
                    end else begin
                        if (code == CODE_FIRST) error <= 1'b1;
                        else                    code  <= code - 1'b1;
                        state <= FINAL;
                    end
                end

                // closing pulse at the kept code
                FINAL: begin
                    refresh <= ~refresh;
                    count   <= COUNT_BITS'(SETTLE_CYCLES);
                    state   <= TAIL;
                end

                // IN stays held until the closing pulse has ended
                TAIL: begin
                    count <= count - 1'b1;
                    if (count == 1) begin
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: state <= FINISHED;

            endcase
        end
    end

endmodule
