/* small netlist of the conversion tests */

module seq(A, CLK, Q, RSTN, Y);
  input [1:0] A;
  wire [1:0] A;
  input CLK;
  input RSTN;
  output Q;
  output [1:0] Y;
  wire [1:0] Y;
  wire low;
  wire \state.d ;
  (* keep = 1 *)
  sg13g2_nand2b_1 _1_ (
    .Y(\state.d ),
    .B(A[1]),
    .A_N(A[0])
  );
  sg13g2_dfrbp_1 \state$_DFF_PN0_ (
    .RESET_B(RSTN),
    .D(\state.d ),
    .CLK(CLK),
    .Q(Q),
    .Q_N()
  );
  sg13g2_inv_1 _2_ (.A(Q), .Y(Y[1]));
  sg13g2_tielo _3_ (.L_LO(low));
  sg13g2_fill_2 FILLER_0_1 ();
  assign Y[0] = low;
endmodule
