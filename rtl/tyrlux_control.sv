// Conversion control for COLUMNS Tyrlux lifetime channels.
//
// After power-down release we hold the integrators in auto-zero, refresh the
// CMFB and raise ready a fixed 180 cycles later. One start detector serves
// every column. An accepted start runs each column's own sequencer through one
// conversion of exactly 930 cycles: auto-zero, the total frame, a 256-cycle
// run-down slot, auto-zero, the difference frame and its slot. In each slot a
// column's count and run-down current stop at the first cycle whose sampled
// comparator decision shows that column's integrator has crossed zero.

`timescale 1ns / 1ps

module tyrlux_control #(
    parameter int COLUMNS = 1
) (
    input  logic                 clk,
    input  logic                 pwr_dn,
    input  logic                 start,
    input  logic [COLUMNS-1:0]   cmp,
    output logic                 ready,
    output logic                 busy,
    output logic                 done,
    output logic [COLUMNS-1:0]   overflow,
    output logic [COLUMNS*8-1:0] code_total,
    output logic [COLUMNS*8-1:0] code_diff,
    output logic [COLUMNS-1:0]   az,
    output logic [COLUMNS-1:0]   win,
    output logic [COLUMNS-1:0]   eq,
    output logic [COLUMNS-1:0]   diff,
    output logic [COLUMNS-1:0]   rd_en,
    output logic [COLUMNS-1:0]   rd_diff,
    output logic [COLUMNS-1:0]   cmfb_en,
    output logic [COLUMNS-1:0]   cmp_en,
    output logic [COLUMNS-1:0]   excite
);

    localparam int unsigned WAKE_CYCLES = 180;

    // reset release
    // pwr_dn resets at once and is released through two flops, so the
    // wake counter starts two edges after pwr_dn falls and stops short by two.
    logic [1:0] reset_sync;
    logic reset;

    always_ff @(posedge clk or posedge pwr_dn)
        if (pwr_dn) reset_sync <= 2'b11;
        else reset_sync <= {reset_sync[0], 1'b0};

    assign reset = reset_sync[1];

    // wake-up
    logic [7:0] wake_count;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            wake_count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            wake_count <= wake_count + 8'd1;
            ready <= (wake_count == 8'(WAKE_CYCLES - 3));
        end

    // start edge
    logic [2:0] start_sync;
    logic accept;

    always_ff @(posedge clk or posedge reset)
        if (reset) start_sync <= '0;
        else start_sync <= {start_sync[1:0], start};

    assign accept = start_sync[1] & ~start_sync[2] & ready & ~busy;

    // Every column runs the same 930 cycles from the same accept, so the
    // columns' busy and done flags agree and are merged here.
    logic [COLUMNS-1:0] column_busy;
    logic [COLUMNS-1:0] column_done;

    assign busy = |column_busy;
    assign done = &column_done;

    // columns
    for (genvar c = 0; c < COLUMNS; c++) begin : column
        tyrlux_control_column sequencer (
            .clk(clk),
            .reset(reset),
            .accept(accept),
            .cmp(cmp[c]),
            .busy(column_busy[c]),
            .done(column_done[c]),
            .overflow(overflow[c]),
            .code_total(code_total[c*8 +: 8]),
            .code_diff(code_diff[c*8 +: 8]),
            .az(az[c]),
            .win(win[c]),
            .eq(eq[c]),
            .diff(diff[c]),
            .rd_en(rd_en[c]),
            .rd_diff(rd_diff[c]),
            .cmfb_en(cmfb_en[c]),
            .cmp_en(cmp_en[c]),
            .excite(excite[c])
        );
    end

endmodule

// One column's sequencer and run-down counter
module tyrlux_control_column (
    input  logic       clk,
    input  logic       reset,
    input  logic       accept,
    input  logic       cmp,
    output logic       busy,
    output logic       done,
    output logic       overflow,
    output logic [7:0] code_total,
    output logic [7:0] code_diff,
    output logic       az,
    output logic       win,
    output logic       eq,
    output logic       diff,
    output logic       rd_en,
    output logic       rd_diff,
    output logic       cmfb_en,
    output logic       cmp_en,
    output logic       excite
);

    // conversion schedule, in cycles after the accepted start edge
    localparam int unsigned FRAME_TOTAL = 9;
    localparam int unsigned FRAME_DIFF = 473;
    localparam int unsigned FRAME_CYCLES = 200;
    localparam int unsigned SLOT_CYCLES = 256;
    localparam int unsigned LAST_CYCLE = 929;
    localparam int unsigned SLOT_TOTAL = FRAME_TOTAL + FRAME_CYCLES;
    localparam int unsigned SLOT_DIFF = FRAME_DIFF + FRAME_CYCLES;
    localparam int unsigned PERIOD_CYCLES = 5;

    // conversion counter
    logic [9:0] cycle;
    logic [9:0] cycle_next;
    logic busy_next;

    always_comb begin
        busy_next = busy;
        cycle_next = cycle;
        if (accept) begin
            busy_next = 1'b1;
            cycle_next = '0;
        end else if (busy) begin
            if (cycle == 10'(LAST_CYCLE)) busy_next = 1'b0;
            else cycle_next = cycle + 10'd1;
        end
    end

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            busy <= 1'b0;
            cycle <= '0;
        end else begin
            busy <= busy_next;
            cycle <= cycle_next;
        end

    // run-down count state
    logic [7:0] count;
    logic running;
    logic stop;
    logic [7:0] code;

    // schedule decode
    function automatic logic frame_cycle(input logic [9:0] c);
        return (c >= 10'(FRAME_TOTAL) && c < 10'(SLOT_TOTAL)) ||
               (c >= 10'(FRAME_DIFF) && c < 10'(SLOT_DIFF));
    endfunction

    function automatic logic slot_cycle(input logic [9:0] c);
        return (c >= 10'(SLOT_TOTAL) && c < 10'(SLOT_TOTAL + SLOT_CYCLES)) ||
               (c >= 10'(SLOT_DIFF) && c < 10'(SLOT_DIFF + SLOT_CYCLES));
    endfunction

    // the coming cycle
    logic in_frame_next, in_slot_next, frame_start_next, slot_start_next, second_half_next;

    always_comb begin
        second_half_next = busy_next && cycle_next >= 10'(SLOT_TOTAL + SLOT_CYCLES);
        frame_start_next = busy_next &&
            (cycle_next == 10'(FRAME_TOTAL) || cycle_next == 10'(FRAME_DIFF));
        slot_start_next = busy_next &&
            (cycle_next == 10'(SLOT_TOTAL) || cycle_next == 10'(SLOT_DIFF));
        in_frame_next = busy_next && frame_cycle(cycle_next);
        in_slot_next = busy_next && slot_cycle(cycle_next);
    end

    // excitation periods
    logic [2:0] phase;
    logic eq_phase;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            phase <= '0;
            win <= 1'b0;
            excite <= 1'b0;
            eq_phase <= 1'b0;
        end else begin
            if (frame_start_next || phase == 3'(PERIOD_CYCLES - 1)) phase <= '0;
            else phase <= phase + 3'd1;
            excite <= in_frame_next && (frame_start_next || phase == 3'(PERIOD_CYCLES - 1));
            win <= in_frame_next && !(phase == 3'(PERIOD_CYCLES - 2) && !frame_start_next);
            eq_phase <= in_frame_next && phase == 3'(PERIOD_CYCLES - 2) && !frame_start_next;
        end

    // Within a frame the drain cycle parks the photodiode on both summing
    // nodes through the equalize switches, at the held common mode, instead
    // of on vref. The drain switch to vref acts only outside frames.
    assign eq = eq_phase;

    // auto-zero and frame select
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            az <= 1'b1;
            diff <= 1'b0;
            rd_diff <= 1'b0;
        end else begin
            az <= !(in_frame_next || in_slot_next);
            diff <= second_half_next;
            rd_diff <= second_half_next;
        end

    // Gated clocks in the comparator and CMFB: their enables move on the
    // falling edge, while clk is low, so the cells never see a runt pulse.
    // The comparator runs only while the count does, and the CMFB refreshes
    // only outside frames and while the comparator is idle.
    logic in_frame, in_slot;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            in_frame <= 1'b0;
            in_slot <= 1'b0;
        end else begin
            in_frame <= in_frame_next;
            in_slot <= in_slot_next;
        end

    // The cycle after this one, for the falling-edge enables. It is decoded a
    // cycle ahead and registered on the rising edge, because decoding it from
    // cycle within half a period missed setup at the slow corner.
    logic in_frame_after, in_slot_after;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            in_frame_after <= 1'b0;
            in_slot_after <= 1'b0;
        end else begin
            in_frame_after <= busy_next && frame_cycle(cycle_next + 10'd1);
            in_slot_after <= busy_next && slot_cycle(cycle_next + 10'd1);
        end

    logic counting_after;
    assign counting_after = in_slot_after && (running || !in_slot);

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            cmp_en <= 1'b0;
            cmfb_en <= 1'b0;
        end else begin
            cmp_en <= counting_after;
            cmfb_en <= !in_frame && !in_frame_after && !counting_after;
        end

    // run-down count
    assign stop = running && (!cmp || count == 8'd254);
    assign code = count + 8'd1;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            running <= 1'b0;
            rd_en <= 1'b0;
            count <= '0;
            code_total <= '0;
            code_diff <= '0;
            overflow <= 1'b0;
            done <= 1'b0;
        end else begin
            if (accept) begin
                code_total <= '0;
                code_diff <= '0;
                overflow <= 1'b0;
                done <= 1'b0;
            end
            if (slot_start_next) begin
                running <= 1'b1;
                rd_en <= 1'b1;
                count <= '0;
            end else if (stop) begin
                running <= 1'b0;
                rd_en <= 1'b0;
                if (second_half_next) code_diff <= code;
                else code_total <= code;
                if (code == 8'd255) overflow <= 1'b1;
            end else if (running) begin
                count <= count + 8'd1;
            end
            if (busy && !busy_next) done <= 1'b1;
        end

endmodule
