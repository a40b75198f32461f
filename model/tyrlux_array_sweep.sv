// Conversions of a model array in closed loop with the control. The points file
// starts with one run-down scale a column, then holds one conversion a line: the
// charge a pulse and one lifetime a column.

`timescale 1ns / 1ps

module tyrlux_array_sweep #(
    parameter int COLUMNS = 16
);

    logic clk = 1'b0;
    logic pwr_dn = 1'b1;
    logic start = 1'b0;
    logic ready, busy, done;
    logic [COLUMNS-1:0] cmp, overflow;
    logic [COLUMNS-1:0] az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;
    logic [COLUMNS*8-1:0] code_total, code_diff;

    tyrlux_control #(.COLUMNS(COLUMNS)) control (.*);

    always #5 clk = ~clk;

    string parameter_file, points_file;
    real charge;
    real scales [COLUMNS];
    real taus [COLUMNS];
    event load, apply, collect;

    // Each column's model sits in a generate scope, so the column's own block
    // loads it, sets its light and prints its codes when the sweep asks.
    for (genvar c = 0; c < COLUMNS; c++) begin : column
        tyrlux_channel channel (
            .clk, .pwr_dn, .az(az[c]), .win(win[c]), .eq(eq[c]), .diff(diff[c]), .rd_en(rd_en[c]),
            .rd_diff(rd_diff[c]), .cmfb_en(cmfb_en[c]), .cmp_en(cmp_en[c]), .excite(excite[c]), .cmp(cmp[c])
        );

        integer total, difference;
        bit expected_overflow;

        always @(load) begin
            channel.load(parameter_file);
            channel.rundown_scale = scales[c];
        end

        always @(apply) begin
            channel.tau_ns = taus[c];
            channel.charge_fc = charge;
        end

        always @(collect) begin
            channel.expected(taus[c], charge, total, difference, expected_overflow);
            $display("point %0d %0.4f %0.4f %0.4f %0d %0d %0d %0d %0d", c, taus[c], charge, scales[c],
                     code_total[c*8 +: 8], code_diff[c*8 +: 8], overflow[c], total, difference);
        end
    end

    int fd, points;

    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "array sweep: no +params=FILE");
        if (!$value$plusargs("points=%s", points_file)) $fatal(1, "array sweep: no +points=FILE");
        fd = $fopen(points_file, "r");
        if (fd == 0) $fatal(1, "array sweep: cannot open %s", points_file);
        for (int c = 0; c < COLUMNS; c++)
            if ($fscanf(fd, "%f", scales[c]) != 1) $fatal(1, "array sweep: no run-down scale for column %0d", c);
        #1 -> load;
        #1;

        repeat (3) @(negedge clk);
        pwr_dn = 1'b0;
        wait (ready);

        points = 0;
        while ($fscanf(fd, "%f", charge) == 1) begin
            for (int c = 0; c < COLUMNS; c++)
                if ($fscanf(fd, "%f", taus[c]) != 1) $fatal(1, "array sweep: a conversion line is cut short");
            -> apply;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            @(negedge clk);
            -> collect;
            #1 points++;
        end
        $fclose(fd);
        $display("points = %0d", points * COLUMNS);
        $finish;
    end

    // a stuck conversion must not hang the bench
    initial begin
        #200ms;
        $fatal(1, "array sweep: time limit reached");
    end

endmodule
