// ----------------------------------------------------------------------------
// calib_harness.sv    One calibration run against the transmitter model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calib_harness #(
    parameter      NAME        = "case",
    parameter real T_LATENCY   = 0.5e-9,
    parameter real T_A         = 0.5e-9,
    parameter real T_B01       = 0.2e-9,
    parameter real T_B_STEP    = 30e-12,
    parameter real V_DRIVE     = 3.3,
    parameter real R_LOOP      = 15.0,
    parameter real R_FW        = 45.0,
    parameter real L_COIL      = 5e-9,
    parameter real OFFSET      = 2e-3,
    parameter int  CASE_CODE   = -1,
    parameter bit  IN_LEVEL    = 1'b1,
    parameter real CLOCK_PHASE = 0.0,
    parameter int  SEED        = 1,
    parameter real RESET_AT    = 0.0    // ns after the first release, 0 for none
) (
    output int failures,
    output bit finished
);

    localparam real PERIOD        = 20.0;
    localparam real COMPARE_DELAY = 1.0;
    localparam real BUSY_TAIL     = 2.0;
    localparam real RELEASE_TIME  = 251.3;
    localparam real RUN_LIMIT     = 3000.0;
    localparam real QUIET_TIME    = 200.0;

    // transmitter
    logic       in;
    logic       tx_refresh;
    logic [1:0] tx_code;
    real        i_coil;
    real        residual;
    logic       strobe;

    // tx_residual_sense
    logic       sense;

    // calibration logic
    logic       clk;
    logic       reset_n;
    logic       refresh;
    logic [1:0] code;
    logic       busy;
    logic       error;
    logic       done;

    // characterisation
    logic       characterising;
    logic       bench_refresh;
    logic [1:0] bench_code;
    real        measured [1:3];
    bit         expected_error;
    int         expected_code;

    // monitors
    bit         monitoring;
    int         refresh_count;
    int         refresh_codes [8];
    realtime    busy_rise;
    realtime    first_refresh;
    realtime    last_refresh;
    int         seed;

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    altispan_tx #(
        .T_LATENCY (T_LATENCY),
        .T_A       (T_A),
        .T_B01     (T_B01),
        .T_B_STEP  (T_B_STEP),
        .V_DRIVE   (V_DRIVE),
        .R_LOOP    (R_LOOP),
        .R_FW      (R_FW),
        .L_COIL    (L_COIL)
    ) transmitter (
        .in       (in),
        .refresh  (tx_refresh),
        .code     (tx_code),
        .i_coil   (i_coil),
        .residual (residual),
        .strobe   (strobe)
    );

    tx_calibration dut (
        .clk      (clk),
        .reset_n  (reset_n),
        .residual (sense),
        .refresh  (refresh),
        .code     (code),
        .busy     (busy),
        .error    (error),
        .done     (done)
    );

    // The bench measures the transmitter on its own before handing it to the
    // logic. Its refresh is frozen from then on, so the hand-over fires no
    // pulse.
    assign tx_refresh = bench_refresh ^ refresh;
    assign tx_code    = characterising ? bench_code : code;

    // Strobed sign comparator with an input offset
    always @(posedge strobe) sense <= #(COMPARE_DELAY) (residual > OFFSET);

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #(CLOCK_PHASE);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Gate driver
    // ------------------------------------------------------------------------
    // Data edges at irregular gaps, held while busy is high.

    initial begin
        seed = SEED;
        in   = IN_LEVEL;
        wait (!characterising);
        forever begin
            #(23.0 + ($unsigned($random(seed)) % 4700) / 100.0);
            if (!busy) in = ~in;
        end
    end

    // ------------------------------------------------------------------------
    // Failure log
    // ------------------------------------------------------------------------

    task automatic fail(input string message);
        failures++;
        $display("case %0s failed at %0.3f ns: %0s", NAME, $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Busy rule
    // ------------------------------------------------------------------------

    // busy is read just after the transition, because reset moves both at
    // one instant.
    always @(refresh) if (monitoring) begin
        #0.001;
        if (!busy) fail("refresh transition outside busy");
        if (refresh_count == 0) begin
            first_refresh = $realtime;
            if (first_refresh - busy_rise < PERIOD - 0.01)
                fail($sformatf("busy rose only %0.3f ns before the first refresh",
                               first_refresh - busy_rise));
        end
        last_refresh = $realtime;
        if (refresh_count < 8) refresh_codes[refresh_count] = code;
        refresh_count++;
    end

    always @(posedge busy) if (monitoring) busy_rise = $realtime;

    always @(negedge busy) if (monitoring) begin
        if (refresh_count == 0)
            fail("busy fell before any refresh");
        else if ($realtime - last_refresh < BUSY_TAIL)
            fail($sformatf("busy fell %0.3f ns after the last refresh",
                           $realtime - last_refresh));
    end

    always @(in) if (monitoring && busy) fail("IN moved while busy");

    // The expected code holds only if each pulse leaves the residual that
    // the same code left alone.
    always @(posedge strobe) if (monitoring && busy && tx_code != 2'd0)
        if ((residual > OFFSET) != (measured[tx_code] > OFFSET))
            fail($sformatf("residual at code %0d is %0.2f mA, %0.2f mA alone",
                           tx_code, residual * 1e3, measured[tx_code] * 1e3));

    always @(code) if (monitoring) begin
        if (!busy) fail("code moved outside busy");
        if (refresh_count > 0 && $realtime - last_refresh < PERIOD / 2)
            fail("code moved during a pulse");
    end

    // Unknown bits are found by reduction XOR, because Icarus misreads
    // $isunknown of a concatenation.
    always @(refresh, code, busy, error, done) if (monitoring)
        if ((^{refresh, code, busy, error, done}) === 1'bx) fail("unknown output");

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        failures       = 0;
        finished       = 1'b0;
        monitoring     = 1'b0;
        refresh_count  = 0;
        characterising = 1'b1;
        bench_refresh  = 1'b0;
        bench_code     = 2'd1;
        reset_n        = 1'b0;

        // residual at each code
        #20;
        for (int setting = 1; setting <= 3; setting++) begin
            bench_code = setting[1:0];
            #20;
            bench_refresh = ~bench_refresh;
            fork
                begin
                    @(posedge strobe);
                    #0.001 measured[setting] = residual;
                end
                begin
                    #20;
                    fail($sformatf("no strobe at code %0d", setting));
                end
            join_any
            disable fork;
            #20;
        end
        characterising = 1'b0;

        // expected result
        expected_error = !(measured[1] > OFFSET);
        expected_code  = 1;
        for (int setting = 2; setting <= 3; setting++)
            if (!expected_error && expected_code == setting - 1 && measured[setting] > OFFSET)
                expected_code = setting;
        $display("case %0s: residual %0.2f %0.2f %0.2f mA, offset %0.2f mA, expect code %0d%0s",
                 NAME, measured[1] * 1e3, measured[2] * 1e3, measured[3] * 1e3, OFFSET * 1e3,
                 expected_code, expected_error ? " with error" : "");
        if (CASE_CODE == 0 && !expected_error)
            fail("the case does not reverse the current at code 01");
        if (CASE_CODE > 0 && (expected_error || expected_code != CASE_CODE))
            fail($sformatf("the case does not keep code %0d", CASE_CODE));

        // calibration
        #(RELEASE_TIME - $realtime);
        monitoring = 1'b1;
        reset_n    = 1'b1;

        // reset again in the middle of the run, then start the count afresh
        if (RESET_AT > 0.0) begin
            #(RESET_AT);
            reset_n = 1'b0;
            #(2 * PERIOD);
            refresh_count = 0;
            reset_n       = 1'b1;
        end

        fork
            wait (done === 1'b1);
            #(RUN_LIMIT) fail("done never asserted");
        join_any
        disable fork;
        #1;

        // result
        if (busy !== 1'b0)                  fail("busy still high with done");
        if (error !== expected_error)       fail($sformatf("error flag %b, expected %b", error, expected_error));
        if (code !== expected_code[1:0])    fail($sformatf("kept code %0d, expected %0d", code, expected_code));
        #(QUIET_TIME);
        if (done !== 1'b1)                  fail("done fell");
        check_pulses();

        $display("case %0s: code %0d, error %b, %0d refresh transitions, %0d failures",
                 NAME, code, error, refresh_count, failures);
        finished = 1'b1;
    end

    // One pulse at each code tried, then exactly one at the kept code
    task automatic check_pulses();
        int    tried;
        string found;
        string wanted;
        tried  = expected_error ? 1 : (expected_code == 3 ? 3 : expected_code + 1);
        found  = "";
        wanted = "";
        for (int index = 0; index < refresh_count && index < 8; index++)
            found = {found, $sformatf(" %0d", refresh_codes[index])};
        for (int setting = 1; setting <= tried; setting++)
            wanted = {wanted, $sformatf(" %0d", setting)};
        wanted = {wanted, $sformatf(" %0d", expected_code)};
        if (found != wanted) fail({"pulse codes", found, ", expected", wanted});
    endtask

endmodule
