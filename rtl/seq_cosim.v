// one input and one output vector, because vlnggen reorders the ports of the top module
// d_cosim takes the nodes of each vector most significant bit first
//
//   in[13] CLK    in[12] RSTN   in[11] CE     in[10] WE
//   in[9:4] A[5:0]              in[3:0] D[3:0]
//
//   out[16] AWAKE
//   out[15] PRE_N  out[14] WLEN  out[13] RDEN  out[12] WP
//   out[11:8] RA[3:0]  out[7:4] CS[3:0]  out[3:0] WD[3:0]
module seq_cosim (
  input  [13:0] in,
  output [16:0] out
);

  seq sequencer (
    .CLK   (in[13]),
    .RSTN  (in[12]),
    .CE    (in[11]),
    .WE    (in[10]),
    .A     (in[9:4]),
    .D     (in[3:0]),
    .PRE_N (out[15]),
    .WLEN  (out[14]),
    .RDEN  (out[13]),
    .WP    (out[12]),
    .AWAKE (out[16]),
    .RA    (out[11:8]),
    .CS    (out[7:4]),
    .WD    (out[3:0])
  );

endmodule
