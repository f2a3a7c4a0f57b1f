// Delay model of the kit delay cell for simulation in Verilog: 0.3 ns a cell, near the 0.36 ns measured on its transistors at tt
`timescale 1ns/1ps

module sky130_fd_sc_hd__dlygate4sd3_1 (
    output X,
    input  A
);

    assign #0.3 X = A;

endmodule
