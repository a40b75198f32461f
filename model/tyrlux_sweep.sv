// Conversions of the model in closed loop with the control, one for each line of
// a points file ("lifetime_ns charge_fc rundown_scale"), printing both codes.

`timescale 1ns / 1ps

module tyrlux_sweep;

    logic clk = 1'b0;
    logic pwr_dn = 1'b1;
    logic start = 1'b0;
    logic cmp;
    logic ready, busy, done, overflow;
    logic [7:0] code_total, code_diff;
    logic az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;

    tyrlux_control control (.*);

    tyrlux_channel channel (.*);

    always #5 clk = ~clk;

    string parameter_file, points_file, line;
    int fd, fields, points;
    real tau, charge, scale;
    integer total, difference;
    bit expected_overflow;

    initial begin
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "sweep: no +params=FILE");
        if (!$value$plusargs("points=%s", points_file)) $fatal(1, "sweep: no +points=FILE");
        channel.load(parameter_file);
        fd = $fopen(points_file, "r");
        if (fd == 0) $fatal(1, "sweep: cannot open %s", points_file);

        // wake-up
        repeat (3) @(negedge clk);
        pwr_dn = 1'b0;
        wait (ready);

        points = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%f %f %f", tau, charge, scale);
            if (fields != 3) $fatal(1, "sweep: garbled point: %s", line);
            channel.tau_ns = tau;
            channel.charge_fc = charge;
            channel.rundown_scale = scale;

            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            @(negedge clk);
            channel.expected(tau, charge, total, difference, expected_overflow);
            $display("point %0.4f %0.4f %0.4f %0d %0d %0d %0d %0d", tau, charge, scale,
                     code_total, code_diff, overflow, total, difference);
            points++;
        end
        $fclose(fd);
        $display("points = %0d", points);
        $finish;
    end

    // a stuck conversion must not hang the bench
    initial begin
        #50ms;
        $fatal(1, "sweep: time limit reached");
    end

endmodule
