// Frame limiter of the frame timer. A divider on the oscillator clock sets open once every
// 2^14 cycles (2^4 in test mode), and only a Vsync that rises while open is set reaches
// vsync_out, whole. The pass is decided on two delayed copies of vsync_in, so a Vsync on the
// opening edge resolves once, and a sticky passed flag crosses back through two flops to restart
// the divider. Off resets every flop, blocks vsync_out and holds preset until the 11th clock
// edge after wake.
//
// The trim code comes from the fuse links. We read them at wake and again each time the divider
// restarts, at its terminal count or after a pass: fuse_rd is high for three clk periods, and
// the code, the lock and the test-mode flag load on the edge that ends the read. Until the
// first read ends the code is 63 (the lowest limit) and the part counts as locked, so this logic,
// started without a reset on a running clk, runs its fuse code from its second interval on. The
// core needs the preset to start: a start without a reset can leave preset_count at 11 or more,
// preset low and no clk, so the macro is held off until vdda and vccd are up. The trim pins are
// ORed into the fuse code, so a host can only add capacitance, and test_short is honoured only
// while the lock link reads intact, taken as a read ends. Off during a read leaves code 63 and
// locked, and the next wake reads again.

module frame_logic (
    input  logic clk,
    input  logic en,
    input  logic pd,
    input  logic por_n,
    input  logic test_short,
    input  logic vsync_in,
    input  logic [5:0] trim,
    input  logic [5:0] fuse_q,
    input  logic lock_q,
    output logic vsync_out,
    output logic tick_out,
    output logic en_a,
    output logic preset,
    output logic fuse_rd,
    output logic [5:0] code,
    output logic locked
);

    localparam int WIDTH = 14;
    // delay cells, vs_d1 1.85 ns and vs_d2 10.1 ns at tt in the kit-netlist smoke run
    localparam int EARLY_CELLS = 5;
    localparam int LATE_CELLS = 23;
    localparam int CELLS = EARLY_CELLS + LATE_CELLS;
    localparam int PRESET_EDGES = 11;
    localparam int READ_EDGES = 3;

    logic off;
    logic [WIDTH-1:0] cnt;
    logic terminal;
    logic open;
    logic p_s1, p_s2;
    logic pass, pass_r, passed;
    logic vs_d1, vs_d2;
    logic [3:0] preset_count;
    logic open_clear, pass_clear, pass_r_clear, passed_clear;
    logic reading, read_end, short_mode;
    logic [1:0] read_step;
    logic [5:0] fuse_code;

    // enable
    assign off = !en || pd || !por_n;
    assign en_a = !off;

    // clock buffer
    // The oscillator's clk has current-starved edges of a few ns; the flops must only ever see
    // the regenerated edge of one kit clock buffer.
    logic clk_buf;

    (* keep *) sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A(clk),
        .X(clk_buf)
    );

    // vsync delay line
    logic [CELLS:0] vsync_tap;
    assign vsync_tap[0] = vsync_in;

    for (genvar i = 0; i < CELLS; i++) begin : delay
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 stage (
            .A(vsync_tap[i]),
            .X(vsync_tap[i+1])
        );
    end

    assign vs_d1 = vsync_tap[EARLY_CELLS];
    assign vs_d2 = vsync_tap[CELLS];

    // interval divider
    assign terminal = short_mode ? (cnt[3:0] == 4'hf) : (cnt == {WIDTH{1'b1}});

    always_ff @(posedge clk_buf or posedge off) begin
        if (off)
            cnt <= '0;
        else if (p_s2 || terminal)
            cnt <= '0;
        else
            cnt <= cnt + 1'b1;
    end

    assign tick_out = short_mode ? cnt[3] : cnt[WIDTH-1];

    // fuse read
    // Every state of read_step leads to a load within four edges, so a random start cannot
    // hold a read open. A restart after a pass starts a read too, on the last edge that holds the
    // count at zero: after an upset the first interval may end in a pass, and the second must
    // already run on the fuse code.
    assign read_end = reading && read_step == READ_EDGES - 1;

    always_ff @(posedge clk_buf or posedge off) begin
        if (off) begin
            reading <= 1'b1;
            read_step <= '0;
        end else if (terminal || (p_s2 && !p_s1)) begin
            reading <= 1'b1;
            read_step <= '0;
        end else if (read_end) begin
            reading <= 1'b0;
            read_step <= '0;
        end else if (reading) begin
            read_step <= read_step + 1'b1;
        end
    end

    assign fuse_rd = reading && !off;

    // code, lock and test mode, loaded as a read ends
    always_ff @(posedge clk_buf or posedge off) begin
        if (off) begin
            fuse_code <= '1;
            locked <= 1'b1;
            short_mode <= 1'b0;
        end else if (read_end) begin
            fuse_code <= fuse_q;
            locked <= lock_q;
            short_mode <= test_short && !lock_q;
        end
    end

    assign code = fuse_code | trim;

    // open window
    assign open_clear = off || passed;

    // The set is also gated by the synchroniser. passed clears on the edge that raises p_s2, one
    // edge before the divider restarts, so a terminal count in that gap would reopen the window.
    always_ff @(posedge clk_buf or posedge open_clear) begin
        if (open_clear)
            open <= 1'b0;
        else if (terminal && !p_s1 && !p_s2)
            open <= 1'b1;
    end

    // passed synchroniser
    always_ff @(posedge clk_buf or posedge off) begin
        if (off) begin
            p_s1 <= 1'b0;
            p_s2 <= 1'b0;
        end else begin
            p_s1 <= passed;
            p_s2 <= p_s1;
        end
    end

    // pass decision
    assign pass_clear = off || !vsync_in;

    always_ff @(posedge vs_d1 or posedge pass_clear) begin
        if (pass_clear)
            pass <= 1'b0;
        else
            pass <= open;
    end

    // resampled pass
    assign pass_r_clear = off || !(vs_d1 || vs_d2);

    always_ff @(posedge vs_d2 or posedge pass_r_clear) begin
        if (pass_r_clear)
            pass_r <= 1'b0;
        else
            pass_r <= pass;
    end

    // sticky passed flag
    assign passed_clear = off || p_s2;

    always_ff @(posedge pass_r or posedge passed_clear) begin
        if (passed_clear)
            passed <= 1'b0;
        else
            passed <= 1'b1;
    end

    assign vsync_out = vs_d2 && pass_r && !off;

    // preset sequence
    always_ff @(posedge clk_buf or posedge off) begin
        if (off)
            preset_count <= '0;
        else if (preset_count < PRESET_EDGES)
            preset_count <= preset_count + 1'b1;
    end

    assign preset = preset_count < PRESET_EDGES;

endmodule
