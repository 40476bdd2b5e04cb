// levelstamp code assembler
`timescale 1ps / 1ps

// Offsets are the raw codes of a zero interval at tt. A calibration conversion starts and stops
// through matched replica inverters. Its raw code reads 0.53 LSB over 16 T_STOP / LSB at tt,
// which is the truncation's half LSB, so its offset is zero.
module assembler #(
    parameter int OFFSET = 0,
    parameter int CAL_OFFSET = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        latch,
    input  logic [3:0]  ph,
    input  logic        ck0,
    input  logic [7:0]  q,
    output logic [10:0] code,
    output logic        code_valid,
    output logic        phase_error
);

    logic [1:0]  latch_sync;
    logic        latch_seen;
    logic [3:0]  thermometer;
    logic [2:0]  ones;
    logic [2:0]  phase;
    logic [2:0]  fine;
    logic [11:0] raw;
    logic signed [12:0] offset_removed;

    // Synchronise LATCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            latch_sync <= 2'b00;
        end else begin
            latch_sync <= {latch_sync[0], latch};
        end
    end

    // Take T3 from CK0, the counter's own view of it
    assign thermometer = {ck0, ph[2:0]};
    assign ones = 3'(thermometer[0]) + 3'(thermometer[1]) + 3'(thermometer[2]) + 3'(thermometer[3]);

    // Decode the Johnson phase from the count of ones and T0
    always_comb begin
        if (ones == 3'd0) begin
            phase = 3'd0;
        end else if (ones >= 3'd4) begin
            phase = 3'd4;
        end else if (thermometer[0]) begin
            phase = ones;
        end else begin
            phase = 3'(4'd8 - 4'(ones));
        end
    end

    assign fine = phase - 3'd4;
    assign raw = {1'b0, q, fine};
    assign offset_removed = 13'(signed'({1'b0, raw})) - 13'(cal ? CAL_OFFSET : OFFSET);

    // Capture the code once LATCH is through the synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            code_valid <= 1'b0;
            latch_seen <= 1'b0;
            phase_error <= 1'b0;
        end else if (!latch_sync[1]) begin
            code_valid <= 1'b0;
            latch_seen <= 1'b0;
        end else if (!latch_seen) begin
            latch_seen <= 1'b1;
            code_valid <= 1'b1;
            if (offset_removed < 0) begin
                code <= '0;
            end else if (offset_removed > 13'sd2047) begin
                code <= '1;
            end else begin
                code <= offset_removed[10:0];
            end

            // The T3 comparator may differ from CK0 only where T0 to T2 are all equal
            phase_error <= (ph[3] != ck0) && !(ph[2:0] == 3'b000 || ph[2:0] == 3'b111);
        end
    end

endmodule
