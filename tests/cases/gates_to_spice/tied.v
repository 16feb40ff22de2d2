module tied(A, Y);
  input A;
  wire A;
  output [1:0] Y;
  wire [1:0] Y;
  wire _0_;
  wire [1:0] t;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A),
    .B(t[1]),
    .Y(Y[0])
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(t[0]),
    .B(A),
    .Y(Y[1])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(A),
    .Y(_0_)
  );
  assign t = { _0_, 1'b0 };
endmodule
