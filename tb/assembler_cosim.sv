// Assembler behind one input and one output vector for d_cosim
`timescale 1ps / 1ps

module assembler_cosim (
    input  logic [17:0] inputs,
    output logic [13:0] outputs
);

    assembler core (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .cal        (inputs[2]),
        .latch      (inputs[3]),
        .ph         (inputs[7:4]),
        .ck0        (inputs[8]),
        .q          (inputs[16:9]),
        .r          (inputs[17]),
        .code       (outputs[10:0]),
        .code_valid (outputs[11]),
        .phase_error(outputs[12]),
        .overflow   (outputs[13]),
        .lsb_fs     (),
        .time_ps    ()
    );

endmodule
