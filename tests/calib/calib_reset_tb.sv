// ----------------------------------------------------------------------------
// calib_reset_tb.sv    Unknown outputs of tx_calibration around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calib_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int  PORTS  = 5;

    logic       clk;
    logic       clock_on;
    logic       reset_n;
    logic       residual;
    logic       refresh;
    logic [1:0] code;
    logic       busy;
    logic       error;
    logic       done;

    logic [PORTS-1:0] unknown;
    int               samples;

    tx_calibration dut (
        .clk      (clk),
        .reset_n  (reset_n),
        .residual (residual),
        .refresh  (refresh),
        .code     (code),
        .busy     (busy),
        .error    (error),
        .done     (done)
    );

    // ------------------------------------------------------------------------
    // Clock, stopped at first
    // ------------------------------------------------------------------------

    initial clk = 1'b0;
    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    task automatic check_outputs();
        logic [PORTS-1:0] now;
        now = {$isunknown(refresh), $isunknown(code), $isunknown(busy),
               $isunknown(error), $isunknown(done)};
        if (now != '0)
            $display("unknown output at %0t ns: refresh=%b code=%b busy=%b error=%b done=%b",
                     $time, refresh, code, busy, error, done);
        unknown |= now;
        samples++;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The comparator is unpowered until the transmitter's supply is up, so
    // residual stays unknown for as long as reset is held.

    initial begin
        unknown  = '0;
        samples  = 0;
        clock_on = 1'b0;
        residual = 1'bx;
        reset_n  = 1'b0;

        // reset held, no clock
        #1;
        repeat (5) begin
            check_outputs();
            #7;
        end

        // reset held, clock running
        clock_on = 1'b1;
        repeat (20) begin
            #3;
            check_outputs();
        end

        // release away from the clock edge, then a whole calibration
        residual = 1'b1;
        #3.7 reset_n = 1'b1;
        repeat (200) begin
            #3;
            check_outputs();
        end
        if (!done) begin
            $display("calibration did not finish after reset");
            unknown |= 1'b1;
        end

        // reset again in mid-calibration, between clock edges
        reset_n = 1'b0;
        #7.3 reset_n = 1'b1;
        repeat (12) begin
            #1;
            check_outputs();
        end
        reset_n = 1'b0;
        #1;
        check_outputs();
        #0.5 reset_n = 1'b1;
        repeat (200) begin
            #3;
            check_outputs();
        end

        $display("outputs checked at %0d instants", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
