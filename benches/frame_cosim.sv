// Digital side of the frame bench in one co-simulated library: the Vsync source and checker
// around frame_logic; clk, the fuse reads and the trim pins come from ngspice, and en_a, preset,
// the read strobe and the applied code go back
`timescale 1ns/1ps

module frame_cosim (
    input  wire [13:0] sense,
    output wire [20:0] drive
);

    wire [10:0] stim_drive;
    wire vsync_out, en_a, preset, fuse_rd, locked;
    wire [5:0] code;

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
        .trim(sense[6:1]),
        .fuse_q(sense[12:7]),
        .lock_q(sense[13]),
        .vsync_out(vsync_out),
        .tick_out(),
        .en_a(en_a),
        .preset(preset),
        .fuse_rd(fuse_rd),
        .code(code),
        .locked(locked)
    );

    // locked, code, fuse_rd, finished, errors, vsync_out, vsync_in, preset, en_a
    assign drive = {locked, code, fuse_rd, stim_drive[10:2], vsync_out, stim_drive[0], preset, en_a};

endmodule
