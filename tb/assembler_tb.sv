// Assembler testbench against the model's vectors
`timescale 1ps / 1ps

module assembler_tb #(
    parameter int OFFSET = 0,
    parameter int CAL_OFFSET = 0,
    parameter int STOP_PERIOD_PS = 50_000
);

    localparam int CLOCK_PS = 10_000;
    localparam int CODE_BITS = 11;
    localparam longint SCALE = 64'd16 * STOP_PERIOD_PS;
    localparam int TIME_BITS = $clog2(SCALE * ((64'd2 << CODE_BITS) - 1) + 1);
    localparam int LSB_BITS = $clog2(SCALE * 1000 + 1);

    // Clocks from code_valid to the rescaled outputs, as the README gives them
    localparam int TIME_CLOCKS = CODE_BITS + 1 + TIME_BITS + 3;
    localparam int LSB_CLOCKS = LSB_BITS + 2;
    localparam int REPORTED = 40;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic                 r = 1'b1;
    logic                 cal = 1'b0;
    logic                 latch = 1'b0;
    logic [3:0]           ph = 4'b1111;
    logic                 ck0 = 1'b1;
    logic [7:0]           q = 8'd0;
    logic [10:0]          code;
    logic                 code_valid;
    logic                 phase_error;
    logic                 overflow;
    logic [LSB_BITS-1:0]  lsb_fs;
    logic [TIME_BITS-1:0] time_ps;

    int failures = 0;
    int vectors = 0;
    int line_number = 0;

    assembler #(
        .OFFSET(OFFSET),
        .CAL_OFFSET(CAL_OFFSET),
        .STOP_PERIOD_PS(STOP_PERIOD_PS)
    ) dut (.*);

    always #(CLOCK_PS / 2) clk = !clk;

    task automatic fail(input int line, input string what, input longint expected, input longint found);
        failures++;
        if (failures <= REPORTED) begin
            $display("FAIL line %0d: %s expected %0d, found %0d", line, what, expected, found);
        end
    endtask

    // Hold R, drop LATCH and the counter as the channel does, and switch CAL halfway
    task automatic apply_reset(input longint phase, input longint width, input logic cal_after,
                               input longint latch_drop, input longint counter_drop);
        @(posedge clk);
        #(phase);
        r = 1'b1;
        fork
            begin
                #(latch_drop);
                latch = 1'b0;
            end
            begin
                #(counter_drop);
                q = 8'd0;
                ph = 4'b1111;
                ck0 = 1'b1;
            end
            begin
                #(width / 2);
                cal = cal_after;
            end
            begin
                #(width);
                r = 1'b0;
            end
        join
    endtask

    // Wait for the results of the rescaling, then compare them. A result that becomes non-zero
    // must hold its old value until the clock edge that brings the new one.
    task automatic check_results(input int line, input int clocks, input logic rescaled,
                                 input longint time_expected, input longint lsb_expected);
        logic [TIME_BITS-1:0] time_before;
        logic [LSB_BITS-1:0]  lsb_before;
        time_before = time_ps;
        lsb_before = lsb_fs;
        repeat (clocks - 1) @(posedge clk);
        #1;
        if (rescaled && time_expected > 0 && time_ps !== time_before) begin
            fail(line, "time_ps changed before its result", time_before, time_ps);
        end
        if (!rescaled && lsb_expected > 0 && lsb_fs !== lsb_before) begin
            fail(line, "lsb_fs changed before its result", lsb_before, lsb_fs);
        end
        @(posedge clk);
        #1;
        if (time_expected >= 0 && time_ps !== TIME_BITS'(time_expected)) begin
            fail(line, "time_ps", time_expected, time_ps);
        end
        if (lsb_expected >= 0 && lsb_fs !== LSB_BITS'(lsb_expected)) begin
            fail(line, "lsb_fs", lsb_expected, lsb_fs);
        end
    endtask

    // Run one conversion: Q7 toggles at the given times, and the rest freezes at LATCH
    task automatic convert(input int line, input longint phase, input longint latch_at,
                           input logic [7:0] count, input logic [3:0] phase_bits, input logic clock_bit,
                           input longint edges[], input longint code_expected,
                           input longint error_expected, input longint overflow_expected,
                           input longint time_expected, input longint lsb_expected);
        longint last_edge;
        last_edge = edges.size() > 0 ? edges[edges.size() - 1] : -1;
        if (((edges.size() % 2) == 1) != count[7]) begin
            fail(line, "Q7 parity of the vector", count[7], edges.size() % 2);
        end

        @(posedge clk);
        #(phase);
        q[6:0] = ~count[6:0];
        ph = ~phase_bits;
        ck0 = !clock_bit;
        fork
            begin
                longint now;
                now = 0;
                foreach (edges[index]) begin
                    #(edges[index] - now);
                    now = edges[index];
                    q[7] = !q[7];
                    if (index == edges.size() - 1 && now >= latch_at) begin
                        q[6:0] = count[6:0];
                    end
                end
            end
            begin
                if (latch_at >= 0) begin
                    #(latch_at);
                    ph = phase_bits;
                    ck0 = clock_bit;
                    if (last_edge < latch_at) begin
                        q[6:0] = count[6:0];
                    end
                    if (code_valid !== 1'b0) begin
                        fail(line, "code_valid before capture", 0, code_valid);
                    end
                    latch = 1'b1;

                    // Capture on the third clock edge after LATCH
                    repeat (2) begin
                        @(posedge clk);
                        #1;
                        if (code_valid !== 1'b0) begin
                            fail(line, "code_valid early", 0, code_valid);
                        end
                    end
                    @(posedge clk);
                    #1;
                    if (code_valid !== 1'b1) begin
                        fail(line, "code_valid", 1, code_valid);
                    end
                    if (code !== 11'(code_expected)) begin
                        fail(line, "code", code_expected, code);
                    end
                    if (phase_error !== 1'(error_expected)) begin
                        fail(line, "phase_error", error_expected, phase_error);
                    end
                    if (overflow !== 1'(overflow_expected)) begin
                        fail(line, "overflow", overflow_expected, overflow);
                    end
                end
            end
        join
        if (latch_at >= 0) begin
            fork
                check_results(line, cal ? LSB_CLOCKS : TIME_CLOCKS, !cal, time_expected, lsb_expected);
            join_none
        end else begin
            repeat (4) @(posedge clk);
            #1;
            if (code_valid !== 1'b0) begin
                fail(line, "code_valid without LATCH", 0, code_valid);
            end
        end
        vectors++;
    endtask

    // Read the vector file one command at a time
    initial begin
        string path;
        string word;
        string rest;
        int file;
        longint phase, width, cal_after, latch_drop, counter_drop, clocks;
        longint latch_at, count, phase_bits, clock_bit, edge_count, edge_time;
        longint code_expected, error_expected, overflow_expected, time_expected, lsb_expected;
        longint edges[];

        if (!$value$plusargs("vectors=%s", path)) begin
            $display("ERROR no +vectors=FILE given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        $display("running %s, OFFSET %0d, CAL_OFFSET %0d, STOP_PERIOD_PS %0d", path, OFFSET, CAL_OFFSET,
                 STOP_PERIOD_PS);

        // Reset the assembler with R high
        repeat (3) @(posedge clk);
        #(CLOCK_PS / 4);
        rst_n = 1'b1;

        while ($fscanf(file, "%s", word) == 1) begin
            line_number++;
            if (word == "#") begin
                void'($fgets(rest, file));
            end else if (word == "reset") begin
                if ($fscanf(file, "%d %d %d %d %d", phase, width, cal_after, latch_drop, counter_drop) != 5) begin
                    $display("ERROR unreadable reset at line %0d", line_number);
                    $finish;
                end
                apply_reset(phase, width, cal_after[0], latch_drop, counter_drop);
            end else if (word == "idle") begin
                if ($fscanf(file, "%d", clocks) != 1) begin
                    $display("ERROR unreadable idle at line %0d", line_number);
                    $finish;
                end
                repeat (clocks) @(posedge clk);
            end else if (word == "convert") begin
                if ($fscanf(file, "%d %d %d %d %d %d", phase, latch_at, count, phase_bits, clock_bit,
                            edge_count) != 6) begin
                    $display("ERROR unreadable convert at line %0d", line_number);
                    $finish;
                end
                edges = new[edge_count];
                for (int index = 0; index < edge_count; index++) begin
                    if ($fscanf(file, "%d", edge_time) != 1) begin
                        $display("ERROR unreadable edge at line %0d", line_number);
                        $finish;
                    end
                    edges[index] = edge_time;
                end
                if ($fscanf(file, "%d %d %d %d %d", code_expected, error_expected, overflow_expected,
                            time_expected, lsb_expected) != 5) begin
                    $display("ERROR unreadable expectations at line %0d", line_number);
                    $finish;
                end
                convert(line_number, phase, latch_at, count[7:0], phase_bits[3:0], clock_bit[0], edges,
                        code_expected, error_expected, overflow_expected, time_expected, lsb_expected);
            end else begin
                $display("ERROR unknown command %s at line %0d", word, line_number);
                $finish;
            end
        end

        // Let the last rescaling finish
        repeat (TIME_CLOCKS + 2) @(posedge clk);
        $display("summary vectors %0d failures %0d", vectors, failures);
        $finish;
    end

endmodule
