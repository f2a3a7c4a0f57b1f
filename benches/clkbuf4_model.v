// Delay model of the kit clock buffer for simulation in Verilog: 0.2 ns, an estimate
`timescale 1ns/1ps

module sky130_fd_sc_hd__clkbuf_4 (
    output X,
    input  A
);

    assign #0.2 X = A;

endmodule
