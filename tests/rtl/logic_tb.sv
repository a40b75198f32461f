// Self-checking testbench of the conversion control in closed loop with the channel model.

`timescale 1ns / 1ps

module logic_tb #(
    parameter int COLUMNS = 1
);

    localparam int FRAME_TOTAL = 9;
    localparam int FRAME_DIFF = 473;
    localparam int FRAME_CYCLES = 200;
    localparam int SLOT_CYCLES = 256;
    localparam int SLOT_TOTAL = FRAME_TOTAL + FRAME_CYCLES;
    localparam int SLOT_DIFF = FRAME_DIFF + FRAME_CYCLES;
    localparam int SECOND_HALF = SLOT_TOTAL + SLOT_CYCLES;
    localparam int CONVERSION_CYCLES = 930;
    localparam int PERIOD_CYCLES = 5;
    localparam int PERIODS = 40;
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

    // light and codes of each column
    real tau [0:COLUMNS-1];
    real charge [0:COLUMNS-1];
    real scale [0:COLUMNS-1];
    integer expect_total [0:COLUMNS-1];
    integer expect_diff [0:COLUMNS-1];
    bit expect_overflow [0:COLUMNS-1];

    // codes of the conversion in progress, latched at its accept
    integer want_total [0:COLUMNS-1];
    integer want_diff [0:COLUMNS-1];
    bit want_overflow [0:COLUMNS-1];

    // failure log
    int failures = 0;
    string segment = "power-down";

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s: %s", segment, message);
    endtask

    // Per-cycle comparisons are collected for each signal and column and
    // reported once a segment, so a slipped schedule gives one line a signal
    // rather than hundreds.
    typedef enum int {
        READY, BUSY, DONE, AZ, WIN, EQ, DIFF, RD_DIFF, EXCITE, RD_EN, CMP_EN, CMFB_EN,
        CODE_TOTAL, CODE_DIFF, OVERFLOW, GATED_EDGE, SIGNALS
    } signal_t;

    int mismatches [0:SIGNALS*COLUMNS-1];
    realtime first_time [0:SIGNALS*COLUMNS-1];
    int first_cycle [0:SIGNALS*COLUMNS-1];
    logic [7:0] first_got [0:SIGNALS*COLUMNS-1];
    logic [7:0] first_want [0:SIGNALS*COLUMNS-1];

    function automatic string signal_name(input int signal);
        case (signal)
            READY: return "ready";
            BUSY: return "busy";
            DONE: return "done";
            AZ: return "az";
            WIN: return "win";
            EQ: return "eq";
            DIFF: return "diff";
            RD_DIFF: return "rd_diff";
            EXCITE: return "excite";
            RD_EN: return "rd_en";
            CMP_EN: return "cmp_en";
            CMFB_EN: return "cmfb_en";
            CODE_TOTAL: return "code_total";
            CODE_DIFF: return "code_diff";
            OVERFLOW: return "overflow";
            default: return "enable edge with clk high";
        endcase
    endfunction

    // the reference's state at the last rising edge
    logic ref_ready = 1'b0;
    logic ref_busy = 1'b0;
    logic ref_done = 1'b0;
    int ref_cycle = 0;
    int ref_wake = 0;
    logic [2:0] start_seen = '0;
    int accepts = 0;
    int ends = 0;

    task automatic note(input int signal, input int c, input logic [7:0] got, input logic [7:0] want);
        int i;
        i = signal * COLUMNS + c;
        if (got !== want) begin
            if (mismatches[i] == 0) begin
                first_time[i] = $realtime;
                first_cycle[i] = ref_busy ? ref_cycle : -1;
                first_got[i] = got;
                first_want[i] = want;
            end
            mismatches[i]++;
        end
    endtask

    string params_path;
    event load_params, set_light;

    for (genvar c = 0; c < COLUMNS; c++) begin : column
        tyrlux_channel channel (
            .clk(clk),
            .pwr_dn(pwr_dn),
            .az(az[c]),
            .win(win[c]),
            .eq(eq[c]),
            .diff(diff[c]),
            .rd_en(rd_en[c]),
            .rd_diff(rd_diff[c]),
            .cmfb_en(cmfb_en[c]),
            .cmp_en(cmp_en[c]),
            .excite(excite[c]),
            .cmp(cmp[c])
        );

        always @(load_params) channel.load(params_path);

        always @(set_light) begin
            channel.tau_ns = tau[c];
            channel.charge_fc = charge[c];
            channel.rundown_scale = scale[c];
            channel.expected(tau[c], charge[c], expect_total[c], expect_diff[c], expect_overflow[c]);
        end

        // The gated clocks of the comparator and CMFB need their enables to
        // move while clk is low.
        always @(cmp_en[c] or cmfb_en[c])
            if (clk === 1'b1 && pwr_dn === 1'b0) note(GATED_EDGE, c, 1'b1, 1'b0);
    end

    task automatic report();
        string where;
        for (int signal = 0; signal < SIGNALS; signal++)
            for (int c = 0; c < COLUMNS; c++) begin
                int i;
                i = signal * COLUMNS + c;
                if (mismatches[i] != 0) begin
                    if (first_cycle[i] >= 0) where = $sformatf("cycle %0d of the conversion", first_cycle[i]);
                    else where = $sformatf("%0.1f ns", first_time[i]);
                    fail($sformatf("column %0d %s: %0d samples differ, first at %s (got %0d, expected %0d)",
                                   c, signal_name(signal), mismatches[i], where, first_got[i], first_want[i]));
                    mismatches[i] = 0;
                end
            end
    endtask

    // Reference timeline
    // The start pin is sampled on each rising edge, and a rise seen on one edge
    // is taken two edges later if ready is high and no conversion runs. The
    // first two edges after release still hold the logic in reset.
    always @(posedge clk or posedge pwr_dn) begin
        if (pwr_dn) begin
            ref_ready = 1'b0;
            ref_busy = 1'b0;
            ref_done = 1'b0;
            ref_wake = 0;
            start_seen = '0;
        end else begin
            logic take;
            if (ref_wake < WAKE_CYCLES + 1) ref_wake++;
            take = start_seen[1] && !start_seen[2] && ref_ready && !ref_busy;
            start_seen = {start_seen[1:0], start === 1'b1 && ref_wake > 2};
            if (ref_busy) begin
                if (ref_cycle == CONVERSION_CYCLES - 1) begin
                    ref_busy = 1'b0;
                    ref_done = 1'b1;
                    ends++;
                end else ref_cycle++;
            end
            if (take) begin
                ref_busy = 1'b1;
                ref_done = 1'b0;
                ref_cycle = 0;
                accepts++;
                for (int c = 0; c < COLUMNS; c++) begin
                    want_total[c] = expect_total[c];
                    want_diff[c] = expect_diff[c];
                    want_overflow[c] = expect_overflow[c];
                end
            end
            if (ref_wake == WAKE_CYCLES) ref_ready = 1'b1;
        end
    end

    // schedule of one conversion, by cycle after the accepted edge
    function automatic bit in_frame(input int n);
        return (n >= FRAME_TOTAL && n < SLOT_TOTAL) || (n >= FRAME_DIFF && n < SLOT_DIFF);
    endfunction

    function automatic bit in_slot(input int n);
        return (n >= SLOT_TOTAL && n < SLOT_TOTAL + SLOT_CYCLES) || (n >= SLOT_DIFF && n < SLOT_DIFF + SLOT_CYCLES);
    endfunction

    function automatic int period_cycle(input int n);
        return (n - (n >= FRAME_DIFF ? FRAME_DIFF : FRAME_TOTAL)) % PERIOD_CYCLES;
    endfunction

    // cycles since the slot began, or -1 outside slots
    function automatic int slot_cycle(input int n);
        if (!in_slot(n)) return -1;
        return n - (n >= SLOT_DIFF ? SLOT_DIFF : SLOT_TOTAL);
    endfunction

    function automatic int slot_code(input int n, input int c);
        return n >= SLOT_DIFF ? want_diff[c] : want_total[c];
    endfunction

    logic [COLUMNS*8-1:0] held_total, held_diff;
    logic [COLUMNS-1:0] held_overflow;
    logic done_before = 1'b0;

    task automatic note_columns(input int signal, input logic [COLUMNS-1:0] got, input logic [COLUMNS-1:0] want);
        if (got !== want)
            for (int c = 0; c < COLUMNS; c++) note(signal, c, got[c], want[c]);
    endtask

    // Every output against the reference, 1 ns after each rising edge. The
    // comparator and CMFB enables move on the falling edge, so the value read
    // here is the one the rising edge saw.
    always @(posedge clk) begin
        logic [COLUMNS-1:0] want_rd_en, want_cmp_en, want_cmfb_en;
        bit converting, held, frame, slot, frame_before, second_half;
        int n, since_slot;
        #1;
        converting = ref_busy;
        held = pwr_dn || ref_wake <= 2;
        n = ref_cycle;
        frame = converting && in_frame(n);
        slot = converting && in_slot(n);
        frame_before = converting && in_frame(n - 1);
        second_half = converting && n >= SECOND_HALF;
        since_slot = slot ? slot_cycle(n) : -1;

        note(READY, 0, ready, ref_ready);
        note(BUSY, 0, busy, ref_busy);
        note(DONE, 0, done, ref_done);
        note_columns(AZ, az, {COLUMNS{!(frame || slot)}});
        note_columns(WIN, win, {COLUMNS{frame && period_cycle(n) != PERIOD_CYCLES - 1}});
        note_columns(EQ, eq, {COLUMNS{frame && period_cycle(n) == PERIOD_CYCLES - 1}});
        note_columns(EXCITE, excite, {COLUMNS{frame && period_cycle(n) == 0}});
        note_columns(DIFF, diff, {COLUMNS{second_half}});
        note_columns(RD_DIFF, rd_diff, {COLUMNS{second_half}});

        // the count runs for code cycles and the comparator for one more
        for (int c = 0; c < COLUMNS; c++) begin
            want_rd_en[c] = slot && since_slot < slot_code(n, c);
            want_cmp_en[c] = slot && since_slot <= slot_code(n, c);
            want_cmfb_en[c] = !held && !frame && !frame_before && !want_cmp_en[c];
        end
        note_columns(RD_EN, rd_en, want_rd_en);
        note_columns(CMP_EN, cmp_en, want_cmp_en);
        note_columns(CMFB_EN, cmfb_en, want_cmfb_en);

        // codes and overflow hold from done until the next accepted start
        if (ref_done && !done_before) begin
            held_total = code_total;
            held_diff = code_diff;
            held_overflow = overflow;
        end else if (ref_done) begin
            if (code_total !== held_total)
                for (int c = 0; c < COLUMNS; c++)
                    note(CODE_TOTAL, c, code_total[c*8 +: 8], held_total[c*8 +: 8]);
            if (code_diff !== held_diff)
                for (int c = 0; c < COLUMNS; c++)
                    note(CODE_DIFF, c, code_diff[c*8 +: 8], held_diff[c*8 +: 8]);
            note_columns(OVERFLOW, overflow, held_overflow);
        end
        done_before = ref_done;
    end

    // Conversion as the logic ran it: its length and the excitation pulses of
    // each column, counted from the rise of busy.
    int busy_cycles = 0;
    int excite_count [0:COLUMNS-1];
    int excite_first [0:COLUMNS-1][0:1];
    int excite_last [0:COLUMNS-1];
    int excite_gaps [0:COLUMNS-1];
    logic busy_before = 1'b0;

    always @(posedge clk) begin
        #1;
        if (busy === 1'b1 && busy_before !== 1'b1) begin
            busy_cycles = 0;
            for (int c = 0; c < COLUMNS; c++) begin
                excite_count[c] = 0;
                excite_first[c][0] = -1;
                excite_first[c][1] = -1;
                excite_gaps[c] = 0;
            end
        end
        if (busy === 1'b1) begin
            for (int c = 0; c < COLUMNS; c++)
                if (excite[c] === 1'b1) begin
                    int frame;
                    frame = excite_count[c] >= PERIODS;
                    if (excite_first[c][frame] < 0) excite_first[c][frame] = busy_cycles;
                    else if (busy_cycles - excite_last[c] != PERIOD_CYCLES) excite_gaps[c]++;
                    excite_last[c] = busy_cycles;
                    excite_count[c]++;
                end
            busy_cycles++;
        end
        // a conversion cut short by power-down is not judged here
        if (busy !== 1'b1 && busy_before === 1'b1 && pwr_dn === 1'b0) begin
            if (busy_cycles != CONVERSION_CYCLES) fail($sformatf("busy held %0d cycles", busy_cycles));
            for (int c = 0; c < COLUMNS; c++) begin
                if (excite_count[c] != 2 * PERIODS)
                    fail($sformatf("column %0d gave %0d excitation pulses", c, excite_count[c]));
                if (excite_first[c][0] != FRAME_TOTAL || excite_first[c][1] != FRAME_DIFF)
                    fail($sformatf("column %0d frames began at cycles %0d and %0d", c,
                                   excite_first[c][0], excite_first[c][1]));
                if (excite_gaps[c] != 0)
                    fail($sformatf("column %0d: %0d excitation periods not of %0d cycles", c,
                                   excite_gaps[c], PERIOD_CYCLES));
            end
        end
        busy_before = busy;
    end

    // stimulus
    // The bench reads the reference 1 ns after an edge, once it has moved.
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic pulse_start(input int width);
        @(negedge clk);
        #2 start = 1'b1;
        repeat (width) @(negedge clk);
        #2 start = 1'b0;
    endtask

    // Point index of the sweep: 1 to 5 ns in steps of 0.5 ns, at 10 fC and
    // then 20 fC. Neighbouring columns take neighbouring points and run-down
    // currents 2 % apart, so a column that reads another's comparator shows.
    task automatic light(input int index);
        for (int c = 0; c < COLUMNS; c++) begin
            int point;
            point = (index + c) % 18;
            tau[c] = 1.0 + 0.5 * (point % 9);
            charge[c] = point < 9 ? 10.0 : 20.0;
            scale[c] = 1.0 + 0.02 * (c - (COLUMNS - 1) / 2.0);
        end
    endtask

    task automatic apply_light();
        @(negedge clk);
        -> set_light;
        #1;
    endtask

    // One conversion: apply the light, start it, drop a start at each cycle of
    // late_starts, and check the codes of every column at its end.
    int late_starts [$];
    int conversion = 0;

    task automatic convert(input int width, input int gap);
        int accepts_before, ends_before;
        apply_light();
        segment = $sformatf("conversion %0d", conversion);
        accepts_before = accepts;
        ends_before = ends;
        pulse_start(width);
        for (int i = 0; i < 4 && accepts == accepts_before; i++) next_edge();
        if (accepts != accepts_before + 1) begin
            fail("a start while ready and idle was not taken");
            report();
            return;
        end
        foreach (late_starts[i]) begin
            while (ref_busy && ref_cycle < late_starts[i]) next_edge();
            pulse_start(1 + i % 3);
        end
        for (int i = 0; i < CONVERSION_CYCLES + 10 && ends == ends_before; i++) next_edge();
        if (accepts != accepts_before + 1) fail("a start during the conversion was taken");
        for (int c = 0; c < COLUMNS; c++)
            if (code_total[c*8 +: 8] !== want_total[c] || code_diff[c*8 +: 8] !== want_diff[c] ||
                overflow[c] !== want_overflow[c])
                fail($sformatf("column %0d at %.2f ns, %.1f fC, run-down x%.3f: codes %0d %0d overflow %b, model %0d %0d %b",
                               c, tau[c], charge[c], scale[c], code_total[c*8 +: 8], code_diff[c*8 +: 8],
                               overflow[c], want_total[c], want_diff[c], want_overflow[c]));
        $display("%s: column 0 at %.2f ns, %.1f fC: codes %0d %0d overflow %b", segment, tau[0], charge[0],
                 code_total[7:0], code_diff[7:0], overflow[0]);
        repeat (gap) @(posedge clk);
        report();
        conversion++;
    endtask

    task automatic release_power_down();
        repeat (3) @(posedge clk);
        #3 pwr_dn = 1'b0;
        segment = "wake-up";
    endtask

    int ready_edges;
    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic_tb: no +params=PATH");
        #1 -> load_params;
        light(0);

        // wake-up, with starts before ready dropped and one held across its rise
        release_power_down();
        ready_edges = 0;
        fork
            while (ready !== 1'b1 && ready_edges < 2 * WAKE_CYCLES) begin
                @(posedge clk);
                ready_edges++;
                #1;
            end
            begin
                repeat (30) @(posedge clk);
                pulse_start(1);
                repeat (30) @(posedge clk);
                pulse_start(2);
                repeat (30) @(posedge clk);
                pulse_start(3);
                repeat (70) @(posedge clk);
                pulse_start(25);
            end
        join
        if (ready_edges != WAKE_CYCLES) fail($sformatf("ready rose %0d edges after release", ready_edges));
        repeat (40) @(posedge clk);
        if (accepts != 0 || busy !== 1'b0) fail("a start before ready was taken");
        report();

        // lifetime and intensity sweep, start pulses 1, 2 and 3 cycles wide
        for (int k = 0; k < 18; k++) begin
            light(k);
            convert(1 + k % 3, k % 7);
        end

        // overflow by charge, then by run-down current, in alternate columns
        for (int k = 0; k < 2; k++) begin
            light(4);
            for (int c = 0; c < COLUMNS; c++) charge[c] = (c + k) % 2 == 0 ? 30.0 : 10.0;
            convert(1, 3);
        end
        light(13);
        for (int c = 0; c < COLUMNS; c++) if (c % 2 == 0) scale[c] = 0.7;
        convert(2, 0);

        // dark, and starts dropped in az, both frames, both slots and the last cycles
        light(4);
        for (int c = 0; c < COLUMNS; c++) charge[c] = c % 2 == 0 ? 0.0 : 1.0;
        late_starts = '{3, 100, 300, 468, 600, 800, 927};
        convert(1, 25);
        late_starts = {};

        // codes held across a long idle
        light(7);
        convert(3, 400);

        // power-down in the difference frame; codes and the model start over
        light(11);
        apply_light();
        segment = "power-down during a conversion";
        pulse_start(1);
        while (!(ref_busy && ref_cycle >= 500)) next_edge();
        #3 pwr_dn = 1'b1;
        repeat (4) @(posedge clk);
        release_power_down();
        repeat (50) @(posedge clk);
        pulse_start(1);
        wait (ref_ready === 1'b1);
        repeat (10) @(posedge clk);
        report();
        convert(1, 5);

        report();
        $display("failures = %0d", failures);
        $finish;
    end

    // a stuck bench ends with a failure
    initial begin
        #1ms;
        fail("time limit reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
