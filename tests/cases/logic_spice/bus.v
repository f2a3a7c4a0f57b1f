/* Two bits of a bus split into one port a bit, as splitnets -ports writes them */

module bus(\trim[0] , \trim[1] , \code[0] , \code[1] );
  input \trim[0] ;
  wire \trim[0] ;
  input \trim[1] ;
  wire \trim[1] ;
  output \code[0] ;
  wire \code[0] ;
  output \code[1] ;
  wire \code[1] ;
  sky130_fd_sc_hd__buf_2 _0_ (
    .A(\trim[0] ),
    .X(\code[0] )
  );
  sky130_fd_sc_hd__buf_2 _1_ (
    .A(\trim[1] ),
    .X(\code[1] )
  );
endmodule
