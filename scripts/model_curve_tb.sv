// model_curve_tb: the oscillator model's settled period at every trim code, for the datasheet's
// period-against-code curve (scripts/datasheet_plots.py compiles and runs it in Icarus).
//
// The model (model/ft_osc_model.sv) reads the parameters that the trim_model bench fitted at one
// corner (+ft_osc_params=FILE, read by the model itself) and is put at the operating point given
// as +vdd, +temp, +film and +mim; its own period(code) solves the averaging condition, so no
// equation of the model is copied here. The core stays off (en_a low): only the function is
// called, no clock runs. Prints
//   curve CODE PERIOD_S     for codes 0 to 63
//   done

`timescale 1ns / 1ps

module model_curve_tb;

    logic clk;

    ft_osc_model model (
        .en_a(1'b0), .preset(1'b0), .trim(6'd0), .clk(clk)
    );

    real vdd, temp, film;
    int mim;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("temp=%f", temp)
            || !$value$plusargs("film=%f", film) || !$value$plusargs("mim=%d", mim))
            $fatal(1, "model_curve_tb: +vdd, +temp, +film and +mim (the operating point) are needed");
        // the model reads its parameters in its own initial block, at time 0
        #1;
        model.set_point(vdd, temp, film, mim);
        for (int code = 0; code < 64; code++)
            $display("curve %0d %.9e", code, model.period(code));
        $display("done");
        $finish(0);
    end

endmodule
