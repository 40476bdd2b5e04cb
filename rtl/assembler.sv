// levelstamp code assembler
`timescale 1ps / 1ps

// Offsets are the raw codes of a zero interval, from SPKN falling to STOP rising in normal mode.
// Over the corners and VDDRO 1.5 to 1.98 V the model bench reads -0.60 to -0.80 LSB in normal
// mode, and the calmode bench reads the calibration code 0.2 to 1.1 LSB short with no offset, so
// OFFSET and CAL_OFFSET are both -1.
//
// R must stay high for at least three clock periods. Its synchroniser then clears the wrap count
// and the Q7 edge detector after the counter's reset has brought Q7 low, so that fall is never
// counted. CAL may change only while R is high, because it is read directly at capture.
module assembler #(
    parameter int OFFSET = -1,
    parameter int CAL_OFFSET = -1,
    parameter int STOP_PERIOD_PS = 50_000,
    parameter int WRAP_BITS = 5,
    localparam int CODE_BITS = 11,
    localparam int CAL_BITS = CODE_BITS + WRAP_BITS,
    localparam longint SCALE = 64'd16 * STOP_PERIOD_PS,
    localparam int TIME_BITS = $clog2(SCALE * ((64'd2 << CODE_BITS) - 1) + 1),
    localparam int LSB_BITS = $clog2(SCALE * 1000 + 1)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 r,
    input  logic                 cal,
    input  logic                 latch,
    input  logic [3:0]           ph,
    input  logic                 ck0,
    input  logic [7:0]           q,
    output logic [10:0]          code,
    output logic                 code_valid,
    output logic                 phase_error,
    output logic                 overflow,
    output logic [LSB_BITS-1:0]  lsb_fs,
    output logic [TIME_BITS-1:0] time_ps
);

    localparam int MULTIPLIER_BITS = CODE_BITS + 1;
    localparam int MULTIPLY_STEP_BITS = $clog2(MULTIPLIER_BITS + 1);
    localparam logic [MULTIPLY_STEP_BITS-1:0] MULTIPLY_STEPS = MULTIPLY_STEP_BITS'(MULTIPLIER_BITS);
    localparam logic [WRAP_BITS:0] WRAPS_FULL = 1 << WRAP_BITS;

    logic [1:0]            reset_sync;
    logic [1:0]            latch_sync;
    logic [1:0]            q7_sync;
    logic                  q7_seen;
    logic [WRAP_BITS:0]    wraps;
    logic [WRAP_BITS+1:0]  wraps_sum;
    logic [WRAP_BITS:0]    wraps_total;
    logic                  late_wrap;
    logic                  latch_seen;
    logic [3:0]            thermometer;
    logic [2:0]            fine;
    logic [3:0]                  fine_less;
    logic [3:0]                  fine_less_cal;
    logic signed [CODE_BITS-2:0] count_less;
    logic signed [CODE_BITS-2:0] count_less_borrow;
    logic signed [CODE_BITS+1:0] offset_removed;
    logic signed [CAL_BITS-2:0]  count_less_cal;
    logic signed [CAL_BITS-2:0]  count_less_cal_borrow;
    logic signed [CAL_BITS+1:0]  calibration_removed;
    logic [CAL_BITS-1:0]   code_cal;
    logic                  capture;
    logic                  time_start;
    logic                  lsb_start;

    // Synchronise R, LATCH and Q7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
            latch_sync <= 2'b00;
            q7_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], r};
            latch_sync <= {latch_sync[0], latch};
            q7_sync <= {q7_sync[0], q[7]};
        end
    end

    // Count the falls of Q7, saturating one above the widest count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q7_seen <= 1'b0;
            wraps <= '0;
        end else if (reset_sync[1]) begin
            q7_seen <= 1'b0;
            wraps <= '0;
        end else begin
            q7_seen <= q7_sync[1];
            if (q7_seen && !q7_sync[1] && wraps != WRAPS_FULL) begin
                wraps <= wraps + 1'b1;
            end
        end
    end

    // Add a fall that reached the settled Q7 but not yet the wrap counter. Q7 holds each level
    // for more than three clock periods, so there is at most one.
    assign late_wrap = q7_seen && !q[7];
    assign wraps_sum = {1'b0, wraps} + late_wrap;
    assign wraps_total = wraps_sum > {1'b0, WRAPS_FULL} ? WRAPS_FULL : wraps_sum[WRAP_BITS:0];

    // Take T3 from CK0, the counter's own view of it
    assign thermometer = {ck0, ph[2:0]};

    // Decode the Johnson phase from the count of ones and T0, less 4. The decode is written as a
    // table because synthesis maps a sum of the bits onto adder cells, which put it on the
    // critical path from the channel's inputs.
    always_comb begin
        case (thermometer)
            4'b0000: fine = 3'd4;
            4'b0001: fine = 3'd5;
            4'b0010: fine = 3'd3;
            4'b0011: fine = 3'd6;
            4'b0100: fine = 3'd3;
            4'b0101: fine = 3'd6;
            4'b0110: fine = 3'd2;
            4'b0111: fine = 3'd7;
            4'b1000: fine = 3'd3;
            4'b1001: fine = 3'd6;
            4'b1010: fine = 3'd2;
            4'b1011: fine = 3'd7;
            4'b1100: fine = 3'd2;
            4'b1101: fine = 3'd7;
            4'b1110: fine = 3'd1;
            default: fine = 3'd0;
        endcase
    end

    // Remove the offsets. Each subtraction is split at the fine code: the count less the offset's
    // whole periods is formed with and without a borrow beside the phase decode, which then only
    // selects one, because a carry rippling up from the decoded phase missed the slow corner.
    assign count_less = (CODE_BITS-1)'(q) - (CODE_BITS-1)'(OFFSET >>> 3);
    assign count_less_borrow = count_less - 1'b1;
    assign fine_less = {1'b0, fine} - 4'(OFFSET & 7);
    assign offset_removed = {fine_less[3] ? count_less_borrow : count_less, fine_less[2:0]};
    assign count_less_cal = (CAL_BITS-1)'({wraps_total[WRAP_BITS-1:0], q}) - (CAL_BITS-1)'(CAL_OFFSET >>> 3);
    assign count_less_cal_borrow = count_less_cal - 1'b1;
    assign fine_less_cal = {1'b0, fine} - 4'(CAL_OFFSET & 7);
    assign calibration_removed = {fine_less_cal[3] ? count_less_cal_borrow : count_less_cal, fine_less_cal[2:0]};

    // Capture the code once LATCH is through the synchroniser
    assign capture = latch_sync[1] && !latch_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            code_valid <= 1'b0;
            latch_seen <= 1'b0;
            phase_error <= 1'b0;
            overflow <= 1'b0;
            code_cal <= '0;
            time_start <= 1'b0;
            lsb_start <= 1'b0;
        end else begin
            time_start <= capture && !cal;
            lsb_start <= capture && cal;

            if (!latch_sync[1]) begin
                code_valid <= 1'b0;
                latch_seen <= 1'b0;
            end else if (capture) begin
                latch_seen <= 1'b1;
                code_valid <= 1'b1;

                // The T3 comparator may differ from CK0 only where T0 to T2 are all equal
                phase_error <= (ph[3] != ck0) && !(ph[2:0] == 3'b000 || ph[2:0] == 3'b111);

                // Flag any wrap in normal mode, and extend the calibration code by the wraps
                if (!cal) begin
                    overflow <= wraps_total != 0;
                    if (wraps_total != 0 || offset_removed > 2047) begin
                        code <= '1;
                    end else if (offset_removed < 0) begin
                        code <= '0;
                    end else begin
                        code <= offset_removed[CODE_BITS-1:0];
                    end
                end else begin
                    overflow <= wraps_total == WRAPS_FULL;
                    if (wraps_total == WRAPS_FULL) begin
                        code_cal <= '0;
                        code <= '1;
                    end else if (calibration_removed < 0) begin
                        code_cal <= '0;
                        code <= '0;
                    end else begin
                        code_cal <= calibration_removed[CAL_BITS-1:0];
                        code <= calibration_removed > 2047 ? '1 : calibration_removed[CODE_BITS-1:0];
                    end
                end
            end
        end
    end

    // Rescale each normal code, time = ((2 code + 1) 16 T_STOP) / (2 code_cal) in ps, with the
    // calibration held at capture
    logic [MULTIPLIER_BITS-1:0]    multiplier;
    logic [TIME_BITS-1:0]          product;
    logic [TIME_BITS-1:0]          product_next;
    logic [CAL_BITS:0]             time_divisor;
    logic [MULTIPLY_STEP_BITS-1:0] multiply_steps;
    logic                          divide_start;
    logic                          time_done;
    logic [TIME_BITS-1:0]          time_quotient;

    assign product_next = (product << 1) + (multiplier[MULTIPLIER_BITS-1] ? TIME_BITS'(SCALE) : '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            multiplier <= '0;
            product <= '0;
            time_divisor <= '0;
            multiply_steps <= '0;
            divide_start <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            if (time_start) begin
                multiplier <= {code, 1'b1};
                product <= '0;
                time_divisor <= {code_cal, 1'b0};
                multiply_steps <= code_cal == 0 ? '0 : MULTIPLY_STEPS;
            end else if (multiply_steps != 0) begin
                multiplier <= multiplier << 1;
                product <= product_next;
                multiply_steps <= multiply_steps - 1'b1;
                divide_start <= multiply_steps == 1;
            end
        end
    end

    divider #(
        .DIVIDEND_BITS(TIME_BITS),
        .DIVISOR_BITS(CAL_BITS + 1)
    ) time_divider (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (divide_start),
        .cancel  (time_start),
        .dividend(product),
        .divisor (time_divisor),
        .done    (time_done),
        .quotient(time_quotient)
    );

    // Derive the LSB after each calibration, 16 T_STOP / code_cal in fs
    logic                lsb_done;
    logic [LSB_BITS-1:0] lsb_quotient;

    divider #(
        .DIVIDEND_BITS(LSB_BITS),
        .DIVISOR_BITS(CAL_BITS)
    ) lsb_divider (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (lsb_start && code_cal != 0),
        .cancel  (lsb_start),
        .dividend(LSB_BITS'(SCALE * 1000)),
        .divisor (code_cal),
        .done    (lsb_done),
        .quotient(lsb_quotient)
    );

    // Hold the results, zero while uncalibrated
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            time_ps <= '0;
            lsb_fs <= '0;
        end else begin
            if (time_start && code_cal == 0) begin
                time_ps <= '0;
            end else if (time_done) begin
                time_ps <= time_quotient;
            end

            if (lsb_start && code_cal == 0) begin
                lsb_fs <= '0;
            end else if (lsb_done) begin
                lsb_fs <= lsb_quotient;
            end
        end
    end

endmodule

// Non-restoring divider, one quotient bit a clock. A negative partial remainder is kept and
// corrected by adding the divisor at the next step, so no result select follows the adder. The
// divisor must hold still from start to done.
module divider #(
    parameter int DIVIDEND_BITS = 32,
    parameter int DIVISOR_BITS = 16
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic                     cancel,
    input  logic [DIVIDEND_BITS-1:0] dividend,
    input  logic [DIVISOR_BITS-1:0]  divisor,
    output logic                     done,
    output logic [DIVIDEND_BITS-1:0] quotient
);

    localparam int STEP_BITS = $clog2(DIVIDEND_BITS + 1);
    localparam logic [STEP_BITS-1:0] STEPS = STEP_BITS'(DIVIDEND_BITS);

    logic [DIVISOR_BITS:0]    remainder;
    logic [DIVISOR_BITS+1:0]  shifted;
    logic [DIVISOR_BITS+1:0]  addend;
    logic [DIVISOR_BITS+1:0]  trial;
    logic [STEP_BITS-1:0]     steps;

    // Bring down the next dividend bit, then subtract the divisor, or add it after a negative step
    assign shifted = {remainder, quotient[DIVIDEND_BITS-1]};
    assign addend = {2'b00, divisor} ^ {(DIVISOR_BITS+2){!remainder[DIVISOR_BITS]}};

    assign trial = shifted + addend + (DIVISOR_BITS+2)'(!remainder[DIVISOR_BITS]);

    // Shift the quotient in as the dividend shifts out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient <= '0;
            steps <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient <= dividend;
                steps <= STEPS;
            end else if (cancel) begin
                steps <= '0;
            end else if (steps != 0) begin
                remainder <= trial[DIVISOR_BITS:0];
                quotient <= {quotient[DIVIDEND_BITS-2:0], !trial[DIVISOR_BITS+1]};
                steps <= steps - 1'b1;
                done <= steps == 1;
            end
        end
    end

endmodule
