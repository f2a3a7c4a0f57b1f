`timescale 1ns/1ps

// frame_logic with its buses whole, for the Icarus benches: the RTL and the routed netlist keep
// buses, Yosys' netlist has one port a bit (SPLIT_PORTS)
module frame_logic_bus (
    input  wire clk,
    input  wire en,
    input  wire pd,
    input  wire por_n,
    input  wire test_short,
    input  wire vsync_in,
    input  wire [5:0] trim,
    input  wire [5:0] fuse_q,
    input  wire lock_q,
    output wire vsync_out,
    output wire tick_out,
    output wire en_a,
    output wire preset,
    output wire fuse_rd,
    output wire [5:0] code,
    output wire locked
);

`ifdef SPLIT_PORTS
    frame_logic core (
        .clk(clk),
        .en(en),
        .pd(pd),
        .por_n(por_n),
        .test_short(test_short),
        .vsync_in(vsync_in),
        .\trim[0] (trim[0]),
        .\trim[1] (trim[1]),
        .\trim[2] (trim[2]),
        .\trim[3] (trim[3]),
        .\trim[4] (trim[4]),
        .\trim[5] (trim[5]),
        .\fuse_q[0] (fuse_q[0]),
        .\fuse_q[1] (fuse_q[1]),
        .\fuse_q[2] (fuse_q[2]),
        .\fuse_q[3] (fuse_q[3]),
        .\fuse_q[4] (fuse_q[4]),
        .\fuse_q[5] (fuse_q[5]),
        .lock_q(lock_q),
        .vsync_out(vsync_out),
        .tick_out(tick_out),
        .en_a(en_a),
        .preset(preset),
        .fuse_rd(fuse_rd),
        .\code[0] (code[0]),
        .\code[1] (code[1]),
        .\code[2] (code[2]),
        .\code[3] (code[3]),
        .\code[4] (code[4]),
        .\code[5] (code[5]),
        .locked(locked)
    );
`else
    frame_logic core (.*);
`endif

endmodule
