module seq (
  input  logic       CLK,
  input  logic       RSTN,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic       PRE_N,
  output logic       WLEN,
  output logic       RDEN,
  output logic       WP,
  output logic       AWAKE,
  output logic [3:0] RA,
  output logic [3:0] CS,
  output logic [3:0] WD
);

  // each strobe is the XOR of a rising-edge toggle flop and its falling-edge copy, so only one
  // XOR input moves at a time and the strobe rises a gate after the address registers settle.
  // A reset clears a toggle and its copy together; on the routed cells that left no pulse on a
  // strobe (tb/seq_reset_glitch.sp)
  logic access_rise, access_fall;
  logic read_rise, read_fall;
  logic write_rise, write_fall;

  // address, column select and data
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      RA <= 4'b0000;
      CS <= 4'b0000;
      WD <= 4'b0000;
    end else if (CE) begin
      RA <= A[5:2];
      CS <= 4'b0001 << A[1:0];
      WD <= D;
    end
  end

  // array ground: the footer is on from the first edge with CE high to the first edge with CE low
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) AWAKE <= 1'b0;
    else       AWAKE <= CE;
  end

  // access toggles
  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      access_rise <= 1'b0;
      read_rise   <= 1'b0;
      write_rise  <= 1'b0;
    end else if (CE) begin
      access_rise <= !access_rise;
      read_rise   <= read_rise ^ !WE;
      write_rise  <= write_rise ^ WE;
    end
  end

  // falling-edge copies
  always_ff @(negedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      access_fall <= 1'b0;
      read_fall   <= 1'b0;
      write_fall  <= 1'b0;
    end else begin
      access_fall <= access_rise;
      read_fall   <= read_rise;
      write_fall  <= write_rise;
    end
  end

  // strobes
  assign WLEN  = access_rise ^ access_fall;
  assign PRE_N = access_rise ^ access_fall;
  assign RDEN  = read_rise ^ read_fall;
  assign WP    = write_rise ^ write_fall;

endmodule
