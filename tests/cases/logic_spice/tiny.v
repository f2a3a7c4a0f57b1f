/* Five kit cells in the form that write_verilog -noattr gives */

module tiny(clk, reset_n, d, q, y);
  input clk;
  wire clk;
  input reset_n;
  wire reset_n;
  input d;
  wire d;
  output q;
  wire q;
  output y;
  wire y;
  wire \state[0] ;
  wire \tap[1] ;
  wire low;
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (
    .CLK(clk),
    .D(\tap[1] ),
    .Q(\state[0] ),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__nor2_1 _1_ (
    .B(low),
    .A(d),
    .Y(y)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .LO(low)
  );
  sky130_fd_sc_hd__dlygate4sd3_1 \chain[0].stage  (
    .A(d),
    .X(\tap[1] )
  );
  sky130_fd_sc_hd__buf_2 _3_ (
    .X(q),
    .A(\state[0] )
  );
endmodule
