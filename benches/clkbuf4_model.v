// Delay model of the kit clock buffer for Icarus: 0.2 ns, as in the kit netlist at tt
`timescale 1ns/1ps

module sky130_fd_sc_hd__clkbuf_4 (
    output X,
    input  A
);

    assign #0.2 X = A;

endmodule
