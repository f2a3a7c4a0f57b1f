// Vsync stimulus and checker of the frame bench, run inside ngspice by d_cosim
`timescale 1ns/1ps

module frame_stim #(
    // The sequence takes 133 clk edges; one still open 25% later is reported with its open
    // checks as errors. A clock that stops is caught by the deck, which stops at the end of the
    // sequence and fails unless it has finished.
    parameter integer WATCHDOG_EDGES = 166
) (
    input  wire [1:0] sense,
    output reg  [10:0] drive
);

    localparam integer INTERVAL = 16;
    localparam integer RESTART = 3;
    localparam integer MARGIN = 2;
    localparam integer LONG_EDGES = INTERVAL + 8;
    localparam integer PULSES = 12;
    localparam real NORMAL_NS = 2000.0;
    localparam real SHORT_NS = 1000.0;
    localparam real LATE_NS = 50.0;
    localparam real LEAD_NS = 500.0;
    localparam integer PERIOD_FROM = 40;
    localparam integer PERIOD_EDGES = 16;
    localparam integer EXPECT_BLOCK = 0;
    localparam integer EXPECT_PASS = 1;
    localparam integer EXPECT_EITHER = 2;

    wire clk = sense[0];
    wire vsync_out = sense[1];

    reg vsync_in;
    reg en;
    integer errors;
    integer pending;
    integer errors_out;

    // clock and decision tracking
    integer edge_count;
    integer total_edges;
    integer decision_edge;
    reg pass_seen;
    event counted;
    realtime period_start, period_end;
    reg finished;

    // pulse bookkeeping
    integer expected;
    integer out_rises;
    realtime in_rise, in_fall, out_rise, out_fall;
    reg last_passed;

    // Checks not yet made count as errors, so a run cut short or a stopped clock fails.
    always @* begin
        errors_out = errors + pending;
        drive = {finished, errors_out > 255 ? 8'd255 : errors_out[7:0], en, vsync_in};
    end

    task fail(input [8*48-1:0] message);
        begin
            errors = errors + 1;
            $display("frame_stim: error at %0.3f us, edge %0d: %0s", $realtime / 1000.0, edge_count, message);
        end
    endtask

    always @(posedge clk) begin
        if (en) begin
            edge_count = edge_count + 1;
            total_edges = total_edges + 1;
            if (total_edges == PERIOD_FROM)
                period_start = $realtime;
            if (total_edges == PERIOD_FROM + PERIOD_EDGES)
                period_end = $realtime;
            if (pass_seen) begin
                decision_edge = edge_count + INTERVAL + RESTART;
                pass_seen = 1'b0;
            end
        end
        -> counted;
    end

    // vsync_out monitor
    // The library is built with --x-initial-edge, so that the logic's flops see off rise at
    // time 0; that start-up event also wakes this block with vsync_out low, and is no rise.
    always @(posedge vsync_out) if (vsync_out === 1'b1) begin
        out_rise = $realtime;
        if (!vsync_in)
            fail("vsync_out without vsync_in");
        else begin
            out_rises = out_rises + 1;
            if (out_rises > 1)
                fail("second vsync_out in one vsync_in");
            if (out_rise - in_rise > LATE_NS)
                fail("vsync_out late");
            if (!en)
                fail("pass while off");
            else
                pass_seen = 1'b1;
        end
    end

    always @(negedge vsync_out) begin
        out_fall = $realtime;
        if (vsync_in)
            fail("vsync_out truncated");
    end

    // sequence helpers
    task wake;
        begin
            en = 1'b1;
            edge_count = 0;
            decision_edge = INTERVAL;
            pass_seen = 1'b0;
        end
    endtask

    task wait_edge(input integer target);
        begin
            while (edge_count < target)
                @(counted);
        end
    endtask

    function integer decide(input integer start_edge);
        begin
            if (!en || pass_seen)
                decide = EXPECT_BLOCK;
            else if (start_edge >= decision_edge + MARGIN)
                decide = EXPECT_PASS;
            else if (start_edge <= decision_edge - MARGIN)
                decide = EXPECT_BLOCK;
            else
                decide = EXPECT_EITHER;
        end
    endfunction

    // Vsyncs start this long after their clk edge, clear of the oscillator's switching, except
    // the one that is placed on the decision edge itself.
    real lead_ns;

    integer start_edge;

    task rise;
        begin
            #(lead_ns);
            start_edge = edge_count;
            expected = decide(edge_count);
            out_rises = 0;
            in_rise = $realtime;
            vsync_in = 1'b1;
        end
    endtask

    // Judge a pulse once vsync_out has had time to follow, then wait for e1 after a pass.
    task judge;
        begin
            in_fall = $realtime;
            vsync_in = 1'b0;
            #(2.0 * LATE_NS);
            last_passed = out_rises > 0;
            $display("frame_stim: Vsync at %0.2f us, edge %0d: %0s (%0s)", in_rise / 1000.0, start_edge,
                     last_passed ? "passed" : "blocked",
                     expected == EXPECT_PASS ? "pass expected" : expected == EXPECT_BLOCK ? "block expected" : "either");
            if (expected == EXPECT_PASS && !last_passed)
                fail("vsync blocked, pass expected");
            if (expected == EXPECT_BLOCK && last_passed)
                fail("vsync passed, block expected");
            if (last_passed && vsync_out)
                fail("vsync_out held after vsync_in fell");
            else if (last_passed && (out_fall - out_rise) < (in_fall - in_rise) - LATE_NS)
                fail("vsync_out runt");
            pending = pending - 1;
            while (pass_seen)
                @(counted);
        end
    endtask

    task timed_pulse(input real width);
        begin
            rise;
            #(width);
            judge;
        end
    endtask

    task edge_pulse(input integer edges);
        integer start;
        begin
            start = edge_count;
            rise;
            wait_edge(start + edges);
            judge;
        end
    endtask

    integer mark;

    initial begin
        vsync_in = 1'b0;
        en = 1'b0;
        lead_ns = LEAD_NS;
        errors = 0;
        pending = PULSES;
        edge_count = 0;
        total_edges = 0;
        decision_edge = INTERVAL;
        pass_seen = 1'b0;
        finished = 1'b0;
        period_start = 0.0;
        period_end = 0.0;
        out_rises = 0;
        in_rise = 0.0;
        in_fall = 0.0;
        out_rise = 0.0;
        out_fall = 0.0;

        // off with one Vsync
        #1000.0;
        timed_pulse(NORMAL_NS);
        #1900.0;

        // wake, early Vsync
        wake;
        wait_edge(6);
        timed_pulse(NORMAL_NS);

        // first pass, short pulse
        wait_edge(decision_edge + RESTART);
        mark = edge_count;
        timed_pulse(SHORT_NS);

        // blocked inside the interval, then just before its end
        wait_edge(mark + 8);
        timed_pulse(NORMAL_NS);
        wait_edge(decision_edge - MARGIN);
        timed_pulse(NORMAL_NS);

        // longer than the interval
        wait_edge(decision_edge + MARGIN);
        edge_pulse(LONG_EDGES);

        // open already set during the long pulse
        wait_edge(edge_count + MARGIN);
        timed_pulse(NORMAL_NS);

        // on the decision edge itself
        wait_edge(decision_edge);
        mark = edge_count;
        lead_ns = 0.0;
        timed_pulse(NORMAL_NS);
        lead_ns = LEAD_NS;
        $display("frame_stim: Vsync on decision edge %0d %0s", mark, last_passed ? "passed" : "blocked");

        // one interval later
        wait_edge(mark + INTERVAL + RESTART + 1 + MARGIN);
        timed_pulse(NORMAL_NS);

        // en toggle with a Vsync while off
        wait_edge(edge_count + 1);
        #1000.0;
        en = 1'b0;
        #500.0;
        timed_pulse(NORMAL_NS);
        #(500.0 - 2.0 * LATE_NS);
        wake;

        // rewake must not raise the rate
        wait_edge(10);
        timed_pulse(NORMAL_NS);
        wait_edge(decision_edge + RESTART);
        timed_pulse(NORMAL_NS);

        wait_edge(edge_count + MARGIN);
        finished = 1'b1;
        $display("frame_stim: sequence done after %0d clk edges, %0d errors", total_edges, errors);
        report;
    end

    task report;
        begin
            if (period_end > period_start)
                $display("period_us = %0.5f", (period_end - period_start) / PERIOD_EDGES / 1000.0);
            $display("errors = %0d", errors + pending);
        end
    endtask

    always @(posedge clk) begin
        if (total_edges == WATCHDOG_EDGES && !finished) begin
            $display("frame_stim: sequence not finished after %0d clk edges, %0d checks open", total_edges, pending);
            report;
        end
    end

endmodule
