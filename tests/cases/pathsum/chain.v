// Three keel_hv cells in a row, for the path-sum tests (tests/test_pathsum.py).
module chain (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2;
  keel_hv_inv_1 u1 (.A(a), .Y(n1));
  keel_hv_nand3_1 u2 (.A(n1), .B(b), .C(c), .Y(n2));
  keel_hv_buf_1 u3 (.A(n2), .X(y));
endmodule
