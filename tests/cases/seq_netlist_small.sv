module seq (
  input  logic       CLK,
  input  logic       RSTN,
  input  logic [1:0] A,
  output logic       Q,
  output logic [1:0] Y
);
endmodule
