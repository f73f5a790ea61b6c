// Small netlist for the place-and-route checks (tests/test_pnr.py).
module small (A, X);
  input A;
  output [1:0] X;
  wire n, nn;
  wp_st_bufdual_1 u1 (.A(A), .X(n), .XN(nn));
  wp_st_buf_1 u2 (.A(n), .X(X[0]));
  wp_st_buf_1 u3 (.A(nn), .X(X[1]));
endmodule
