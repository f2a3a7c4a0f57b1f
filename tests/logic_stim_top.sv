// Frame stimulus around frame_logic in Icarus, behavioural clock
`timescale 1ns/1ps

module logic_stim_top;

    localparam real HALF_PERIOD_NS = 3550.0;
    localparam integer CYCLES = 150;
    localparam integer PRESET_EDGES = 11;
    localparam integer OPEN_EDGES = 16 + 3;

    reg clk = 1'b0;
    reg por_n = 1'b1;
    reg started = 1'b0;
    wire [10:0] drive;
    wire vsync_out, tick_out, en_a, preset, fuse_rd, locked;
    wire [5:0] code;

    integer passed_checks = 0;
    integer failed_checks = 0;
    integer unknown = 0;
    integer preset_wrong = 0;
    integer wakes = 0;
    integer wake_edges = 0;
    integer open_rises = 0;
    integer open_wrong = 0;
    integer since_e1 = -1;
    reg passed_seen = 1'b0;

    always #(HALF_PERIOD_NS) clk = ~clk;

    frame_stim stimulus (
        .sense({vsync_out, clk}),
        .drive(drive)
    );

    // an unlocked part with fuse code 24: test_short gives the 2^4 divider
    frame_logic_bus dut (
        .clk(clk),
        .en(drive[1] || !started),
        .pd(1'b0),
        .por_n(por_n),
        .test_short(1'b1),
        .vsync_in(drive[0]),
        .trim(6'd0),
        .fuse_q(6'd24),
        .lock_q(1'b0),
        .vsync_out(vsync_out),
        .tick_out(tick_out),
        .en_a(en_a),
        .preset(preset),
        .fuse_rd(fuse_rd),
        .code(code),
        .locked(locked)
    );

    // Second instance: a pass late in the count, when the terminal count falls between the
    // clear of passed and the restart of the divider, must not reopen the window.
    reg gap_en = 1'b1;
    reg gap_vsync = 1'b0;
    wire gap_out;
    integer gap_passes = 0;

    frame_logic_bus gap_dut (
        .clk(clk),
        .en(gap_en),
        .pd(1'b0),
        .por_n(1'b1),
        .test_short(1'b1),
        .vsync_in(gap_vsync),
        .trim(6'd0),
        .fuse_q(6'd24),
        .lock_q(1'b0),
        .vsync_out(gap_out),
        .tick_out(),
        .en_a(),
        .preset(),
        .fuse_rd(),
        .code(),
        .locked()
    );

    always @(posedge gap_out) gap_passes = gap_passes + 1;

    initial begin
        #1.0 gap_en = 1'b0;
        #5000.0 gap_en = 1'b1;
        repeat (16 + 13) @(posedge clk);
        gap_vsync = 1'b1;
        #2000.0 gap_vsync = 1'b0;
        repeat (6) @(posedge clk);
        gap_vsync = 1'b1;
        #2000.0 gap_vsync = 1'b0;
    end

    // unknown outputs
    always @(vsync_out or tick_out or en_a or preset or fuse_rd or code or locked or posedge clk) begin
        #2.0;
        if (started && ^{vsync_out, tick_out, en_a, preset, fuse_rd, code, locked} === 1'bx) begin
            unknown = unknown + 1;
            $display("logic_stim_top: unknown output at %0.3f us", $realtime / 1000.0);
        end
    end

    // preset release edge
    always @(posedge en_a) begin
        if (started) begin
            wakes = wakes + 1;
            wake_edges = 0;
        end
    end

    always @(posedge clk) begin
        if (en_a) begin
            wake_edges = wake_edges + 1;
            #1.0;
            if (preset !== (wake_edges < PRESET_EDGES)) begin
                preset_wrong = preset_wrong + 1;
                $display("logic_stim_top: preset %b on edge %0d after wake", preset, wake_edges);
            end
        end
    end

    // edges from e1 to open
    always @(posedge dut.core.passed) passed_seen = 1'b1;

    always @(negedge en_a) begin
        since_e1 = -1;
        passed_seen = 1'b0;
    end

    always @(posedge clk) begin
        if (since_e1 >= 0)
            since_e1 = since_e1 + 1;
        if (passed_seen) begin
            since_e1 = 0;
            passed_seen = 1'b0;
        end
    end

    always @(posedge dut.core.open) begin
        open_rises = open_rises + 1;
        if (since_e1 >= 0) begin
            $display("logic_stim_top: open rose on edge e1 + %0d", since_e1);
            if (since_e1 != OPEN_EDGES)
                open_wrong = open_wrong + 1;
            since_e1 = -1;
        end
    end

    task check(input condition, input [8*40-1:0] name);
        begin
            if (condition) begin
                passed_checks = passed_checks + 1;
                $display("PASS %0s", name);
            end else begin
                failed_checks = failed_checks + 1;
                $display("FAIL %0s", name);
            end
        end
    endtask

    // Every flop starts unknown with off low, so the first off must clear them all.
    initial begin
        #1.0 started = 1'b1;
        #100.0 por_n = 1'b0;
        #100.0 por_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        #100.0;
        check(drive[10] === 1'b1, "frame sequence finished");
        check(drive[9:2] === 8'd0, "frame stimulus errors");
        check(unknown == 0, "no unknown output after reset");
        check(wakes == 2 && preset_wrong == 0, "preset released on edge 11");
        check(open_rises > 0 && open_wrong == 0, "open on edge e1 + 19");
        check(gap_passes == 1, "no reopening before the restart");
        $display("logic_stim_top: errors %0d, wakes %0d, open rises %0d", drive[9:2], wakes, open_rises);
        $display("%0d passed, %0d failed", passed_checks, failed_checks);
        $finish;
    end

endmodule
