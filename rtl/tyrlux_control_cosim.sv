// ngspice d_cosim wrapper: one input vector and one output vector.
// d_cosim maps its port list to the vectors most significant bit first, so
// the vectors read in the same order as the instance line in the decks.

`timescale 1ns / 1ps

module tyrlux_control_cosim (
    input  wire [3:0]  inputs,
    output wire [28:0] outputs
);

    logic ready, busy, done, overflow;
    logic [7:0] code_total, code_diff;
    logic az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;

    tyrlux_control control (
        .clk(inputs[3]),
        .pwr_dn(inputs[2]),
        .start(inputs[1]),
        .cmp(inputs[0]),
        .*
    );

    assign outputs = {az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite,
                      ready, busy, done, overflow, code_total, code_diff};

endmodule
