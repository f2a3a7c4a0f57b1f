// Self-checking bench of frame_logic around the oscillator model, in Icarus. The model's clk
// drives the logic and the logic's en_a and preset drive the model, as in the macro. A scoreboard
// predicts every decision from the specification alone: a Vsync passes if and only if it rises
// while the window is open; the window opens a full interval after wake or after the last pass;
// vsync_out is the Vsync delayed about 10 ns, whole; nothing passes while off.
//
// One run is one case (+case=NAME), with its variant and fixed seed as plusargs; benches/logic.sh
// runs every case on the RTL and on the kit-cell netlist and adds up the failures. Each run ends
// with "logic_tb: result CASE CHECKS FAILURES" and "logic_tb: done"; a run without them did not
// finish. Run lengths are counts of clk edges, Vsyncs and toggles; a watchdog on clk edges ends a
// run that overruns its count.
//
// Timing that the scoreboard takes from the RTL (rtl/frame_logic.sv):
// - After wake the divider starts from 0 and open rises on the 2^N-th clk rise (edge 1 is the
//   first rise after wake): cnt reaches 2^N - 1 on edge 2^N - 1 and terminal sets open on the next.
// - After a pass, passed rises with vsync_out. Let e1 be the first clk rise after it: p_s1 rises
//   on e1, p_s2 on e2 (which clears passed), p_s2 holds the divider at 0 on e3 and e4, the count
//   runs from e5 and terminal sets open on e(2^N + 4). The crossing latency is therefore 3 edges:
//   open rises on edge e1 + 2^N + RESTART_EDGES.
// - A pass samples open 5 delay cells (1.5 ns in the bench's cell model, 1.85 ns on transistors)
//   after vsync_in rises, while open rises one clock buffer and one flop after the clk rise. A Vsync
//   within GUARD_NS of the opening edge may go either way, but must pass whole or not at all; the
//   window then follows what it did.
// - A random start with por_n held high: the free-running divider reaches terminal within 2^N
//   edges, and a set passed flag restarts it through the same 3-edge crossing, so open is set by
//   edge 2^N + RESTART_EDGES + 1 at the latest.

`timescale 1ns / 1ps

// The model's parameter file, set by benches/logic.sh. It is a macro because Icarus binds only a
// literal to the model's string parameter, not a parameter of this module.
`ifndef LOGIC_TB_PARAMS
`define LOGIC_TB_PARAMS "model/ft_osc_model_tt.params"
`endif

module logic_tb;

    localparam real GUARD_NS = 3.0;      // decision edge: either outcome within this of the clk rise
    localparam real OUT_MIN_NS = 5.0;    // vsync_out after vsync_in, "about 10 ns" (8.4 ns in the
    localparam real OUT_MAX_NS = 15.0;   //   bench's cell model, 10.1 ns on transistors at tt)
    localparam real WHOLE_NS = 1.0;      // vsync_out's width against vsync_in's
    localparam real JUDGE_NS = 30.0;     // a decision is judged this long after the Vsync's rise
    localparam real SETTLE_NS = 1.0;     // outputs follow en, pd, por_n and clk within this
    localparam real RESET_NS = 2000.0;   // length of the reset at the start of a run
    localparam real VSYNC_NS = 2000.0;   // the Vsync used where its width does not matter
    localparam int PRESET_EDGES = 8;
    localparam int RESTART_EDGES = 3;
    localparam int RTL_FLOP_BITS = 14 + 1 + 2 + 3 + 4;   // cnt, open, p_s1/2, pass/pass_r/passed, preset_count
    localparam int FAIL_PRINTS = 40;
    localparam int NEVER = 32'h7fffffff;
    localparam int POR = 0, EN = 1, PD = 2;
    localparam int BLOCK = 0, PASS = 1, EITHER = 2;

    // macro pins
    logic en, pd, por_n, test_short, vsync_in;
    logic [5:0] trim;
    wire clk, vsync_out, tick_out, en_a, preset;

    ft_osc_model #(.PARAMS(`LOGIC_TB_PARAMS)) osc (
        .en_a(en_a),
        .preset(preset),
        .trim(trim),
        .clk(clk)
    );

    frame_logic dut (
        .clk(clk),
        .en(en),
        .pd(pd),
        .por_n(por_n),
        .test_short(test_short),
        .vsync_in(vsync_in),
        .vsync_out(vsync_out),
        .tick_out(tick_out),
        .en_a(en_a),
        .preset(preset)
    );

    // off as the specification defines it, from the bench's own inputs
    wire off = !en || pd || !por_n;

    // run control
    string case_name, variant;
    integer seed;
    int checks = 0;
    int failures = 0;
    int max_edges = 0;
    int total_edges = 0;

    // scoreboard
    bit sb_enabled = 1'b0;     // from the first reset (or from the random start)
    bit start_unknown = 1'b0;  // random start with por_n high: window unknown until a wake or pass
    bit preset_unknown = 1'b0; // random start with por_n high: preset count unknown until a wake
    bit xcheck = 1'b0;         // outputs must be 0 or 1 from here on
    bit tick_check = 1'b0;     // vsync_in held low since wake: tick_out is predicted
    bit sb_on = 1'b0;
    int interval;              // 2^N clk cycles
    int k = 0;                 // clk rises since wake
    int wakes = 0;
    realtime t_edge = -1.0e18, t_edge_prev = -1.0e18;
    int open_lo = NEVER, open_hi = NEVER;  // edges on which the window opens, earliest and latest
    realtime t_open_lo = -1.0, t_open_hi = -1.0;  // when they came; < 0: not yet
    bit pass_pending = 1'b0;   // a pass waits for the first clk rise after it
    realtime t_pass;
    int first_pass_k = -1;
    int tick_rise_k = -1;
    event edge_ev;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= FAIL_PRINTS)
                $display("logic_tb: FAIL at %0.3f us, edge %0d since wake: %s", $realtime / 1000.0, k, what);
        end
    endtask

    task automatic shut_window();
        open_lo = NEVER;
        open_hi = NEVER;
        t_open_lo = -1.0;
        t_open_hi = -1.0;
    endtask

    // the pulse in flight (the bench drives one Vsync at a time)
    bit pulse_active = 1'b0;
    bit rise_on, near_off, cut;
    realtime t_rise, t_fall, t_out_rise, t_out_fall;
    int out_rises, out_falls, expect_now, rise_k;
    int n_vsync = 0, n_expect_pass = 0, n_expect_block = 0, n_either = 0, n_passed = 0;

    // off and wake
    always @(off) begin
        if (sb_enabled && off === 1'b1) begin
            sb_on = 1'b0;
            shut_window();
            pass_pending = 1'b0;
            tick_check = 1'b0;
            if (pulse_active && vsync_out === 1'b1)
                cut = 1'b1;
            if (pulse_active && $realtime - t_rise <= JUDGE_NS)
                near_off = 1'b1;
        end else if (sb_enabled && off === 1'b0) begin
            sb_on = 1'b1;
            start_unknown = 1'b0;
            preset_unknown = 1'b0;
            k = 0;
            wakes++;
            open_lo = interval;
            open_hi = interval;
            t_open_lo = -1.0;
            t_open_hi = -1.0;
            pass_pending = 1'b0;
            t_edge = -1.0e18;
            t_edge_prev = -1.0e18;
            if (pulse_active && $realtime - t_rise <= JUDGE_NS)
                near_off = 1'b1;
        end
    end

    // what off must do at once: en_a low, vsync_out low, preset held, divider in reset
    logic off_d;
    always @(off) off_d <= #(SETTLE_NS) off;

    always @(off_d) begin
        if (sb_enabled && off_d === 1'b1 && off === 1'b1) begin
            check(en_a === 1'b0, "en_a low while off");
            check(vsync_out === 1'b0, "vsync_out low while off");
            check(preset === 1'b1, "preset held while off");
            check(tick_out === 1'b0, "divider in reset while off");
        end else if (sb_enabled && off_d === 1'b0 && off === 1'b0) begin
            check(en_a === 1'b1, "en_a high while on");
        end
    end

    // clk rises: edge count, opening edges, preset and tick_out
    always @(posedge clk) begin
        int kk;
        total_edges++;
        if (max_edges > 0 && total_edges > max_edges) begin
            $display("logic_tb: watchdog: %0d clk edges, the case's count is %0d; the run did not finish",
                     total_edges, max_edges);
            report();
            $finish;
        end
        if (sb_enabled && !sb_on)
            check(1'b0, "clk rises while off");
        if (sb_enabled && sb_on) begin
            t_edge_prev = t_edge;
            t_edge = $realtime;
            k++;
            if (pass_pending) begin
                // this rise is e1, unless the pass fell within GUARD_NS of a rise
                open_lo = k + interval + RESTART_EDGES;
                open_hi = open_lo;
                if (t_edge - t_pass < GUARD_NS) open_hi++;
                if (t_pass - t_edge_prev < GUARD_NS) open_lo--;
                pass_pending = 1'b0;
            end
            if (k == open_lo) t_open_lo = t_edge;
            if (k == open_hi) t_open_hi = t_edge;
            -> edge_ev;
            kk = k;
            #(SETTLE_NS);
            if (sb_on && k == kk) begin
                check(en_a === 1'b1, "en_a high while on");
                if (xcheck)
                    check(^{vsync_out, tick_out, en_a, preset} !== 1'bx, "no X or Z on the outputs at a clk rise");
                if (!preset_unknown || kk >= PRESET_EDGES)
                    check(preset === (kk < PRESET_EDGES), "preset held for 8 clk edges after wake");
                if (tick_check)
                    check(tick_out === ((kk % interval) >= interval / 2),
                          "tick_out a square wave of 2^N clk cycles");
            end
        end
    end

    // tick_out moves only on a clk rise, every half of 2^N rises
    always @(tick_out) begin
        if (tick_check && sb_on) begin
            check($realtime - t_edge < SETTLE_NS, "tick_out moves only just after a clk rise");
            if (tick_out === 1'b1) begin
                if (tick_rise_k >= 0) begin
                    check(k - tick_rise_k == interval, "tick_out rises every 2^N clk cycles");
                    $display("logic_tb: tick_out period %0d clk cycles, %0.3f us", k - tick_rise_k,
                             interval * osc.period(trim) * 1e6);
                end
                tick_rise_k = k;
            end else if (tick_rise_k >= 0) begin
                check(k - tick_rise_k == interval / 2, "tick_out high for 2^(N-1) clk cycles");
            end
        end
    end

    // no X or Z at any change of an output
    always @(vsync_out or tick_out or en_a or preset)
        if (xcheck)
            check(^{vsync_out, tick_out, en_a, preset} !== 1'bx, "no X or Z on the outputs");

    // passes
    always @(posedge vsync_out) begin
        if (sb_enabled) begin
            check(pulse_active && vsync_in === 1'b1 && $realtime - t_rise >= OUT_MIN_NS &&
                  $realtime - t_rise <= OUT_MAX_NS, "vsync_out rises 5 to 15 ns after a Vsync rises");
            check(sb_on, "nothing passes while off");
            out_rises++;
            check(out_rises == 1, "one vsync_out for one Vsync");
            if (sb_on && !start_unknown)
                check(k >= interval, "a pass at least a full interval after wake");
            if (out_rises == 1) t_out_rise = $realtime;
            if (first_pass_k < 0) first_pass_k = k;
            n_passed++;
            // the window shuts and reopens a full interval after the crossing
            shut_window();
            pass_pending = sb_on;
            t_pass = $realtime;
            start_unknown = 1'b0;
        end
    end

    always @(negedge vsync_out) begin
        if (sb_enabled) begin
            if (off === 1'b1)
                cut = 1'b1;
            out_falls++;
            t_out_fall = $realtime;
        end
    end

    // one Vsync, judged at its rise and after its fall
    task automatic vsync(input real width_ns);
        realtime d;
        n_vsync++;
        t_rise = $realtime;
        out_rises = 0;
        out_falls = 0;
        cut = 1'b0;
        near_off = 1'b0;
        rise_on = sb_on;
        rise_k = k;
        pulse_active = 1'b1;
        vsync_in = 1'b1;
        // The window at the rise, with any opening edge up to GUARD_NS after it (before this
        // Vsync's own pass could shut it, at OUT_MIN_NS or later).
        #(GUARD_NS);
        if (!rise_on)
            expect_now = BLOCK;
        else if (t_open_hi >= 0.0 && t_rise >= t_open_hi + GUARD_NS)
            expect_now = PASS;
        else if (t_open_lo < 0.0 || t_rise <= t_open_lo - GUARD_NS)
            expect_now = BLOCK;
        else
            expect_now = EITHER;
        #(JUDGE_NS - GUARD_NS);
        if (near_off && rise_on)
            expect_now = EITHER;
        case (expect_now)
            PASS: begin
                n_expect_pass++;
                check(out_rises == 1, "Vsync passes: it rose while the window was open");
            end
            BLOCK: begin
                n_expect_block++;
                check(out_rises == 0, rise_on ? "Vsync blocked: it rose while the window was shut"
                                              : "Vsync blocked: it rose while off");
            end
            default: begin
                n_either++;
                check(out_rises <= 1, "at most one vsync_out for a Vsync on the decision edge");
            end
        endcase
        #(width_ns - JUDGE_NS);
        t_fall = $realtime;
        vsync_in = 1'b0;
        #(JUDGE_NS);
        check(vsync_out === 1'b0, "vsync_out low after the Vsync");
        if (out_rises == 1 && !cut) begin
            check(out_falls == 1, "vsync_out falls once");
            d = t_out_fall - t_fall;
            check(d >= OUT_MIN_NS && d <= OUT_MAX_NS, "vsync_out falls 5 to 15 ns after the Vsync");
            d = (t_out_fall - t_out_rise) - (t_fall - t_rise);
            check(d <= WHOLE_NS && d >= -WHOLE_NS, "vsync_out whole: as wide as the Vsync, no runt");
        end
        $display("logic_tb: Vsync at %0.3f us, %0.3f us wide, edge %0d since wake%0s: %0s, %0s%0s", t_rise / 1000.0,
                 (t_fall - t_rise) / 1000.0, rise_k, rise_on ? "" : " (off)",
                 expect_now == PASS ? "pass expected" : expect_now == BLOCK ? "block expected" : "either",
                 out_rises ? "passed" : "blocked", cut ? ", cut by off" : "");
        pulse_active = 1'b0;
    endtask

    // sequence helpers
    // The scoreboard takes in the change before the sequence goes on.
    task automatic set_off(input int src, input bit is_off);
        case (src)
            POR: por_n = !is_off;
            EN: en = !is_off;
            default: pd = is_off;
        endcase
        wait (sb_on == (en === 1'b1 && pd === 1'b0 && por_n === 1'b1));
    endtask

    function automatic string src_name(input int src);
        return src == POR ? "por_n" : src == EN ? "en" : "pd";
    endfunction

    task automatic wait_edges(input int n);
        repeat (n) @(edge_ev);
    endtask

    task automatic until_edge(input int target);
        while (k < target) @(edge_ev);
    endtask

    // Vsync rising offset_ns from the clk rise numbered target (counted since wake)
    task automatic vsync_at_edge(input int target, input real offset_ns, input real width_ns);
        until_edge(target - 1);
        @(negedge clk);
        #0;
        #(osc.half_ns + offset_ns);
        vsync(width_ns);
    endtask

    // until the window is open for certain
    task automatic until_open();
        while (pass_pending) @(edge_ev);
        until_edge(open_hi + 1);
    endtask

    function automatic real urand();
        return ($random(seed) & 32'hffff) / 65536.0;
    endfunction

    function automatic real interval_ns();
        return interval * osc.period(trim) * 1e9;
    endfunction

    // edges that a time span covers, for the watchdog's count
    function automatic int edges_in(input real ns);
        return $rtoi(ns / (osc.period(trim) * 1e9)) + 1;
    endfunction

    // X flops, then off from src at 20 ns for RESET_NS, then wake
    task automatic start_reset(input int src);
        en = 1'b1;
        pd = 1'b0;
        por_n = 1'b1;
        vsync_in = 1'b0;
        #20.0;
        sb_enabled = 1'b1;
        set_off(src, 1'b1);
        #(SETTLE_NS);
        xcheck = 1'b1;
        check(^{vsync_out, tick_out, en_a, preset} !== 1'bx, "no X or Z on the outputs after the reset");
        #(RESET_NS - SETTLE_NS);
        set_off(src, 1'b0);
    endtask

    // a random state in every flop of the logic, at 0.5 ns
    task automatic deposit_random();
        $display("logic_tb: random start, seed %0d", seed);
        #0.5;
`ifdef NETLIST
        // one line a flop, written from the netlist by benches/logic.sh
        `include "logic_tb_flops.svh"
        check(`NETLIST_FLOPS == RTL_FLOP_BITS, "the netlist holds as many flops as the RTL");
`else
        dut.cnt = $random(seed);
        dut.open = $random(seed);
        dut.p_s1 = $random(seed);
        dut.p_s2 = $random(seed);
        dut.pass = $random(seed);
        dut.pass_r = $random(seed);
        dut.passed = $random(seed);
        dut.preset_count = $random(seed);
        check(^{dut.cnt, dut.open, dut.p_s1, dut.p_s2, dut.pass, dut.pass_r, dut.passed, dut.preset_count} !== 1'bx &&
              $bits({dut.cnt, dut.open, dut.p_s1, dut.p_s2, dut.pass, dut.pass_r, dut.passed, dut.preset_count}) == RTL_FLOP_BITS,
              "every flop of the RTL holds a random state");
`endif
    endtask

    // (1) reset from X flops by one of por_n, en, pd, then a run of Vsyncs every 3 edges
    task automatic case_reset();
        int src;
        src = variant == "en" ? EN : variant == "pd" ? PD : POR;
        max_edges = 5 * interval + 64;
        start_reset(src);
        repeat (4 * interval / 3) begin
            wait_edges(3);
            #(1000.0);
            vsync(VSYNC_NS);
        end
    endtask

    // (2) random flop states with en = 1, pd = 0: through por_n low then high, or with por_n
    // held high from the start (the free-running divider must open the window by itself)
    task automatic case_power_up();
        int spacing, bound;
        en = 1'b1;
        pd = 1'b0;
        por_n = 1'b1;
        deposit_random();
        #0.5 vsync_in = 1'b0;
        spacing = interval >= 16 * 4 ? interval / 4 : 3;
        if (variant == "held") begin
            max_edges = 3 * interval + 2 * spacing + 64;
            bound = interval + RESTART_EDGES + 1;
            // no wake: the window may be open from the start and is open by edge 'bound'
            start_unknown = 1'b1;
            preset_unknown = 1'b1;
            sb_on = 1'b1;
            k = 0;
            open_lo = 0;
            t_open_lo = 0.0;
            open_hi = bound;
            sb_enabled = 1'b1;
            #19.0;
            xcheck = 1'b1;
            check(^{vsync_out, tick_out, en_a, preset} !== 1'bx, "outputs defined after the random start");
            $display("logic_tb: after the random start: tick_out %b, preset %b, vsync_out %b", tick_out, preset, vsync_out);
            while (k < 3 * interval) begin
                wait_edges(spacing);
                #(1000.0);
                vsync(VSYNC_NS);
            end
            check(first_pass_k >= 0 && first_pass_k <= bound + spacing,
                  "first pass within one interval of the random start");
            $display("logic_tb: first pass on edge %0d, bound %0d + %0d", first_pass_k, bound, spacing);
        end else begin
            max_edges = 4 * interval + 2 * spacing + 64;
            #19.0;
            sb_enabled = 1'b1;
            xcheck = 1'b1;
            check(^{vsync_out, tick_out, en_a, preset} !== 1'bx, "outputs defined after the random start");
            $display("logic_tb: after the random start: tick_out %b, preset %b, vsync_out %b", tick_out, preset, vsync_out);
            set_off(POR, 1'b1);
            #(RESET_NS);
            set_off(POR, 1'b0);
            while (k < 3 * interval) begin
                wait_edges(spacing);
                #(1000.0);
                vsync(VSYNC_NS);
            end
        end
    endtask

    // (3) tick_out with vsync_in low: two periods or more, then a Vsync that must pass
    task automatic case_tick();
        int periods;
        periods = interval >= 1024 ? 2 : 8;
        max_edges = (periods + 1) * interval + 64;
        start_reset(POR);
        tick_check = 1'b1;
        until_edge(periods * interval + 2);
        tick_check = 1'b0;
        check(tick_rise_k == (periods - 1) * interval + interval / 2, "tick_out ran its periods");
        #(1000.0);
        vsync(VSYNC_NS);
        wait_edges(2);
    endtask

    // (4) Vsync widths from 1 us to several intervals, at random gaps
    task automatic case_widths();
        real w[12];
        real ival, gap, total;
        ival = interval_ns();
        w = '{1000.0, 1200.0, 2000.0, 5000.0, 20000.0, 0.25 * ival, 0.5 * ival, 1.0 * ival,
              1.3 * ival, 2.0 * ival, 3.5 * ival, 5.0 * ival};
        total = 0.0;
        for (int i = 0; i < 12; i++) total += w[i] + 1.6 * ival;
        max_edges = edges_in(3.0 * total) * 5 / 4 + 64;
        start_reset(POR);
        for (int round = 0; round < 3; round++)
            for (int i = 0; i < 12; i++) begin
                gap = ival * (0.05 + 1.5 * urand());
                #(gap);
                vsync(w[(i + 5 * round) % 12]);
            end
    endtask

    // (5) Vsyncs on the decision edge, after a wake and after a pass, each followed by a probe
    // in the interval that must pass only if the decision Vsync was blocked
    task automatic case_decision_edge();
        real offs[17];
        offs = '{-20.0, -10.0, -5.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 3.0,
                 5.0, 10.0, 20.0};
        max_edges = 17 * (3 * interval + 32) + 64;
        start_reset(POR);
        for (int i = 0; i < 17; i++) begin
            set_off(EN, 1'b1);
            #(VSYNC_NS);
            set_off(EN, 1'b0);
            vsync_at_edge(interval, offs[i], VSYNC_NS);
            $display("logic_tb: Vsync %0.1f ns from the opening edge after wake: %0s", offs[i],
                     out_rises ? "passed" : "blocked");
            wait_edges(interval / 2 - 2);
            vsync(VSYNC_NS);
            while (pass_pending) @(edge_ev);
            vsync_at_edge(open_hi, offs[i], VSYNC_NS);
            $display("logic_tb: Vsync %0.1f ns from the opening edge after a pass: %0s", offs[i],
                     out_rises ? "passed" : "blocked");
            wait_edges(interval / 2 - 2);
            vsync(VSYNC_NS);
        end
    endtask

    // (6) en, pd and por_n toggled anywhere, with Vsyncs while off: directed, then at random
    task automatic case_off_toggles();
        real ival;
        real durs[6];
        real widths[5];
        ival = interval_ns();
        durs = '{5.0, 100.0, 1000.0, 5000.0, 0.3 * ival, 1.2 * ival};
        widths = '{1000.0, 2000.0, 10000.0, 0.5 * ival, 1.5 * ival};
        max_edges = edges_in(3 * 12 * (3.0 + 1.2) * ival + 60 * (1.25 + 1.5) * ival) * 5 / 4
                    + 30 * interval + 64;
        start_reset(POR);
        for (int src = 0; src < 3; src++) begin
            // a Vsync wholly while off, then the first interval after wake
            until_open();
            set_off(src, 1'b1);
            #(1000.0);
            vsync(VSYNC_NS);
            #(1000.0);
            set_off(src, 1'b0);
            vsync_at_edge(5, 500.0, VSYNC_NS);
            vsync_at_edge(interval - 1, 500.0, VSYNC_NS);
            vsync_at_edge(interval + 2, 500.0, VSYNC_NS);
            // a Vsync that rises while off and ends after wake
            until_open();
            set_off(src, 1'b1);
            #(1000.0);
            fork
                vsync(20000.0);
                begin
                    #(5000.0);
                    set_off(src, 1'b0);
                end
            join
            vsync_at_edge(interval + 2, 500.0, VSYNC_NS);
            // off in the middle of a passing Vsync, and wake while it is still high
            until_open();
            fork
                vsync(30000.0);
                begin
                    #(5000.0);
                    set_off(src, 1'b1);
                    #(2000.0);
                    set_off(src, 1'b0);
                end
            join
            vsync_at_edge(interval / 2, 500.0, VSYNC_NS);
            vsync_at_edge(interval + 2, 500.0, VSYNC_NS);
            // off during the crossing of a pass, one edge after it
            until_open();
            vsync(VSYNC_NS);
            wait_edges(1);
            #(200.0);
            set_off(src, 1'b1);
            #(100.0);
            set_off(src, 1'b0);
            vsync_at_edge(interval - 2, 500.0, VSYNC_NS);
            vsync_at_edge(interval + 1, 500.0, VSYNC_NS);
            // off in the middle of an interval, then a short glitch with the window open
            wait_edges(interval / 2);
            set_off(src, 1'b1);
            #(200.0);
            set_off(src, 1'b0);
            vsync_at_edge(interval - 1, 500.0, VSYNC_NS);
            vsync_at_edge(interval + 1, 500.0, VSYNC_NS);
            until_open();
            set_off(src, 1'b1);
            #(5.0);
            set_off(src, 1'b0);
            #(1000.0);
            vsync(VSYNC_NS);
            vsync_at_edge(interval + 1, 500.0, VSYNC_NS);
        end
        // two sources overlapping: one wake, when the last is released
        until_open();
        set_off(EN, 1'b1);
        #(1000.0);
        set_off(PD, 1'b1);
        #(1000.0);
        set_off(EN, 1'b0);
        #(1000.0);
        vsync(VSYNC_NS);
        #(1000.0);
        set_off(PD, 1'b0);
        vsync_at_edge(interval - 1, 500.0, VSYNC_NS);
        vsync_at_edge(interval + 1, 500.0, VSYNC_NS);
        // at random: each source toggled 12 times, 60 Vsyncs
        fork
            for (int src = 0; src < 3; src++)
                fork
                    automatic int s = src;
                    repeat (12) begin
                        #(ival * (0.2 + 2.8 * urand()));
                        set_off(s, 1'b1);
                        #(durs[($random(seed) & 32'h7fffffff) % 6]);
                        set_off(s, 1'b0);
                    end
                join_none
            repeat (60) begin
                #(ival * (0.05 + 1.2 * urand()));
                vsync(widths[($random(seed) & 32'h7fffffff) % 5]);
            end
        join
        wait fork;
    endtask

    task automatic report();
        $display("logic_tb: case %0s %0s: %0d checks, %0d failures; %0d Vsyncs (%0d to pass, %0d to block, %0d either way), %0d passed; %0d wakes; %0d clk edges",
                 case_name, variant, checks, failures, n_vsync, n_expect_pass, n_expect_block, n_either,
                 n_passed, wakes, total_edges);
        $display("logic_tb: result %0s %0d %0d", case_name, checks, failures);
    endtask

    initial begin
        int short_div, code;
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";
        if (!$value$plusargs("variant=%s", variant)) variant = "-";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("short=%d", short_div)) short_div = 1;
        if (!$value$plusargs("trim=%d", code)) code = 24;
        test_short = short_div != 0;
        interval = short_div != 0 ? 16 : 16384;
        trim = code;
        if (case_name == "reset") case_reset();
        else if (case_name == "power_up") case_power_up();
        else if (case_name == "tick") case_tick();
        else if (case_name == "widths") case_widths();
        else if (case_name == "decision_edge") case_decision_edge();
        else if (case_name == "off_toggles") case_off_toggles();
        else begin
            $display("logic_tb: unknown case %0s", case_name);
            $finish;
        end
        #(1000.0);
        report();
        $display("logic_tb: done");
        $finish;
    end

endmodule
