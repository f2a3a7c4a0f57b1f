// frame_logic for the fuse read bench, with pd, por_n and vsync_in at their running levels
`timescale 1ns/1ps

module fuse_cosim (
    input  wire [15:0] sense,
    output wire [8:0] drive
);

    frame_logic dut (
        .clk(sense[0]),
        .en(sense[1]),
        .pd(1'b0),
        .por_n(1'b1),
        .test_short(sense[2]),
        .vsync_in(1'b0),
        .trim(sense[8:3]),
        .fuse_q(sense[14:9]),
        .lock_q(sense[15]),
        .vsync_out(),
        .tick_out(drive[0]),
        .en_a(),
        .preset(),
        .fuse_rd(drive[1]),
        .code(drive[7:2]),
        .locked(drive[8])
    );

endmodule
