// trim_model bench, the model's part: the oscillator model (model/ft_osc_model.sv) clocks the
// frame logic (rtl/frame_logic.sv), as in the macro. benches/trim_model.py runs it once a corner
// with the parameters fitted at that corner, and reads the lines that it prints:
//   agree CODE PERIOD_S             the model's settled period at the corner, codes 0, 32, 63
//   code CODE PERIOD_S              the same at every code 0 to 63, for the step of each added bit
//   grid FILM MIM CODE TICK_S       the production trim search's choice at 27 C and 1.8 V
//   limit FILM MIM VDD TEMP HZ      the frame limit at that code over supply and temperature
//   done
// The trim search reads tick_out with vsync_in low, as production does (second reading, case 1):
// tick_out is a square wave of 2^14 clk periods, and the frame limit read is 1/(its period). It
// takes the lowest code (the highest limit) whose limit read is not above the target, trimmed on
// the pins of an unburnt part (fuse links intact, lock intact), as production does. The frame
// limit itself is read as the logic makes it: the time between two passing Vsyncs with Vsyncs
// arriving every 2 us (1 us high) around the decision edge, which counts the crossing latency of
// the passed flag too.

`timescale 1ns / 1ps

module trim_search_tb;

    // the specification's trim target: the highest frame limit not above 8.6 Hz
    localparam real TARGET_HZ = 8.6;

    logic en = 1'b1, pd = 1'b0, por_n = 1'b1, vsync_in = 1'b0;
    logic [5:0] trim = '0;
    wire clk, en_a, preset, vsync_out, tick_out, fuse_rd, locked;
    wire [5:0] code;

    // the parameter file is named by +ft_osc_params=FILE (see the model)
    ft_osc_model model (
        .en_a(en_a), .preset(preset), .trim(code), .clk(clk)
    );

    frame_logic logic_under_test (
        .clk(clk), .en(en), .pd(pd), .por_n(por_n), .test_short(1'b0), .vsync_in(vsync_in),
        .trim(trim), .fuse_q(6'b000000), .lock_q(1'b0),
        .vsync_out(vsync_out), .tick_out(tick_out), .en_a(en_a), .preset(preset),
        .fuse_rd(fuse_rd), .code(code), .locked(locked)
    );

    real corner_vdd, corner_temp, corner_film;
    int corner_mim;
    real films[3] = '{0.8, 1.0, 1.2};
    real supplies[3] = '{1.7, 1.8, 1.9};
    real temps[5] = '{-40.0, -5.0, 27.0, 63.0, 100.0};
    string mim_names[3] = '{"low", "nom", "high"};
    int trim_codes[3] = '{0, 32, 63};

    // off for 10 us, then on; returns once the preset is released
    task automatic wake();
        en = 1'b0;
        vsync_in = 1'b0;
        #10_000;
        en = 1'b1;
        wait (preset === 1'b0);
    endtask

    // settled period from 16 clk periods after the release, s
    task automatic settled_period(output real period);
        realtime first;
        wake();
        repeat (4) @(posedge clk);
        first = $realtime;
        repeat (16) @(posedge clk);
        period = ($realtime - first) * 1e-9 / 16;
    endtask

    // tick_out's period with vsync_in low, s
    task automatic tick_period(output real period);
        realtime first;
        wake();
        @(posedge tick_out);
        first = $realtime;
        @(posedge tick_out);
        period = ($realtime - first) * 1e-9;
    endtask

    // Vsyncs every 2 us (1 us high) until one passes; returns the time of its vsync_out rise
    task automatic stream_until_pass(output realtime passed_at);
        bit passed;
        passed = 0;
        fork
            begin
                @(posedge vsync_out);
                passed_at = $realtime;
                passed = 1;
            end
            begin
                while (!passed) begin
                    vsync_in = 1'b1;
                    #1000;
                    vsync_in = 1'b0;
                    #1000;
                end
            end
        join
    endtask

    // Frame limit: the time between two passes. Each time, the stream starts 16 clk rises before
    // the window can open: tick_out rises at count 2^13 and open at the terminal count, 2^13 - 1
    // rises later, so the stream covers the decision edge without simulating a Vsync every 2 us
    // through the whole interval.
    task automatic frame_limit(output real hz);
        realtime first, second;
        wake();
        @(posedge tick_out);
        repeat ((1 << 13) - 1 - 16) @(posedge clk);
        stream_until_pass(first);
        @(posedge tick_out);
        repeat ((1 << 13) - 1 - 16) @(posedge clk);
        stream_until_pass(second);
        hz = 1.0 / ((second - first) * 1e-9);
    endtask

    initial begin
        real period, tick, hz;
        int lo, hi, mid, code;
        if (!$value$plusargs("vdd=%f", corner_vdd) || !$value$plusargs("temp=%f", corner_temp)
            || !$value$plusargs("film=%f", corner_film) || !$value$plusargs("mim=%d", corner_mim))
            $fatal(1, "trim_search_tb: +vdd, +temp, +film and +mim (the corner's point) are needed");
        // the chip's power-on reset: one pulse from on, whose edge resets every flop
        #1;
        por_n = 1'b0;
        #1;
        por_n = 1'b1;

        // the model at the corner's own point
        model.set_point(corner_vdd, corner_temp, corner_film, corner_mim);
        foreach (trim_codes[k]) begin
            trim = trim_codes[k];
            settled_period(period);
            $display("agree %0d %.9e", trim, period);
            $fflush();
        end
        for (int c = 0; c < 64; c++) begin
            trim = c[5:0];
            settled_period(period);
            $display("code %0d %.9e", c, period);
        end
        $fflush();

        // the production trim search at each grid point, then the limit over the ranges
        for (int f = 0; f < 3; f++)
            for (int m = 0; m < 3; m++) begin
                model.set_point(1.8, 27.0, films[f], m);
                // the lowest code whose limit read is not above the target; the limit falls
                // as the code rises
                lo = 0;
                hi = 63;
                trim = 6'd63;
                tick_period(tick);
                if (1.0 / tick > TARGET_HZ) begin
                    code = 63;  // out of range: even code 63 reads above the target
                end else begin
                    while (lo < hi) begin
                        mid = (lo + hi) / 2;
                        trim = mid[5:0];
                        tick_period(tick);
                        if (1.0 / tick <= TARGET_HZ) hi = mid;
                        else lo = mid + 1;
                    end
                    code = lo;
                end
                trim = code[5:0];
                tick_period(tick);
                $display("grid %.3f %s %0d %.9e", films[f], mim_names[m], code, tick);
                $fflush();
                foreach (supplies[v])
                    foreach (temps[t]) begin
                        model.set_point(supplies[v], temps[t], films[f], m);
                        frame_limit(hz);
                        $display("limit %.3f %s %.2f %.1f %.6f", films[f], mim_names[m], supplies[v],
                                 temps[t], hz);
                        $fflush();
                    end
            end
        $display("done");
        $finish;
    end

endmodule
