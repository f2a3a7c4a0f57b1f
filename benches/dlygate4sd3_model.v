// Delay model of the kit delay cell for Icarus: 0.3 ns a cell, as in the kit netlist at tt
`timescale 1ns/1ps

module sky130_fd_sc_hd__dlygate4sd3_1 (
    output X,
    input  A
);

    assign #0.3 X = A;

endmodule
