// Assembler reset test
`timescale 1ps / 1ps

module assembler_reset_tb;

    localparam int CLOCK_PS = 10_000;
    localparam int REPORTED = 20;
    localparam longint SCALE = 64'd16 * 50_000;
    localparam int TIME_BITS = $clog2(SCALE * 4095 + 1);
    localparam int LSB_BITS = $clog2(SCALE * 1000 + 1);

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        r = 1'bx;
    logic        cal = 1'bx;
    logic        latch = 1'bx;
    logic [3:0]  ph = 'x;
    logic        ck0 = 1'bx;
    logic [7:0]  q = 'x;
    logic [10:0] code;
    logic        code_valid;
    logic        phase_error;
    logic        overflow;
    logic [LSB_BITS-1:0]  lsb_fs;
    logic [TIME_BITS-1:0] time_ps;

    logic        sampling = 1'b0;
    int          samples = 0;
    int          unknowns = 0;

    assembler dut (.*);

    always #(CLOCK_PS / 2) clk = !clk;

    // Sample every output in the middle of each clock phase
    always @(clk) begin
        if (sampling) begin
            #(CLOCK_PS / 4);
            samples++;
            // Reduce with XOR, which is x for any x or z bit; Icarus misreads $isunknown in a condition
            if ((^{code, code_valid, phase_error, overflow, lsb_fs, time_ps}) === 1'bx) begin
                unknowns++;
                if (unknowns <= REPORTED) begin
                    $display("UNKNOWN at %0t ps: code %b valid %b phase_error %b overflow %b lsb_fs %h time_ps %h",
                             $time, code, code_valid, phase_error, overflow, lsb_fs, time_ps);
                end
            end
        end
    end

    task automatic idle_inputs();
        r = 1'b1;
        cal = 1'b0;
        latch = 1'b0;
        q = 8'd0;
        ph = 4'b1111;
        ck0 = 1'b1;
    endtask

    // Run one conversion from R to its capture
    task automatic conversion(input logic mode, input logic [7:0] count, input logic [3:0] phase_bits);
        r = 1'b1;
        #(CLOCK_PS / 2);
        cal = mode;
        repeat (4) @(posedge clk);
        #(CLOCK_PS / 3);
        r = 1'b0;
        repeat (2) @(posedge clk);
        #(CLOCK_PS / 7);
        q = count;
        ph = phase_bits;
        ck0 = phase_bits[3];
        latch = 1'b1;
        repeat (4) @(posedge clk);
        latch = 1'b0;
    endtask

    initial begin
        // Assert reset with every input unknown
        $display("reset with unknown inputs");
        #(CLOCK_PS / 10);
        rst_n = 1'b0;
        sampling = 1'b1;
        repeat (4) @(posedge clk);

        // Release reset with the inputs idle, then calibrate and convert
        $display("release, calibrate and convert");
        idle_inputs();
        #(CLOCK_PS / 3);
        rst_n = 1'b1;
        conversion(1'b1, 8'd200, 4'b0111);
        repeat (40) @(posedge clk);
        conversion(1'b0, 8'd90, 4'b1100);
        repeat (60) @(posedge clk);

        // Reset again in the middle of a rescaling, with the inputs unknown
        $display("reset during a rescaling");
        conversion(1'b0, 8'd33, 4'b0011);
        repeat (10) @(posedge clk);
        #(CLOCK_PS / 5);
        rst_n = 1'b0;
        {r, cal, latch, q, ph, ck0} = 'x;
        repeat (4) @(posedge clk);
        idle_inputs();
        #(CLOCK_PS / 3);
        rst_n = 1'b1;
        repeat (60) @(posedge clk);

        sampling = 1'b0;
        #(CLOCK_PS);
        $display("summary samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end

endmodule
