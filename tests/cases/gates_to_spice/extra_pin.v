/* two flops and two gates */

module pair(CLK, A, Y, Q);
  input CLK;
  wire CLK;
  input [2:1] A;
  wire [2:1] A;
  output Y;
  wire Y;
  output [1:0] Q;
  wire [1:0] Q;
  wire _0_;
  wire _1_;
  wire \state.next ;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(A[2]),
    .B(1'h1),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_1_),
    .Y(\state.next )
  );
  sky130_fd_sc_hd__dfxtp_1 _4_ (
    .RESET_B(CLK),
    .CLK(CLK),
    .D(\state.next ),
    .Q(Q[0])
  );
  sky130_fd_sc_hd__dfxbp_1 _5_ (
    .CLK(CLK),
    .D(A[1]),
    .Q(Q[1]),
    .Q_N()
  );
  assign _1_ = _0_;
  assign Y = _1_;
endmodule
