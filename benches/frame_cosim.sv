// Digital side of the frame bench in one co-simulated library: the Vsync source and checker
// around frame_logic; only clk, en_a and preset cross to ngspice
`timescale 1ns/1ps

module frame_cosim (
    input  wire [0:0]  sense,
    output wire [12:0] drive
);

    wire [10:0] stim_drive;
    wire vsync_out, en_a, preset;

    frame_stim stim (
        .sense({vsync_out, sense[0]}),
        .drive(stim_drive)
    );

    frame_logic dut (
        .clk(sense[0]),
        .en(stim_drive[1]),
        .pd(1'b0),
        .por_n(1'b1),
        .test_short(1'b1),
        .vsync_in(stim_drive[0]),
        .vsync_out(vsync_out),
        .tick_out(),
        .en_a(en_a),
        .preset(preset)
    );

    // finished, errors, vsync_out, vsync_in, preset, en_a
    assign drive = {stim_drive[10:2], vsync_out, stim_drive[0], preset, en_a};

endmodule
