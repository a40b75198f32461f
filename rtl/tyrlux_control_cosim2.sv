// ngspice d_cosim wrapper for two columns, most significant bit first, in the
// order of the instance line in the decks. The outputs are split in two because
// d_cosim passes at most 32 bits a port and leaves a wider one at zero.

`timescale 1ns / 1ps

module tyrlux_control_cosim2 (
    input  wire [4:0]  inputs,
    output wire [22:0] controls,
    output wire [31:0] codes
);

    logic ready, busy, done;
    logic [1:0] overflow;
    logic [15:0] code_total, code_diff;
    logic [1:0] az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;

    tyrlux_control #(.COLUMNS(2)) control (
        .clk(inputs[4]),
        .pwr_dn(inputs[3]),
        .start(inputs[2]),
        .cmp({inputs[0], inputs[1]}),
        .*
    );

    assign controls = {az[0], win[0], eq[0], diff[0], rd_en[0], rd_diff[0], cmfb_en[0], cmp_en[0], excite[0],
                       az[1], win[1], eq[1], diff[1], rd_en[1], rd_diff[1], cmfb_en[1], cmp_en[1], excite[1],
                       ready, busy, done, overflow[0], overflow[1]};

    assign codes = {code_total[7:0], code_diff[7:0], code_total[15:8], code_diff[15:8]};

endmodule
