// ----------------------------------------------------------------------------
// calib_bench_tb.sv    Calibration logic at each corner and crossing
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

package calib_tt;
`include "tt.svh"
endpackage

package calib_slow;
`include "slow.svh"
endpackage

package calib_slow_cold;
`include "slow_cold.svh"
endpackage

package calib_fast;
`include "fast.svh"
endpackage

module calib_bench_tb;

    // comparator offset, A
    localparam real OFFSET = 2e-3;
    localparam int  CASES  = 9;

    // Reverse time at which the residual falls to the comparator's offset,
    // from the coil's exponential charge and discharge. It only places the
    // crossing cases, each of which checks the crossing in the measured
    // residuals.
    function automatic real zero_time(input real t_a, input real v_drive, input real r_loop,
                                      input real l_coil, input real offset);
        real limit;
        real peak;
        limit = v_drive / r_loop;
        peak  = limit * (1.0 - $exp(-t_a * r_loop / l_coil));
        return l_coil / r_loop * $ln((peak + limit) / (offset + limit));
    endfunction

    localparam real T_ZERO = zero_time(calib_tt::TX_T_A, calib_tt::TX_V_DRIVE, calib_tt::TX_R_LOOP,
                                       calib_tt::TX_L_COIL, OFFSET);
    localparam real STEP   = calib_tt::TX_T_B_STEP;

    int             failures [CASES];
    bit [CASES-1:0] finished;

    // ------------------------------------------------------------------------
    // Corners
    // ------------------------------------------------------------------------

`define CALIB_CORNER(INDEX, LABEL, PARAMS, LEVEL, PHASE) \
    calib_harness #( \
        .NAME        (LABEL), \
        .T_LATENCY   (PARAMS::TX_T_LATENCY), \
        .T_A         (PARAMS::TX_T_A), \
        .T_B01       (PARAMS::TX_T_B01), \
        .T_B_STEP    (PARAMS::TX_T_B_STEP), \
        .V_DRIVE     (PARAMS::TX_V_DRIVE), \
        .R_LOOP      (PARAMS::TX_R_LOOP), \
        .R_FW        (PARAMS::TX_R_FW), \
        .L_COIL      (PARAMS::TX_L_COIL), \
        .OFFSET      (OFFSET), \
        .IN_LEVEL    (LEVEL), \
        .CLOCK_PHASE (PHASE), \
        .SEED        (INDEX + 1) \
    ) corner_``INDEX (.failures(failures[INDEX]), .finished(finished[INDEX]));

    `CALIB_CORNER(0, "tt",        calib_tt,        1'b1, 0.0)
    `CALIB_CORNER(1, "slow",      calib_slow,      1'b0, 3.1)
    `CALIB_CORNER(2, "slow_cold", calib_slow_cold, 1'b1, 7.7)
    `CALIB_CORNER(3, "fast",      calib_fast,      1'b0, 12.9)

    // ------------------------------------------------------------------------
    // Crossings
    // ------------------------------------------------------------------------
    // Typical transmitter with T_B01 moved so that the residual crosses the
    // offset between 01 and 10, between 10 and 11, after 11, and before 01.

`define CALIB_CROSSING(INDEX, LABEL, KEEP, SHIFT, LEVEL, PHASE) \
    calib_harness #( \
        .NAME        (LABEL), \
        .T_LATENCY   (calib_tt::TX_T_LATENCY), \
        .T_A         (calib_tt::TX_T_A), \
        .T_B01       (T_ZERO - (SHIFT) * STEP), \
        .T_B_STEP    (calib_tt::TX_T_B_STEP), \
        .V_DRIVE     (calib_tt::TX_V_DRIVE), \
        .R_LOOP      (calib_tt::TX_R_LOOP), \
        .R_FW        (calib_tt::TX_R_FW), \
        .L_COIL      (calib_tt::TX_L_COIL), \
        .OFFSET      (OFFSET), \
        .CASE_CODE   (KEEP), \
        .IN_LEVEL    (LEVEL), \
        .CLOCK_PHASE (PHASE), \
        .SEED        (INDEX + 1) \
    ) crossing_``INDEX (.failures(failures[INDEX]), .finished(finished[INDEX]));

    `CALIB_CROSSING(4, "keep 01",  1,  0.5, 1'b0, 5.3)
    `CALIB_CROSSING(5, "keep 10",  2,  1.5, 1'b1, 9.9)
    `CALIB_CROSSING(6, "keep 11",  3,  2.5, 1'b0, 1.7)
    `CALIB_CROSSING(7, "reversed", 0, -0.5, 1'b1, 15.2)

    // ------------------------------------------------------------------------
    // Reset during a run
    // ------------------------------------------------------------------------
    // Reset arrives while the first pulse at code 01 settles, with refresh
    // high, so clearing it fires a pulse.

    calib_harness #(
        .NAME        ("reset in the run"),
        .T_LATENCY   (calib_tt::TX_T_LATENCY),
        .T_A         (calib_tt::TX_T_A),
        .T_B01       (T_ZERO - 1.5 * STEP),
        .T_B_STEP    (calib_tt::TX_T_B_STEP),
        .V_DRIVE     (calib_tt::TX_V_DRIVE),
        .R_LOOP      (calib_tt::TX_R_LOOP),
        .R_FW        (calib_tt::TX_R_FW),
        .L_COIL      (calib_tt::TX_L_COIL),
        .OFFSET      (OFFSET),
        .CASE_CODE   (2),
        .IN_LEVEL    (1'b1),
        .CLOCK_PHASE (4.4),
        .SEED        (9),
        .RESET_AT    (90.0)
    ) reset_case (.failures(failures[8]), .finished(finished[8]));

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    initial begin
        int total;
        fork
            wait (&finished);
            #5000;
        join_any
        total = 0;
        for (int index = 0; index < CASES; index++) begin
            total += failures[index];
            if (!finished[index]) begin
                $display("case %0d never finished", index);
                total++;
            end
        end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
