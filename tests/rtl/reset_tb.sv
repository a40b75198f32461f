// Reset test of the conversion control: no output bit may be unknown once power-down has acted.

`timescale 1ns / 1ps

module reset_tb #(
    parameter int COLUMNS = 1
);

    localparam int CONVERSION_CYCLES = 930;
    localparam int WAKE_CYCLES = 180;

    logic clk = 1'b0;
    logic pwr_dn = 1'b1;
    logic start = 1'b0;
    logic ready, busy, done;
    logic [COLUMNS-1:0] cmp, overflow;
    logic [COLUMNS-1:0] az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite;
    logic [COLUMNS*8-1:0] code_total, code_diff;

    tyrlux_control #(.COLUMNS(COLUMNS)) dut (.*);

    always #5 clk = ~clk;

    // Integrator stand-in: each column crosses after its own number of
    // run-down cycles, so the columns stop at different counts.
    for (genvar c = 0; c < COLUMNS; c++) begin : column
        int rundown_cycles = 0;
        initial cmp[c] = 1'b1;
        always @(posedge clk) begin
            rundown_cycles = rd_en[c] === 1'b1 ? rundown_cycles + 1 : 0;
            cmp[c] <= #3 rundown_cycles < 40 + 9 * c + (rd_diff[c] === 1'b1 ? 5 : 0);
        end
    end

    // every output, ready first
    localparam int WIDTH = 3 + 26 * COLUMNS;
    logic [WIDTH-1:0] outputs;
    assign outputs = {ready, busy, done, overflow, code_total, code_diff,
                      az, win, eq, diff, rd_en, rd_diff, cmfb_en, cmp_en, excite};

    function automatic string bit_name(input int index);
        int position;
        position = WIDTH - 1 - index;
        if (position < 3) return position == 0 ? "ready" : position == 1 ? "busy" : "done";
        position -= 3;
        if (position < COLUMNS) return $sformatf("overflow[%0d]", COLUMNS - 1 - position);
        position -= COLUMNS;
        if (position < 8 * COLUMNS) return $sformatf("code_total[%0d]", 8 * COLUMNS - 1 - position);
        position -= 8 * COLUMNS;
        if (position < 8 * COLUMNS) return $sformatf("code_diff[%0d]", 8 * COLUMNS - 1 - position);
        position -= 8 * COLUMNS;
        case (position / COLUMNS)
            0: return $sformatf("az[%0d]", COLUMNS - 1 - position % COLUMNS);
            1: return $sformatf("win[%0d]", COLUMNS - 1 - position % COLUMNS);
            2: return $sformatf("eq[%0d]", COLUMNS - 1 - position % COLUMNS);
            3: return $sformatf("diff[%0d]", COLUMNS - 1 - position % COLUMNS);
            4: return $sformatf("rd_en[%0d]", COLUMNS - 1 - position % COLUMNS);
            5: return $sformatf("rd_diff[%0d]", COLUMNS - 1 - position % COLUMNS);
            6: return $sformatf("cmfb_en[%0d]", COLUMNS - 1 - position % COLUMNS);
            7: return $sformatf("cmp_en[%0d]", COLUMNS - 1 - position % COLUMNS);
            default: return $sformatf("excite[%0d]", COLUMNS - 1 - position % COLUMNS);
        endcase
    endfunction

    // The check starts 1 ns after the first rising edge with pwr_dn high, the
    // edge that loads the reset synchronizer, and covers the rest of the run.
    // Outputs are read 1 ns after both clock edges, since the comparator and
    // CMFB enables move on the falling one, and again on every change.
    bit checking = 1'b0;
    logic [WIDTH-1:0] unknown_seen = '0;
    int unknown_outputs = 0;
    int samples = 0;

    task automatic check_outputs();
        logic [WIDTH-1:0] unknown;
        if (!checking) return;
        samples++;
        if ((^outputs) !== 1'bx) return;
        unknown = outputs ^ outputs;
        for (int i = 0; i < WIDTH; i++)
            if (unknown[i] !== 1'b0 && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN: %s is %b at %0.1f ns (pwr_dn %b)", bit_name(i), outputs[i], $realtime, pwr_dn);
            end
    endtask

    initial begin
        @(posedge clk);
        #1 checking = 1'b1;
    end

    always @(posedge clk) #1 check_outputs();
    always @(negedge clk) #1 check_outputs();
    always @(outputs) check_outputs();

    task automatic pulse_start();
        @(negedge clk);
        #2 start = 1'b1;
        @(negedge clk);
        #2 start = 1'b0;
    endtask

    task automatic wake_up();
        repeat (4) @(posedge clk);
        #3 pwr_dn = 1'b0;
        repeat (WAKE_CYCLES + 5) @(posedge clk);
    endtask

    initial begin
        // release, a whole conversion and a few idle cycles
        wake_up();
        pulse_start();
        repeat (CONVERSION_CYCLES + 20) @(posedge clk);

        // power-down while counting, with clk high, then a conversion again
        pulse_start();
        repeat (240) @(posedge clk);
        #2 pwr_dn = 1'b1;
        wake_up();
        pulse_start();
        repeat (CONVERSION_CYCLES + 20) @(posedge clk);

        // power-down in the difference frame with clk low
        pulse_start();
        repeat (520) @(negedge clk);
        #2 pwr_dn = 1'b1;
        repeat (10) @(posedge clk);

        if (samples == 0) $fatal(1, "reset_tb: no output was sampled");
        $display("%0d samples of %0d output bits", samples, WIDTH);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
