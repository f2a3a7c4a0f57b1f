// Self-checking bench of frame_logic around the oscillator model, in Icarus. The model's clk
// drives the logic and the logic's en_a, preset and applied code drive the model, as in the
// macro; seven behavioural fuse sense cells answer the logic's read strobe. A scoreboard predicts
// every decision and every read from the specification alone: a Vsync passes if and only if it
// rises while the window is open; the window opens a full interval after wake or after the last
// pass; vsync_out is the Vsync delayed about 10 ns, whole; nothing passes while off; the applied
// code is the fuse code OR the pins, 63 and locked until the first read after wake ends.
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
//   open rises on edge e1 + 2^N + RESTART_EDGES. A terminal count of the old count on e1 to e3
//   still comes, and starts a read, but opens nothing.
// - fuse_rd is high from wake and from each terminal count (the clk rise that ends the count)
//   until the READ_EDGES-th rise after it, on which the code, the lock and the mode (2^4 when
//   test_short is high and the lock link intact) load. Off loads 63, locked and 2^14. A load
//   finds the count at READ_EDGES or below, so the interval under way runs 2^N of the new mode.
// - A pass samples open 5 delay cells (1.5 ns in the bench's cell model, 1.85 ns on transistors)
//   after vsync_in rises, while open rises one clock buffer and one flop after the clk rise. A Vsync
//   within GUARD_NS of the opening edge may go either way, but must pass whole or not at all; the
//   window then follows what it did.
// - A random start with por_n held high: a random passed flag restarts the divider through the
//   same 3-edge crossing by edge RESTART_EDGES + 1, a read under way loads within 4 edges, and the
//   free-running divider reaches terminal within 2^N edges of either, where N is unknown until
//   the first load. So open is set within one 2^14 interval. The first interval ends at the first
//   terminal count or at the restart after the first pass, whichever comes first, and the fuse
//   code must have loaded READ_EDGES after that, as after a wake.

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
    localparam real SETTLE_NS = 1.0;     // outputs follow en, pd, por_n, pins and clk within this
    localparam real RESET_NS = 2000.0;   // length of the reset at the start of a run
    localparam real VSYNC_NS = 2000.0;   // the Vsync used where its width does not matter
    localparam real SENSE_NS = 1000.0;   // a sense cell's q settles this long after rd rises
    localparam int PRESET_EDGES = 11;
    localparam int READ_EDGES = 3;
    localparam int RESTART_EDGES = 3;
    localparam int SHORT_IVAL = 16;
    localparam int LONG_IVAL = 16384;
    // cnt, open, p_s1/2, pass/pass_r/passed, preset_count, reading, read_step, fuse_code, locked, short_mode
    localparam int RTL_FLOP_BITS = 14 + 1 + 2 + 3 + 4 + 1 + 2 + 6 + 1 + 1;
    localparam int FAIL_PRINTS = 40;
    localparam int NEVER = 32'h7fffffff;
    localparam int POR = 0, EN = 1, PD = 2;
    localparam int BLOCK = 0, PASS = 1, EITHER = 2;

    // macro pins
    logic en, pd, por_n, test_short, vsync_in;
    logic [5:0] pins;
    logic [5:0] fuse_q;
    logic lock_q;
    wire clk, vsync_out, tick_out, en_a, preset, fuse_rd, locked;
    wire [5:0] code;

    ft_osc_model #(.PARAMS(`LOGIC_TB_PARAMS)) osc (
        .en_a(en_a),
        .preset(preset),
        .trim(code),
        .clk(clk)
    );

    frame_logic_bus dut (
        .clk(clk),
        .en(en),
        .pd(pd),
        .por_n(por_n),
        .test_short(test_short),
        .vsync_in(vsync_in),
        .trim(pins),
        .fuse_q(fuse_q),
        .lock_q(lock_q),
        .vsync_out(vsync_out),
        .tick_out(tick_out),
        .en_a(en_a),
        .preset(preset),
        .fuse_rd(fuse_rd),
        .code(code),
        .locked(locked)
    );

    // off as the specification defines it, from the bench's own inputs
    wire off = !en || pd || !por_n;

    // fuse links, 1 for blown or open
    logic [5:0] link_code = '0;
    logic link_lock = 1'b0;

    // Sense cells: q is unknown while a cell resolves, follows its link SENSE_NS after rd rises
    // and holds when rd falls. A read cut short leaves q unknown.
    int sense_seq = 0;

    task automatic sense_settle(input int seq);
        fork
            begin
                #(SENSE_NS);
                if (seq == sense_seq && fuse_rd === 1'b1)
                    {lock_q, fuse_q} = {link_lock, link_code};
            end
        join_none
    endtask

    always @(fuse_rd or link_code or link_lock) begin
        sense_seq++;
        if (fuse_rd !== 1'b0) begin
            {lock_q, fuse_q} = 'x;
            sense_settle(sense_seq);
        end
    end

    // run control
    string case_name, variant;
    integer seed;
    int checks = 0;
    int failures = 0;
    int max_edges = 0;
    int total_edges = 0;
    int interval;              // 2^N clk cycles of the run's part once its read has loaded

    // scoreboard
    bit sb_enabled = 1'b0;     // from the first reset (or from the random start)
    bit start_unknown = 1'b0;  // random start with por_n high: window unknown until a wake or pass
    bit preset_unknown = 1'b0; // random start with por_n high: preset count unknown until a wake
    bit xcheck = 1'b0;         // outputs must be 0 or 1 from here on
    bit tick_check = 1'b0;     // vsync_in held low since wake: tick_out is predicted
    bit sb_on = 1'b0;
    int k = 0;                 // clk rises since wake
    int wakes = 0;
    realtime t_edge = -1.0e18, t_edge_prev = -1.0e18;
    realtime t_off_change = -1.0e18, t_pins = -1.0e18;
    int open_lo = NEVER, open_hi = NEVER;  // edges on which the window opens, earliest and latest
    realtime t_open_lo = -1.0, t_open_hi = -1.0;  // when they came; < 0: not yet
    bit window_pending = 1'b0; // the first terminal count after base opens the window
    bit pass_pending = 1'b0;   // a pass waits for the first clk rise after it
    realtime t_pass;
    int first_pass_k = -1;
    int first_pass_bound;      // latest opening edge in force at the first pass
    int tick_rise_k = -1;
    realtime t_tick_rise;
    bit tick_short_seen;       // the 2^4 mode was in force at some time since the last tick rise
    int tick_periods = 0;
    real tick_margin = 1.0e9;  // shortest 2^14-mode tick_out period against 2^14 periods of the fuse code
    event edge_ev, load_ev, term_ev;

    // read path: the count's zero (wake, terminal count or restart), the read, the registers
    bit base_known = 1'b0;
    int base_lo = 0, base_hi = 0;     // cnt is 0 after this edge
    int restart_until = -1;           // a pass restarts the divider on this edge at the latest
    int last_term_k = 0;
    bit term_overdue = 1'b0;
    bit rd_known = 1'b0, rd_exp = 1'b0;
    int read_end_k = NEVER;
    realtime t_rd_rise = -1.0e18;
    bit rp_known = 1'b0;              // code, lock and mode registers predicted
    logic [5:0] exp_fuse;
    logic exp_lock, exp_short;
    bit wake_read = 1'b0;             // the read under way began at wake
    int learn_k = -1;                 // first load after a random start
    int code_due = NEVER;             // ... which must come by this edge
    int n_reads = 0, n_loads = 0, n_mode_changes = 0;
    int prev_pass_k = -1;
    realtime t_prev_pass;
    bit pass_short_seen;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= FAIL_PRINTS)
                $display("logic_tb: FAIL at %0.3f us, edge %0d since wake: %s", $realtime / 1000.0, k, what);
        end
    endtask

    function automatic bit outputs_known();
        return ^{vsync_out, tick_out, en_a, preset, fuse_rd, code, locked} !== 1'bx;
    endfunction

    // interval of the mode in force, earliest and latest while the mode is unknown
    function automatic int ival_lo();
        return rp_known ? (exp_short ? SHORT_IVAL : LONG_IVAL) : SHORT_IVAL;
    endfunction

    function automatic int ival_hi();
        return rp_known ? (exp_short ? SHORT_IVAL : LONG_IVAL) : LONG_IVAL;
    endfunction

    function automatic int max2(input int a, input int b);
        return a > b ? a : b;
    endfunction

    task automatic shut_window();
        open_lo = NEVER;
        open_hi = NEVER;
        t_open_lo = -1.0;
        t_open_hi = -1.0;
        window_pending = 1'b0;
    endtask

    // opening edges from the count's zero and the mode, until the window has opened
    task automatic update_open();
        int bound;
        if (start_unknown) begin
            bound = (rp_known && exp_short ? max2(learn_k, RESTART_EDGES + 1) : RESTART_EDGES + 1) + ival_hi();
            if (bound < open_hi) open_hi = bound;
        end else if (window_pending && t_open_hi < 0.0) begin
            open_lo = base_lo + ival_lo();
            open_hi = base_hi + ival_hi();
        end
    endtask

    // registers as off leaves them
    task automatic registers_reset();
        rp_known = 1'b1;
        exp_fuse = '1;
        exp_lock = 1'b1;
        exp_short = 1'b0;
    endtask

    // a read ends: code, lock and mode load from the links and test_short at this edge
    task automatic load(input logic short_at_edge);
        logic was_short;
        check(^{lock_q, fuse_q} !== 1'bx && t_edge - t_rd_rise >= SENSE_NS,
              "the sense cells have resolved when the read ends");
        was_short = exp_short;
        exp_fuse = link_code;
        exp_lock = link_lock;
        exp_short = short_at_edge === 1'b1 && !link_lock;
        if (rp_known && !wake_read && was_short !== exp_short) begin
            n_mode_changes++;
            $display("logic_tb: edge %0d: read ends with test_short %b, lock link %b: the interval is now 2^%0d",
                     k, short_at_edge, link_lock, exp_short ? 4 : 14);
        end
        if (exp_short) begin
            tick_short_seen = 1'b1;
            pass_short_seen = 1'b1;
        end
        if (!rp_known) begin
            learn_k = k;
            $display("logic_tb: first load after the random start on edge %0d (bound %0d): code %0d, locked %b",
                     k, code_due, code, locked);
        end
        rp_known = 1'b1;
        wake_read = 1'b0;
        n_loads++;
        update_open();
        -> load_ev;
    endtask

    // the read path after one clk rise: fuse_rd before and after it, and test_short at it
    task automatic read_path_edge(input int kk, input logic rd_before, input logic short_at_edge);
        bit rose;
        rose = rd_before === 1'b0 && fuse_rd === 1'b1;
        if (rose) begin
            n_reads++;
            if (kk <= restart_until) begin
                // the old count's terminal, before a pass's restart
            end else if (base_known) begin
                check(kk >= base_lo + ival_lo() && kk <= base_hi + ival_hi(),
                      "a read starts on each terminal count, and only there");
                base_lo = kk;
                base_hi = kk;
            end else if (kk > RESTART_EDGES + 1) begin
                base_lo = kk;
                base_hi = kk;
                base_known = 1'b1;
            end
            last_term_k = kk;
            term_overdue = 1'b0;
            if (kk < restart_until || (start_unknown && kk <= RESTART_EDGES + 1)) begin
                // a pass's restart, still to come, starts the read again: its end is read
                // from fuse_rd's fall
                rd_known = 1'b0;
            end else begin
                rd_known = 1'b1;
                rd_exp = 1'b1;
                read_end_k = kk + READ_EDGES;
            end
            -> term_ev;
        end else if (kk == restart_until && base_lo == base_hi) begin
            // the restart's edge starts a read, or starts again the one under way
            rd_known = 1'b1;
            rd_exp = 1'b1;
            read_end_k = kk + READ_EDGES;
        end else if (kk == base_lo && kk < restart_until) begin
            // a restart on one of two edges: the read's end is read from fuse_rd's fall
            rd_known = 1'b0;
        end else if (!term_overdue && base_known && kk > restart_until && kk >= base_hi + ival_hi()
                     && last_term_k < base_lo + ival_lo()) begin
            check(1'b0, "a read starts on each terminal count");
            term_overdue = 1'b1;
        end else if (!term_overdue && !base_known && kk >= max2(last_term_k, RESTART_EDGES + 1) + ival_hi()) begin
            check(1'b0, "a terminal count, and a read, within 2^N edges after a random start");
            term_overdue = 1'b1;
        end

        if (rd_known && rd_exp && !rose && kk == read_end_k) begin
            rd_exp = 1'b0;
            load(short_at_edge);
        end else if (!rd_known && rd_before === 1'b1 && fuse_rd === 1'b0) begin
            rd_known = 1'b1;
            rd_exp = 1'b0;
            load(short_at_edge);
        end
        if (!rp_known && kk == code_due)
            check(1'b0, "after a random start the fuse code applies from the second interval on");

        if (rd_known)
            check(fuse_rd === rd_exp, rd_exp ? "fuse_rd high from a terminal count until the read ends"
                                             : "fuse_rd low between reads");
        if (rp_known) begin
            check(code === (exp_fuse | pins), "applied code = fuse code OR pins (63 until the read ends)");
            check(locked === exp_lock, "locked = the lock link as last read (1 until the read ends)");
        end
    endtask

    // the pulse in flight (the bench drives one Vsync at a time)
    bit pulse_active = 1'b0;
    bit rise_on, near_off, cut;
    realtime t_rise, t_fall, t_out_rise, t_out_fall;
    int out_rises, out_falls, expect_now, rise_k;
    int n_vsync = 0, n_expect_pass = 0, n_expect_block = 0, n_either = 0, n_passed = 0;

    // off and wake
    always @(off) begin
        t_off_change = $realtime;
        if (sb_enabled && off === 1'b1) begin
            sb_on = 1'b0;
            shut_window();
            pass_pending = 1'b0;
            tick_check = 1'b0;
            prev_pass_k = -1;
            registers_reset();
            rd_known = 1'b1;
            rd_exp = 1'b0;
            read_end_k = NEVER;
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
            registers_reset();
            rd_known = 1'b1;
            rd_exp = 1'b1;
            read_end_k = READ_EDGES;
            wake_read = 1'b1;
            base_known = 1'b1;
            base_lo = 0;
            base_hi = 0;
            restart_until = -1;
            last_term_k = 0;
            term_overdue = 1'b0;
            tick_rise_k = -1;
            shut_window();
            window_pending = 1'b1;
            update_open();
            pass_pending = 1'b0;
            t_edge = -1.0e18;
            t_edge_prev = -1.0e18;
            if (pulse_active && $realtime - t_rise <= JUDGE_NS)
                near_off = 1'b1;
        end
    end

    always @(posedge fuse_rd) t_rd_rise = $realtime;

    // what off must do at once: en_a low, vsync_out low, preset held, divider in reset, no read,
    // code 63 and locked; and a read from wake
    logic off_d;
    always @(off) off_d <= #(SETTLE_NS) off;

    always @(off_d) begin
        if (sb_enabled && off_d === 1'b1 && off === 1'b1) begin
            check(en_a === 1'b0, "en_a low while off");
            check(vsync_out === 1'b0, "vsync_out low while off");
            check(preset === 1'b1, "preset held while off");
            check(tick_out === 1'b0, "divider in reset while off");
            check(fuse_rd === 1'b0, "no read while off");
            check(code === 6'd63 && locked === 1'b1, "code 63 and locked while off");
        end else if (sb_enabled && off_d === 1'b0 && off === 1'b0) begin
            check(en_a === 1'b1, "en_a high while on");
            if (k == 0 && !start_unknown) begin
                check(fuse_rd === 1'b1, "a read from wake");
                check(code === 6'd63 && locked === 1'b1, "code 63 and locked from wake until the read ends");
            end
        end
    end

    // clk rises: edge count, opening edges, preset, tick_out and the read path
    always @(posedge clk) begin
        int kk;
        logic rd_before, short_at_edge;
        rd_before = fuse_rd;
        short_at_edge = test_short;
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
                base_lo = k + RESTART_EDGES;
                base_hi = base_lo;
                if (t_edge - t_pass < GUARD_NS) base_hi++;
                if (t_pass - t_edge_prev < GUARD_NS) base_lo--;
                base_known = 1'b1;
                restart_until = base_hi;
                term_overdue = 1'b0;
                // after a random start the first pass ends the first interval too
                if (!rp_known && base_hi + READ_EDGES < code_due)
                    code_due = base_hi + READ_EDGES;
                window_pending = 1'b1;
                update_open();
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
                    check(outputs_known(), "no X or Z on the outputs at a clk rise");
                if (!preset_unknown || kk >= PRESET_EDGES)
                    check(preset === (kk < PRESET_EDGES), "preset held for 11 clk edges after wake");
                read_path_edge(kk, rd_before, short_at_edge);
                if (tick_check)
                    check(base_lo == base_hi && tick_out === ((kk - base_lo) >= ival_now() / 2),
                          "tick_out the top bit of a 2^N count");
            end
        end
    end

    // 2^14 periods of the fuse code, less the 1 ps to which the simulator rounds each half-period
    function automatic real fuse_interval_ns();
        return LONG_IVAL * (osc.period(exp_fuse) * 1e9 - 2.0 * 0.0005);
    endfunction

    function automatic int ival_now();
        return exp_short ? SHORT_IVAL : LONG_IVAL;
    endfunction

    // tick_out moves only on a clk rise: it rises half an interval after the count's zero and
    // falls on the terminal count
    always @(tick_out) begin
        realtime span;
        if (tick_check && sb_on) begin
            check($realtime - t_edge < SETTLE_NS, "tick_out moves only just after a clk rise");
            if (tick_out === 1'b1) begin
                check(k == base_lo + ival_now() / 2, "tick_out rises half an interval after the count's zero");
                if (tick_rise_k >= 0) begin
                    span = $realtime - t_tick_rise;
                    tick_periods++;
                    $display("logic_tb: tick_out period %0d clk cycles, %0.3f us (code %0d)", k - tick_rise_k,
                             span / 1000.0, code);
                    if (!tick_short_seen) begin
                        check(k - tick_rise_k == LONG_IVAL, "tick_out period 2^14 clk cycles in the 2^14 mode");
                        check(span >= fuse_interval_ns(),
                              "tick_out period no shorter than 2^14 periods of the fuse code");
                        if (span / (LONG_IVAL * osc.period(exp_fuse) * 1e9) < tick_margin)
                            tick_margin = span / (LONG_IVAL * osc.period(exp_fuse) * 1e9);
                    end
                end
                tick_rise_k = k;
                t_tick_rise = $realtime;
                tick_short_seen = exp_short;
            end else begin
                check(k == base_lo + ival_now(), "tick_out falls on the terminal count");
            end
        end
    end

    // no X or Z at any change of an output
    always @(vsync_out or tick_out or en_a or preset or fuse_rd or code or locked)
        if (xcheck)
            check(outputs_known(), "no X or Z on the outputs");

    // code, locked and fuse_rd change only at a clk rise, with the pins or with off
    always @(code or locked or fuse_rd) begin
        if (sb_enabled && xcheck && !start_unknown)
            check($realtime - t_edge < SETTLE_NS || $realtime - t_pins < SETTLE_NS
                  || $realtime - t_off_change < SETTLE_NS,
                  "code, locked and fuse_rd change only at a clk rise, a pin change or off");
    end

    // passes
    always @(posedge vsync_out) begin
        realtime span;
        if (sb_enabled) begin
            check(pulse_active && vsync_in === 1'b1 && $realtime - t_rise >= OUT_MIN_NS &&
                  $realtime - t_rise <= OUT_MAX_NS, "vsync_out rises 5 to 15 ns after a Vsync rises");
            check(sb_on, "nothing passes while off");
            out_rises++;
            check(out_rises == 1, "one vsync_out for one Vsync");
            if (sb_on && !start_unknown)
                check(k >= ival_lo(), "a pass at least a full interval after wake");
            if (sb_on && prev_pass_k >= 0 && rp_known) begin
                span = $realtime - t_prev_pass;
                check(k - prev_pass_k >= (pass_short_seen ? SHORT_IVAL : LONG_IVAL), "passes at least 2^N clk cycles apart");
                if (!pass_short_seen)
                    check(span >= fuse_interval_ns(),
                          "passes no closer than 2^14 periods of the fuse code");
            end
            if (sb_on && rp_known) begin
                prev_pass_k = k;
                t_prev_pass = $realtime;
                pass_short_seen = exp_short;
            end
            if (out_rises == 1) t_out_rise = $realtime;
            if (first_pass_k < 0) begin
                first_pass_k = k;
                first_pass_bound = open_hi;
            end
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

    // new pins, and the applied code follows them at once
    task automatic set_pins(input logic [5:0] value);
        pins = value;
        t_pins = $realtime;
        #(SETTLE_NS);
        if (sb_enabled && !off && rp_known && $realtime - t_pins >= SETTLE_NS && pins === value)
            check(code === (exp_fuse | pins), "applied code follows the pins: fuse code OR pins");
        else if (sb_enabled && off === 1'b1 && $realtime - t_off_change >= SETTLE_NS)
            check(code === 6'd63, "code 63 while off, whatever the pins");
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

    // the clk fall after the rise numbered target (counted since wake)
    task automatic fall_after(input int target);
        until_edge(target);
        @(negedge clk);
    endtask

    // Vsync rising offset_ns from the clk rise numbered target (counted since wake)
    task automatic vsync_at_edge(input int target, input real offset_ns, input real width_ns);
        until_edge(target - 1);
        @(negedge clk);
        #0;
        #(osc.half_ns + offset_ns);
        vsync(width_ns);
    endtask

    // until the window is open for certain; its opening edge moves when the read after wake loads
    task automatic until_open();
        while (pass_pending) @(edge_ev);
        while (k < open_hi + 1) @(edge_ev);
    endtask

    // The low bits of $random repeat with short periods (bit 0 alternates) and its first draws
    // move almost linearly with a small seed, so the seed is scrambled once and every draw takes
    // the high bits.
    function automatic integer scramble(input integer value);
        logic [31:0] h;
        h = value;
        repeat (3) begin
            h = h ^ (h << 13);
            h = h ^ (h >> 17);
            h = h ^ (h << 5);
        end
        return h;
    endfunction

    function automatic int rbits(input int n);
        return $unsigned($random(seed)) >> (32 - n);
    endfunction

    function automatic real urand();
        return rbits(16) / 65536.0;
    endfunction

    function automatic int irand(input int n);
        return rbits(24) % n;
    endfunction

    // the run's interval and clk period, as the part runs once its read has loaded
    function automatic real interval_ns();
        return interval * osc.period(link_code | pins) * 1e9;
    endfunction

    // edges that a time span covers, for the watchdog's count
    function automatic int edges_in(input real ns);
        return $rtoi(ns / (osc.period(link_code | pins) * 1e9)) + 1;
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
        check(outputs_known(), "no X or Z on the outputs after the reset");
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
        dut.core.cnt = rbits(14);
        dut.core.open = rbits(1);
        dut.core.p_s1 = rbits(1);
        dut.core.p_s2 = rbits(1);
        dut.core.pass = rbits(1);
        dut.core.pass_r = rbits(1);
        dut.core.passed = rbits(1);
        dut.core.preset_count = rbits(4);
        dut.core.reading = rbits(1);
        dut.core.read_step = rbits(2);
        dut.core.fuse_code = rbits(6);
        dut.core.locked = rbits(1);
        dut.core.short_mode = rbits(1);
        check(^{dut.core.cnt, dut.core.open, dut.core.p_s1, dut.core.p_s2, dut.core.pass, dut.core.pass_r, dut.core.passed, dut.core.preset_count,
                dut.core.reading, dut.core.read_step, dut.core.fuse_code, dut.core.locked, dut.core.short_mode} !== 1'bx &&
              $bits({dut.core.cnt, dut.core.open, dut.core.p_s1, dut.core.p_s2, dut.core.pass, dut.core.pass_r, dut.core.passed, dut.core.preset_count,
                     dut.core.reading, dut.core.read_step, dut.core.fuse_code, dut.core.locked, dut.core.short_mode}) == RTL_FLOP_BITS,
              "every flop of the RTL holds a random state");
        $display("logic_tb: random state: cnt %0d, reading %b, read_step %0d, code register %0d, locked %b, short mode %b",
                 dut.core.cnt, dut.core.reading, dut.core.read_step, dut.core.fuse_code, dut.core.locked, dut.core.short_mode);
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
    // held high from the start (the free-running divider must open the window and the repeated
    // read must load the fuse code by themselves)
    task automatic case_power_up();
        int spacing, bound;
        en = 1'b1;
        pd = 1'b0;
        por_n = 1'b1;
        deposit_random();
        #0.5 vsync_in = 1'b0;
        spacing = interval >= 16 * 4 ? interval / 4 : 3;
        if (variant == "held") begin
            bound = RESTART_EDGES + 1 + LONG_IVAL;
            max_edges = bound + 4 * interval + 2 * spacing + 64;
            // no wake: the window may be open from the start, the registers are unknown
            start_unknown = 1'b1;
            preset_unknown = 1'b1;
            rp_known = 1'b0;
            rd_known = 1'b0;
            base_known = 1'b0;
            last_term_k = 0;
            code_due = bound + READ_EDGES;
            sb_on = 1'b1;
            k = 0;
            open_lo = 0;
            t_open_lo = 0.0;
            open_hi = bound;
            sb_enabled = 1'b1;
            #19.0;
            xcheck = 1'b1;
            check(outputs_known(), "outputs defined after the random start");
            $display("logic_tb: after the random start: tick_out %b, preset %b, vsync_out %b, fuse_rd %b, code %0d, locked %b",
                     tick_out, preset, vsync_out, fuse_rd, code, locked);
            while (first_pass_k < 0 || !rp_known || k < first_pass_k + 3 * interval || k < learn_k + 3 * interval) begin
                wait_edges(spacing);
                #(1000.0);
                vsync(VSYNC_NS);
            end
            check(first_pass_k >= 0 && first_pass_k <= first_pass_bound + spacing,
                  "first pass within one interval of the random start");
            $display("logic_tb: first pass on edge %0d, bound %0d + %0d", first_pass_k, first_pass_bound, spacing);
        end else begin
            max_edges = 4 * interval + 2 * spacing + 64;
            #19.0;
            sb_enabled = 1'b1;
            xcheck = 1'b1;
            check(outputs_known(), "outputs defined after the random start");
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
                        #(durs[irand(6)]);
                        set_off(s, 1'b0);
                    end
                join_none
            repeat (60) begin
                #(ival * (0.05 + 1.2 * urand()));
                vsync(widths[irand(5)]);
            end
        join
        wait fork;
    endtask

    // (7) every fuse and lock pattern read at wake, with the pins at +pins: the code register
    // holds the links and the pins only add bits; an unlocked part reads again at each 2^4
    // terminal count and a locked one stays on 2^14 with test_short high. Then links changed
    // between reads on a running part, and the lock link last.
    task automatic case_fuse();
        logic [5:0] applied;
        max_edges = 128 * (2 * SHORT_IVAL + READ_EDGES + 8) + 48 * 24 + 8 * SHORT_IVAL + 256;
        start_reset(POR);
        for (int p = 0; p < 128; p++) begin
            set_off(p % 3, 1'b1);
            link_code = p[5:0];
            link_lock = p[6];
            #(1000.0);
            set_off(p % 3, 1'b0);
            until_edge(READ_EDGES - 1);
            check(code === 6'd63 && locked === 1'b1, "code 63 and locked until the read at wake ends");
            until_edge(READ_EDGES);
            #(SETTLE_NS);
            applied = code;
            check((applied & link_code) === link_code, "no fuse bit cleared in the applied code");
            check(applied === (link_code | pins), "applied code = fuse code OR pins after the read at wake");
            check(locked === link_lock, "locked = the lock link after the read at wake");
            if (p % 16 == 0 || applied !== (link_code | pins) || locked !== link_lock)
                $display("logic_tb: links %02h, lock %b, pins %02h: code %0d, locked %b", link_code, link_lock,
                         pins, applied, locked);
            until_edge(2 * SHORT_IVAL + READ_EDGES + 1);
        end
        // links changed between reads, pins at random
        set_off(POR, 1'b1);
        link_code = 6'd24;
        link_lock = 1'b0;
        #(1000.0);
        set_off(POR, 1'b0);
        repeat (48) begin
            wait_edges(1 + irand(20));
            @(negedge clk);
            if (fuse_rd === 1'b0)
                link_code = rbits(6);
            if (irand(2) == 0)
                set_pins(rbits(6));
        end
        set_pins(variant == "pins63" ? 6'd63 : 6'd0);
        // the lock link blown on a running part: the next load locks it and drops test_short
        @(load_ev);
        #(SETTLE_NS);
        link_lock = 1'b1;
        @(load_ev);
        #(SETTLE_NS);
        check(locked === 1'b1, "a lock link blown on a running part reads at the next terminal count");
        wait_edges(4 * SHORT_IVAL);
    endtask

    // (8) test_short toggled mid-interval. Unlocked: a change is taken only as a read ends.
    // Locked: never an interval under 2^14 cycles, nor under 2^14 periods of the fuse code,
    // whatever test_short and the pins do.
    task automatic short_pulses(input int intervals);
        int t0, a, b;
        repeat (intervals) begin
            @(term_ev);
            t0 = last_term_k;
            if (irand(2) == 0) begin
                // low during the read, high again before it loads
                fall_after(t0);
                test_short = 1'b0;
                fall_after(t0 + READ_EDGES - 1);
                test_short = 1'b1;
            end else begin
                // low between reads
                a = t0 + READ_EDGES + 1 + irand(8);
                b = a + 1 + irand(t0 + SHORT_IVAL + READ_EDGES - 1 - a - 1);
                fall_after(a);
                test_short = 1'b0;
                fall_after(b);
                test_short = 1'b1;
            end
        end
    endtask

    task automatic case_short_toggle();
        int t0, t1;
        bit stop;
        if (variant == "locked") begin
            // the model: every added bit lengthens the period
            for (int c = 0; c < 64; c++)
                for (int b = 0; b < 6; b++)
                    if (!c[b])
                        check(osc.period(c | (1 << b)) > osc.period(c), "every added trim bit lengthens the model's period");
            max_edges = 10 * LONG_IVAL;
            start_reset(POR);
            stop = 1'b0;
            tick_check = 1'b1;
            fork
                // test_short: holds of 1 to 17500 cycles, and one-cycle pulses across a load
                while (!stop) begin
                    if (irand(3) == 0) begin
                        @(term_ev);
                        fall_after(last_term_k + READ_EDGES - 1);
                        test_short = 1'b1;
                        fall_after(last_term_k + READ_EDGES);
                        test_short = 1'b0;
                    end else begin
                        wait_edges(1 + irand(8) * irand(2500));
                        @(negedge clk);
                        test_short = !test_short;
                    end
                end
                // pins 0 for the first tick_out period, then at random
                begin
                    until_edge(LONG_IVAL + LONG_IVAL / 2 + 1);
                    while (!stop) begin
                        wait_edges(100 + irand(12000));
                        #(osc.half_ns * urand());
                        set_pins(rbits(6));
                    end
                end
                begin
                    until_edge(2 * LONG_IVAL + LONG_IVAL / 2 + 2);
                    tick_check = 1'b0;
                    check(tick_periods == 2, "two tick_out periods on the locked part");
                    $display("logic_tb: locked part, fuse code %0d: shortest tick_out period %0.4f times 2^14 periods of the fuse code (%0.3f us)",
                             link_code, tick_margin, LONG_IVAL * osc.period(link_code) * 1e6);
                    while (n_passed < 4) begin
                        #(interval_ns() * (0.1 + 0.5 * urand()));
                        vsync(VSYNC_NS);
                    end
                    stop = 1'b1;
                end
            join_any
            disable fork;
        end else begin
            max_edges = LONG_IVAL + 40 * SHORT_IVAL + 512;
            start_reset(POR);
            tick_check = 1'b1;
            // changes between reads, or during a read but gone before it loads: nothing
            short_pulses(6);
            // low from mid-interval: the interval under way ends on 2^4, the next runs 2^14
            @(term_ev);
            t0 = last_term_k;
            fall_after(t0 + SHORT_IVAL / 2);
            test_short = 1'b0;
            @(term_ev);
            check(last_term_k == t0 + SHORT_IVAL, "test_short low mid-interval: the interval under way stays 2^4");
            @(load_ev);
            t1 = last_term_k;
            // pulses high inside the long interval, then high from its middle: nothing until it ends
            repeat (12) begin
                fall_after(k + 1 + irand(600));
                test_short = 1'b1;
                fall_after(k + 1 + irand(3));
                test_short = 1'b0;
            end
            fall_after(t1 + LONG_IVAL / 2);
            test_short = 1'b1;
            fall_after(t1 + LONG_IVAL / 2 + 100);
            test_short = 1'b0;
            // high for one cycle across the load that ends the long interval's read: taken
            @(term_ev);
            check(last_term_k == t1 + LONG_IVAL, "changes inside the 2^14 interval do nothing until it ends");
            fall_after(last_term_k + READ_EDGES - 1);
            test_short = 1'b1;
            fall_after(last_term_k + READ_EDGES);
            test_short = 1'b0;
            fall_after(last_term_k + READ_EDGES + 2);
            test_short = 1'b1;
            @(term_ev);
            check(last_term_k == t1 + LONG_IVAL + SHORT_IVAL, "test_short high at the load: the next interval runs 2^4");
            short_pulses(4);
            check(n_mode_changes == 2, "the mode changed exactly twice");
        end
    endtask

    // (9) off during a read, by each source: code 63 and locked stay until the next wake's read ends
    task automatic case_off_read();
        real lengths[3];
        lengths = '{5.0, 1000.0, 20000.0};
        max_edges = 3 * 6 * (2 * SHORT_IVAL + 16) + 256;
        start_reset(POR);
        for (int src = 0; src < 3; src++) begin
            for (int at = 0; at < 5; at++) begin
                set_off(src, 1'b1);
                #(1000.0);
                set_off(src, 1'b0);
                case (at)
                    0: #(300.0);                      // before the first rise after wake
                    1, 2: fall_after(at);             // between the rises of the read
                    3: begin                          // just before the load
                        fall_after(READ_EDGES - 1);
                        #(osc.half_ns - 2.0);
                    end
                    default: begin                    // in a read at a terminal count
                        until_edge(SHORT_IVAL);
                        fall_after(SHORT_IVAL + 1);
                    end
                endcase
                check(fuse_rd === 1'b1, "off comes during a read");
                set_off(src, 1'b1);
                #(lengths[irand(3)]);
                set_off(src, 1'b0);
                $display("logic_tb: off by %0s during a read (case %0d): code %0d, locked %b at wake", src_name(src),
                         at, code, locked);
                fall_after(READ_EDGES - 1);
                check(code === (6'd63 | pins) && locked === 1'b1, "code 63 and locked until the next wake's read ends");
                until_edge(READ_EDGES);
                #(SETTLE_NS);
                check(code === (link_code | pins) && locked === link_lock, "the fuse code applies once that read ends");
                until_edge(SHORT_IVAL + READ_EDGES + 1);
            end
        end
    endtask

    task automatic report();
        $display("logic_tb: case %0s %0s: %0d checks, %0d failures; %0d Vsyncs (%0d to pass, %0d to block, %0d either way), %0d passed; %0d wakes; %0d reads at terminal counts, %0d loads; %0d clk edges",
                 case_name, variant, checks, failures, n_vsync, n_expect_pass, n_expect_block, n_either,
                 n_passed, wakes, n_reads, n_loads, total_edges);
        $display("logic_tb: result %0s %0d %0d", case_name, checks, failures);
    endtask

    initial begin
        int short_pin, fuse, lock, pin_code;
        if (!$value$plusargs("case=%s", case_name)) case_name = "none";
        if (!$value$plusargs("variant=%s", variant)) variant = "-";
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        seed = scramble(seed);
        if (!$value$plusargs("short=%d", short_pin)) short_pin = 1;
        if (!$value$plusargs("fuse=%d", fuse)) fuse = 24;
        if (!$value$plusargs("lock=%d", lock)) lock = 0;
        if (!$value$plusargs("pins=%d", pin_code)) pin_code = 0;
        test_short = short_pin != 0;
        link_code = fuse;
        link_lock = lock != 0;
        pins = pin_code;
        interval = test_short && !link_lock ? SHORT_IVAL : LONG_IVAL;
        $display("logic_tb: links %0d, lock %b, pins %0d, test_short %b: interval %0d clk cycles",
                 link_code, link_lock, pins, test_short, interval);
        if (case_name == "reset") case_reset();
        else if (case_name == "power_up") case_power_up();
        else if (case_name == "tick") case_tick();
        else if (case_name == "widths") case_widths();
        else if (case_name == "decision_edge") case_decision_edge();
        else if (case_name == "off_toggles") case_off_toggles();
        else if (case_name == "fuse") case_fuse();
        else if (case_name == "short_toggle") case_short_toggle();
        else if (case_name == "off_read") case_off_read();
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
