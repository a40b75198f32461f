// Sequence test of the conversion control, with a counting stand-in for the integrator.

`timescale 1ns / 1ps

module control_tb;

    logic clk = 1'b0;
    logic pwr_dn = 1'b1;
    logic start = 1'b0;
    logic cmp = 1'b0;
    logic ready, busy, done, overflow;
    logic [7:0] code_total, code_diff;
    logic az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;

    tyrlux_control dut (.*);

    always #5 clk = ~clk;

    // integrator stand-in
    // The residue is charged in run-down units during a frame and falls one
    // unit a cycle while rd_en is high. The comparator decides on each rising
    // edge while enabled and its output settles 3 ns later.
    int residue_total, residue_diff, residue;
    logic decision;
    always @(posedge clk) begin
        if (win) residue <= diff ? residue_diff : residue_total;
        else if (rd_en) residue <= residue - 1;
    end
    always @(posedge clk) begin
        if (cmp_en) begin
            #1 decision = residue > 0;
            #2 cmp = decision;
        end
    end

    // edge log, in cycles since the accepted edge
    int cycle_count;
    int accept_cycle;
    int excite_cycles[$];
    int failures = 0;
    always @(posedge clk) cycle_count <= cycle_count + 1;
    always @(posedge clk) if (excite) excite_cycles.push_back(cycle_count - 1 - accept_cycle);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s (cycle %0d)", what, cycle_count);
        end
    endtask

    task automatic pulse_start(input int width_cycles);
        @(negedge clk);
        #2 start = 1'b1;
        repeat (width_cycles) @(negedge clk);
        #2 start = 1'b0;
    endtask

    task automatic wait_accept();
        @(posedge busy);
        accept_cycle = cycle_count - 1;
    endtask

    task automatic run_conversion(input int total, input int difference, input int width_cycles,
                                  input int expect_total, input int expect_diff, input bit expect_overflow);
        residue_total = total;
        residue_diff = difference;
        excite_cycles.delete();
        fork
            pulse_start(width_cycles);
            wait_accept();
        join
        @(posedge done);
        check(cycle_count - 1 - accept_cycle == 930, $sformatf("conversion took %0d cycles", cycle_count - 1 - accept_cycle));
        check(excite_cycles.size() == 80, $sformatf("%0d excitation periods", excite_cycles.size()));
        if (excite_cycles.size() == 80) begin
            check(excite_cycles[0] == 9, $sformatf("first frame at cycle %0d", excite_cycles[0]));
            check(excite_cycles[40] == 473, $sformatf("second frame at cycle %0d", excite_cycles[40]));
            for (int k = 1; k < 40; k++) begin
                check(excite_cycles[k] - excite_cycles[k - 1] == 5, "period of 5 cycles");
                check(excite_cycles[40 + k] - excite_cycles[39 + k] == 5, "period of 5 cycles");
            end
        end
        check(code_total == expect_total, $sformatf("code_total %0d, expected %0d", code_total, expect_total));
        check(code_diff == expect_diff, $sformatf("code_diff %0d, expected %0d", code_diff, expect_diff));
        check(overflow == expect_overflow, "overflow flag");
        check(!busy, "busy after done");
        $display("conversion %0d/%0d: codes %0d %0d overflow %0d", total, difference, code_total, code_diff, overflow);
    endtask

    // a residue of r units crosses after r cycles; the decision is seen one edge later
    function automatic int expected_code(input int units);
        if (units <= 0) return 1;
        if (units + 1 >= 255) return 255;
        return units + 1;
    endfunction

    // frame signals never overlap
    always @(posedge clk) begin
        #1;
        if (win) check(!az && !cmfb_en && !cmp_en, "clocked element or az during a window");
        if (rd_en) check(!win && !eq, "run-down during a frame");
        check(!(cmp_en && cmfb_en), "comparator and CMFB clocked together");
    end
    always @(negedge clk) begin
        #1;
        if (eq) check(!win && !az && !cmfb_en, "eq with the window, az or the CMFB");
    end

    int ready_edges;
    int late_starts[] = '{3, 100, 300, 468, 600, 800};
    initial begin
        repeat (3) @(posedge clk);
        #3 pwr_dn = 1'b0;
        ready_edges = 0;
        while (!ready) begin
            @(posedge clk);
            ready_edges++;
            #1;
        end
        check(ready_edges == 180, $sformatf("ready after %0d edges", ready_edges));
        check(!busy && az && cmfb_en && !cmp_en, "idle state after wake-up");

        run_conversion(200, 125, 1, 201, 126, 0);
        run_conversion(100, 60, 2, 101, 61, 0);
        run_conversion(0, 0, 3, 1, 1, 0);
        run_conversion(300, 0, 1, 255, 1, 1);
        run_conversion(200, 192, 1, 201, 193, 0);

        // start during az, each frame and each slot is dropped
        residue_total = 50;
        residue_diff = 20;
        excite_cycles.delete();
        fork
            pulse_start(1);
            wait_accept();
        join
        foreach (late_starts[i]) begin
            while (cycle_count - 1 - accept_cycle < late_starts[i]) @(posedge clk);
            pulse_start(1 + i % 3);
        end
        @(posedge done);
        repeat (20) @(posedge clk);
        check(!busy, "a start during a conversion was queued");
        check(excite_cycles.size() == 80, "a start during a conversion restarted it");

        // start held across the rise of ready is not taken
        pwr_dn = 1'b1;
        repeat (3) @(posedge clk);
        start = 1'b1;
        #3 pwr_dn = 1'b0;
        @(posedge ready);
        repeat (50) @(posedge clk);
        check(!busy, "start held across ready started a conversion");
        start = 1'b0;
        repeat (5) @(posedge clk);
        run_conversion(150, 90, 1, 151, 91, 0);

        // start before ready is dropped
        pwr_dn = 1'b1;
        repeat (3) @(posedge clk);
        #3 pwr_dn = 1'b0;
        repeat (50) @(posedge clk);
        pulse_start(1);
        @(posedge ready);
        repeat (50) @(posedge clk);
        check(!busy, "start before ready was queued");

        $display("%0d passed, %0d failed", failures == 0 ? 1 : 0, failures == 0 ? 0 : 1);
        if (failures) $display("control_tb: %0d failed checks", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: time-out");
        $display("0 passed, 1 failed");
        $finish;
    end

endmodule
