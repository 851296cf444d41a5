// ----------------------------------------------------------------------------
// trim_sar_cosim.sv    Vector wrapper of trim_sar for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [8:0] inputs,
    output logic [6:0] outputs
);

    trim_sar logic_core (
        .clk        (inputs[8]),
        .rst_n      (inputs[7]),
        .start      (inputs[6]),
        .cmp        (inputs[5]),
        .fuse_code  (inputs[4:1]),
        .fuse_valid (inputs[0]),
        .code       (outputs[3:0]),
        .trim_en    (outputs[4]),
        .done       (outputs[5]),
        .code_out   (outputs[6])
    );

endmodule
