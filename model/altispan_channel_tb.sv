// ----------------------------------------------------------------------------
// altispan_channel_tb.sv    Channel model driven from pattern files
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module altispan_channel_tb;

    `include "altispan_params.svh"

    parameter real T_STEP     = 2e-12;
    parameter real TAU_GROUND = 1e-9;   // corner rounding of the ground step source

    logic       in       = 1'b0;
    logic       refresh  = 1'b0;
    logic [1:0] code     = 2'b01;
    real        v_gnd_tx = 0.0;
    logic       out;

    altispan_channel #(
        .TX_T_LATENCY (TX_T_LATENCY),
        .TX_T_A       (TX_T_A),
        .TX_T_B01     (TX_T_B01),
        .TX_T_B_STEP  (TX_T_B_STEP),
        .TX_V_DRIVE   (TX_V_DRIVE),
        .TX_R_LOOP    (TX_R_LOOP),
        .TX_R_FW      (TX_R_FW),
        .TX_L_COIL    (TX_L_COIL),
        .COUPLING     (COUPLING),
        .FE_GAIN      (FE_GAIN),
        .FE_TAU_HP    (FE_TAU_HP),
        .FE_TAU_LP    (FE_TAU_LP),
        .FE_V_MID     (FE_V_MID),
        .RX_V_T_H     (RX_V_T_H),
        .RX_V_T_L     (RX_V_T_L),
        .RX_T_D_H     (RX_T_D_H),
        .RX_T_D_L     (RX_T_D_L),
        .RX_W_B_H     (RX_W_B_H),
        .RX_W_B_L     (RX_W_B_L),
        .RX_T_OUT_H   (RX_T_OUT_H),
        .RX_T_OUT_L   (RX_T_OUT_L),
        .T_STEP       (T_STEP)
    ) channel (
        .in       (in),
        .refresh  (refresh),
        .code     (code),
        .v_gnd_tx (v_gnd_tx),
        .out      (out)
    );

    // ========================================================================
    // Stimulus
    // ========================================================================

    string edge_file;
    string ground_file;
    string record_file;
    real   stop_time;

    initial begin
        if (!$value$plusargs("edges=%s", edge_file)) $fatal(1, "no +edges=FILE");
        if (!$value$plusargs("record=%s", record_file)) $fatal(1, "no +record=FILE");
        if (!$value$plusargs("stop=%f", stop_time)) $fatal(1, "no +stop=SECONDS");
        if (!$value$plusargs("ground=%s", ground_file)) ground_file = "";
    end

    // IN edges, one "seconds level" pair a line
    initial begin : edges
        int  stream;
        real moment;
        int  level;

        #0;
        stream = $fopen(edge_file, "r");
        if (stream == 0) $fatal(1, "cannot read %s", edge_file);
        while ($fscanf(stream, "%f %d", moment, level) == 2) begin
            if (moment * 1e12 < $realtime) $fatal(1, "%s: edge times do not increase", edge_file);
            #(moment * 1e12 - $realtime);
            in = level[0];
        end
        $fclose(stream);
    end

    // ground steps, PWL points "seconds volts", rounded by the source's RC
    real ground_time[$];
    real ground_level[$];

    initial begin : ground
        int  stream;
        real moment;
        real level;
        real target;
        int  index;

        #0;
        if (ground_file != "") begin
            stream = $fopen(ground_file, "r");
            if (stream == 0) $fatal(1, "cannot read %s", ground_file);
            while ($fscanf(stream, "%f %f", moment, level) == 2) begin
                ground_time.push_back(moment);
                ground_level.push_back(level);
            end
            $fclose(stream);
            if (ground_time.size() < 2) $fatal(1, "%s holds fewer than two points", ground_file);
            v_gnd_tx = ground_level[0];

            index = 0;
            forever begin
                #(T_STEP * 1e12);
                while (index < ground_time.size() - 2 && $realtime * 1e-12 >= ground_time[index + 1])
                    index = index + 1;
                if ($realtime * 1e-12 <= ground_time[0])
                    target = ground_level[0];
                else if ($realtime * 1e-12 >= ground_time[index + 1])
                    target = ground_level[index + 1];
                else
                    target = ground_level[index] + (ground_level[index + 1] - ground_level[index])
                             * ($realtime * 1e-12 - ground_time[index])
                             / (ground_time[index + 1] - ground_time[index]);
                v_gnd_tx = v_gnd_tx + (target - v_gnd_tx) * (1.0 - $exp(-T_STEP / TAU_GROUND));
            end
        end
    end

    // ========================================================================
    // Record
    // ========================================================================
    // Each change is written as two rows, the old levels half a picosecond
    // before the new ones, so a reader interpolating at mid-swing finds the
    // edge at its own time.

    int   record;
    real  written;
    logic last_in;
    logic last_out;

    initial begin
        #0;
        record = $fopen(record_file, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_file);
        $fwrite(record, "time data_in data_out\n");
        $fwrite(record, "%.9e %0d %0d\n", 0.0, in, out);
        written  = 0.0;
        last_in  = in;
        last_out = out;

        #(stop_time * 1e12 - $realtime);
        $fwrite(record, "%.9e %0d %0d\n", stop_time, in, out);
        $fclose(record);
        $finish;
    end

    always @(in or out) begin
        if ($realtime > 0 && (in !== last_in || out !== last_out)) begin
            if ($realtime - 0.5 > written)
                $fwrite(record, "%.9e %0d %0d\n", ($realtime - 0.5) * 1e-12, last_in, last_out);
            $fwrite(record, "%.9e %0d %0d\n", $realtime * 1e-12, in, out);
            written  = $realtime;
            last_in  = in;
            last_out = out;
        end
    end

endmodule
