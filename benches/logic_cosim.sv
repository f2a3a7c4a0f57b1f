// frame_logic alone, for benches that co-simulate it with the oscillator core
`timescale 1ns/1ps

module logic_cosim (
    input  wire [18:0] sense,
    output wire [11:0] drive
);

    frame_logic dut (
        .clk(sense[0]),
        .en(sense[1]),
        .pd(sense[2]),
        .por_n(sense[3]),
        .test_short(sense[4]),
        .vsync_in(sense[5]),
        .trim(sense[11:6]),
        .fuse_q(sense[17:12]),
        .lock_q(sense[18]),
        .vsync_out(drive[0]),
        .tick_out(drive[1]),
        .en_a(drive[2]),
        .preset(drive[3]),
        .fuse_rd(drive[4]),
        .code(drive[10:5]),
        .locked(drive[11])
    );

endmodule
