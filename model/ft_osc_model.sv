// ft_osc_model: timed real-number model of the oscillator core (ft_osc_core).
//
// Each half-period, one half-cell charges from its reset level through its timing resistor R
// (the charge switch's Ron plus the poly chain) towards vdda, while R1 loads the node into the
// integrator's virtual ground at vref. The node therefore rises towards
//     Vth = (R1 vdda + R vref) / (R + R1)    with    tau = C (R || R1).
// The integrator moves the comparators' threshold until vosc averages vref over a period, so the
// half-period h does not depend on the comparators: it solves
//     v_e t_b + Vth [ (h - t_b) - tau (exp(-(t_b - t_s)/tau) - exp(-(h - t_s)/tau)) ] = vref h
//     with v_e = Vth (1 - exp(-(h - t_s)/tau))
// where t_s is the time from the start of the half-period (the old cell's mux breaking) to the
// new ramp's origin, and t_b the break of the mux, during which vosc holds the old ramp's end v_e.
// The ramp's origin is read from two levels of the ramp. It moves with the part of the trim
// array that is switched in (its units reach vssa through their switches), x = S/S63 below:
//     t_s = t_s0 + (t_s63 - t_s0) (x + q x (x - 1)) + shift(dv, dT)
// with t_s0 and t_s63 the runs at codes 0 and 63 of each MIM corner at the corner's point, q the
// curvature through the single-bit runs, and the shift the code-32 runs at the nine points
// against the corner's point.
// The period is 2 h. In preset, vc is held at vpre and the half-period is the ramp's time to vpre
// plus the comparator and latch delay t_d.
//
// Every parameter comes from the block runs of the trim_model bench at one process corner
// (benches/trim_model.py writes the file PARAMS): the divider's alpha = vref/vdda and
// beta = vpre/vdda, the timing chain's resistance and the charge switch's Ron, R1 as a multiple
// of the timing chain, the ramp node's capacitance at each trim bit and MIM corner, and the fixed
// times t_s, t_b, t_d and the start-up time. A quantity that moves with supply and temperature is
// a quadratic in dv = vdd - 1.8 V and dT = temp - 27 C:  q = sum_ij c_ij dv^i dT^j, fitted
// through the runs at 1.7, 1.8, 1.9 V and -40, 27, 100 C. The film factor (res_high_po body sheet
// against the kit's nominal 325 Ohm/sq) is interpolated between the runs at 0.8, 1.0 and 1.2.
//
// Not modelled: the averaging loop's settling after the preset release (the period steps to its
// settled value), noise and mismatch.

`timescale 1ns / 1ps

module ft_osc_model #(
    parameter string PARAMS = "ft_osc_model.params"
) (
    input  logic       en_a,    // core on
    input  logic       preset,  // vc held at vpre
    input  logic [5:0] trim,    // one code for both half-cells
    output logic       clk
);

    // operating point; a bench changes it with set_point()
    real vdd = 1.8;     // V
    real temp = 27.0;   // C
    real film = 1.0;    // res_high_po body sheet against nominal
    int  mim = 1;       // MIM corner: 0 low, 1 nominal, 2 high

    // parameters read from PARAMS. The quadratics in supply and temperature share one table,
    // nine coefficients a quantity: coef[9 q + 3 i + j] multiplies dv^i dT^j.
    localparam int ALPHA = 0;    // vref/vdda, one quantity for each film run (0, 1, 2)
    localparam int BETA = 3;     // vpre/vdda, each film run
    localparam int RCHAIN = 6;   // timing chain, Ohm, each film run
    localparam int RON = 9;      // charge switch on-resistance, Ohm
    localparam int CPOINT = 10;  // ramp node capacitance against its value at the corner's point
    localparam int TS = 11;      // shift of the ramp's start from the corner's point, s
    localparam int TB = 12;      // break of the mux, s
    localparam int TD = 13;      // comparator and latch delay, s (preset only)
    localparam int QUANTITIES = 14;

    real coef[9 * QUANTITIES];
    real film_at[3];                 // film factors of the three divider and resistor runs
    real r1_ratio;                   // R1 over the timing chain (segment counts)
    real cap0[3];                    // [mim]: ramp node at code 0, F, at the corner's point
    real cap_bit[18];                // [6 mim + bit]: added by each trim bit, F
    real tstart;                     // en_a to the oscillator's start, s
    real ts0[3], ts63[3];            // [mim]: ramp start at codes 0 and 63, corner's point, s
    real ts_curve;                   // q, the ramp start's curvature against x
    real td_slope;                   // t_d against tau across the codes (preset)
    real cap_eps;                    // the array's departure from additive at code 63
    int  seen;

    // the half-period now in force, ns, and what it was solved for
    real half_ns;
    logic [5:0] last_trim = 'x;
    logic last_preset = 'x;
    real last_vdd = 0.0, last_temp = 0.0, last_film = 0.0;
    int last_mim = -1;

    function automatic real poly(input int q, input real dv, input real dt);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++)
                sum += coef[9 * q + 3 * i + j] * (dv ** i) * (dt ** j);
        return sum;
    endfunction

    // quadratic through the three film runs
    function automatic real film_poly(input int q, input real dv, input real dt);
        real f0, f1, f2, f;
        f0 = film_at[0]; f1 = film_at[1]; f2 = film_at[2]; f = film;
        return poly(q, dv, dt) * (f - f1) * (f - f2) / ((f0 - f1) * (f0 - f2))
             + poly(q + 1, dv, dt) * (f - f0) * (f - f2) / ((f1 - f0) * (f1 - f2))
             + poly(q + 2, dv, dt) * (f - f0) * (f - f1) / ((f2 - f0) * (f2 - f1));
    endfunction

    // S at a code: the sum of the single-bit capacitance steps of the bits that are on (MIM corner mim)
    function automatic real steps_on(input int code);
        real s;
        s = 0.0;
        for (int b = 0; b < 6; b++)
            if (code[b]) s += cap_bit[6 * mim + b];
        return s;
    endfunction

    // the switched part of the array at a code, x = S/S63
    function automatic real switched(input int code);
        return steps_on(code) / steps_on(63);
    endfunction

    // ramp start after the other cell's mux breaks, s
    function automatic real ramp_start(input int code, input real dv, input real dt);
        real x;
        x = switched(code);
        return ts0[mim] + (ts63[mim] - ts0[mim]) * (x + ts_curve * x * (x - 1.0)) + poly(TS, dv, dt);
    endfunction

    // Ramp node capacitance at a code. Each bit adds its step measured alone (S, the sum of the
    // steps of the bits that are on); the array is not quite additive, because a unit's floating
    // bottom plate couples to its neighbours' plates, which are grounded once their bits are on.
    // The departure grows with the part of the array that is on:
    //     C = C0 + S (1 + eps S / S63),    eps = (C(63) - C0) / S63 - 1.
    function automatic real cap(input int code, input real dv, input real dt);
        real s;
        s = steps_on(code);
        return (cap0[mim] + s * (1.0 + cap_eps * switched(code))) * poly(CPOINT, dv, dt);
    endfunction

    // settled half-period, s: the averaging condition solved by bisection
    function automatic real settled_half(input int code);
        real dv, dt, vref, r, r1, vth, tau, ts, tb, lo, hi, h, f, ve;
        dv = vdd - 1.8;
        dt = temp - 27.0;
        vref = film_poly(ALPHA, dv, dt) * vdd;
        r1 = r1_ratio * film_poly(RCHAIN, dv, dt);
        r = film_poly(RCHAIN, dv, dt) + poly(RON, dv, dt);
        vth = (r1 * vdd + r * vref) / (r + r1);
        tau = cap(code, dv, dt) * r * r1 / (r + r1);
        ts = ramp_start(code, dv, dt);
        tb = poly(TB, dv, dt);
        if (!(vref > 0.0 && vref < vth && tau > 0.0 && tb >= 0.0))
            $fatal(1, "ft_osc_model: no settled period at %0.3f V, %0.1f C, film %0.3f, code %0d",
                   vdd, temp, film, code);
        // lo: where the ramp's end reaches vref (the condition's minimum); hi: far beyond
        lo = ts + tau * $ln(vth / (vth - vref));
        if (lo < tb) lo = tb;
        hi = lo + 40.0 * tau;
        for (int k = 0; k < 100; k++) begin
            h = 0.5 * (lo + hi);
            ve = vth * (1.0 - $exp(-(h - ts) / tau));
            f = ve * tb + vth * ((h - tb) - tau * ($exp(-(tb - ts) / tau) - $exp(-(h - ts) / tau)))
                - vref * h;
            if (f > 0.0) hi = h;
            else lo = h;
        end
        return 0.5 * (lo + hi);
    endfunction

    // half-period in preset, s: the ramp's time to vpre, then the comparator and latch
    function automatic real preset_half(input int code);
        real dv, dt, vref, vpre, r, r1, vth, tau, tau32;
        dv = vdd - 1.8;
        dt = temp - 27.0;
        vref = film_poly(ALPHA, dv, dt) * vdd;
        vpre = film_poly(BETA, dv, dt) * vdd;
        r1 = r1_ratio * film_poly(RCHAIN, dv, dt);
        r = film_poly(RCHAIN, dv, dt) + poly(RON, dv, dt);
        vth = (r1 * vdd + r * vref) / (r + r1);
        tau = cap(code, dv, dt) * r * r1 / (r + r1);
        if (!(vpre < vth))
            $fatal(1, "ft_osc_model: vpre above the ramp's end at %0.3f V, %0.1f C", vdd, temp);
        tau32 = cap(32, dv, dt) * r * r1 / (r + r1);
        return ramp_start(code, dv, dt) + tau * $ln(vth / (vth - vpre))
               + poly(TD, dv, dt) + td_slope * (tau - tau32);
    endfunction

    // settled period at the operating point, s (for benches)
    function automatic real period(input int code);
        return 2.0 * settled_half(code);
    endfunction

    task automatic set_point(input real new_vdd, input real new_temp, input real new_film,
                             input int new_mim);
        vdd = new_vdd;
        temp = new_temp;
        film = new_film;
        mim = new_mim;
    endtask

    // parameter file: one "name value" a line; '#' starts a comment
    task automatic read_params();
        int fd, code, f, i, j, m, b;
        string line, name, path;
        real value;
        // +ft_osc_params=FILE names the file at run time, in place of PARAMS
        if (!$value$plusargs("ft_osc_params=%s", path)) path = PARAMS;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ft_osc_model: cannot open %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            code = $fgets(line, fd);
            if (code == 0 || line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "ft_osc_model: unreadable line in %s: %s", path, line);
            seen++;
            if ($sscanf(name, "alpha_f%1d_%1d%1d", f, i, j) == 3) coef[9 * (ALPHA + f) + 3 * i + j] = value;
            else if ($sscanf(name, "beta_f%1d_%1d%1d", f, i, j) == 3) coef[9 * (BETA + f) + 3 * i + j] = value;
            else if ($sscanf(name, "rchain_f%1d_%1d%1d", f, i, j) == 3) coef[9 * (RCHAIN + f) + 3 * i + j] = value;
            else if ($sscanf(name, "film_f%1d", f) == 1) film_at[f] = value;
            else if ($sscanf(name, "ron_%1d%1d", i, j) == 2) coef[9 * RON + 3 * i + j] = value;
            else if ($sscanf(name, "cappoint_%1d%1d", i, j) == 2) coef[9 * CPOINT + 3 * i + j] = value;
            else if ($sscanf(name, "ts_%1d%1d", i, j) == 2) coef[9 * TS + 3 * i + j] = value;
            else if ($sscanf(name, "tb_%1d%1d", i, j) == 2) coef[9 * TB + 3 * i + j] = value;
            else if ($sscanf(name, "td_%1d%1d", i, j) == 2) coef[9 * TD + 3 * i + j] = value;
            else if ($sscanf(name, "cap_m%1d_b%1d", m, b) == 2) cap_bit[6 * m + b] = value;
            else if ($sscanf(name, "cap_m%1d_0", m) == 1) cap0[m] = value;
            else if (name == "r1_ratio") r1_ratio = value;
            else if (name == "tstart") tstart = value;
            else if (name == "ts_curve") ts_curve = value;
            else if ($sscanf(name, "ts0_m%1d", m) == 1) ts0[m] = value;
            else if ($sscanf(name, "ts63_m%1d", m) == 1) ts63[m] = value;
            else if (name == "td_slope") td_slope = value;
            else if (name == "cap_eps") cap_eps = value;
            else begin
                seen--;
                $fatal(1, "ft_osc_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(fd);
        // 3 films x 3 quantities x 9 coefficients, 3 films, Ron, C point factor, three fixed
        // times (9 each), 3 x 7 capacitances, r1_ratio, tstart, td_slope, cap_eps, ts_curve,
        // 3 x 2 ramp starts
        if (seen != 81 + 3 + 9 + 9 + 27 + 21 + 5 + 6)
            $fatal(1, "ft_osc_model: %s holds %0d parameters, not %0d", path, seen,
                   81 + 3 + 9 + 9 + 27 + 21 + 5 + 6);
    endtask

    initial begin
        read_params();
        clk = 1'b0;
    end

    // The clock: low while off; from en_a, a start-up, then one edge a half-period. The
    // half-period is taken at each edge from the operating point, code and preset in force.
    // Turning off stops the clock at once, low, as the core's reset does.
    always begin : running
        wait (en_a === 1'b1);
        clk = 1'b0;
        #(tstart * 1e9);
        forever begin
            // solved again only when the code, the mode or the operating point has changed
            if (trim !== last_trim || preset !== last_preset || vdd != last_vdd || temp != last_temp
                || film != last_film || mim != last_mim) begin
                half_ns = 1e9 * (preset === 1'b1 ? preset_half(trim) : settled_half(trim));
                last_trim = trim;
                last_preset = preset;
                last_vdd = vdd;
                last_temp = temp;
                last_film = film;
                last_mim = mim;
            end
            #(half_ns);
            clk = ~clk;
        end
    end

    always @(en_a)
        if (en_a !== 1'b1) begin
            disable running;
            clk = 1'b0;
        end

endmodule
