`timescale 1ns/1ps

// one power-up: CLK and RSTN hold their idle values (x, z, 0, 1, or r for random among 0, 1, x
// and z, RSTN never 0) until the clock starts and reset is asserted
module seq_reset_case #(
  parameter logic [7:0] CLOCK_IDLE = "x",
  parameter int         CLOCK_START = 0,
  parameter logic [7:0] RESET_IDLE = "x",
  parameter int         RESET_AT = 5,
  parameter logic [7:0] INPUTS = "x",
  parameter int         RELEASE_AT = 93,
  parameter int         SECOND_RESET_AT = 165,
  parameter int         SEED = 1
) ();

  localparam int PERIOD = 20;
  localparam int HIGH = 10;
  localparam int INPUT_CHANGE = 15;
  localparam int SECOND_HOLD = 28;
  localparam int END = 300;
  localparam int SHOWN = 10;

  logic       CLK, RSTN, CE, WE;
  logic [5:0] A;
  logic [3:0] D;
  wire        PRE_N, WLEN, RDEN, WP, AWAKE;
  wire  [3:0] RA, CS, WD;

  seq dut (.*);

  int seed = SEED;
  int samples = 0;
  int unknown = 0;
  logic sampling = 1'b0;
  logic done = 1'b0;

  function automatic logic pick(logic [7:0] kind, logic allow_low = 1'b1);
    case (kind)
      "0": return 1'b0;
      "1": return 1'b1;
      "z": return 1'bz;
      "x": return 1'bx;
      default:
        case ($unsigned($random(seed)) % 4)
          0: return allow_low ? 1'b0 : 1'b1;
          1: return 1'b1;
          2: return 1'bx;
          default: return 1'bz;
        endcase
    endcase
  endfunction

  task automatic unknown_inputs();
    CE = pick(INPUTS);
    WE = pick(INPUTS);
    for (int bit_index = 0; bit_index < 6; bit_index++) A[bit_index] = pick(INPUTS);
    for (int bit_index = 0; bit_index < 4; bit_index++) D[bit_index] = pick(INPUTS);
  endtask

  task automatic known_inputs();
    CE = $random(seed);
    WE = $random(seed);
    A  = $random(seed);
    D  = $random(seed);
  endtask

  task automatic sample_bus(string name, logic [3:0] value);
    samples++;
    if ($isunknown(value)) begin
      unknown++;
      if (unknown <= SHOWN) $display("UNKNOWN %m %t %s = %b", $realtime, name, value);
    end
  endtask

  task automatic sample_bit(string name, logic value);
    samples++;
    if ($isunknown(value)) begin
      unknown++;
      if (unknown <= SHOWN) $display("UNKNOWN %m %t %s = %b", $realtime, name, value);
    end
  endtask

  // outputs are sampled halfway between the whole-nanosecond input events
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #0.5;
    while (!done) begin
      if (sampling) begin
        sample_bit("PRE_N", PRE_N);
        sample_bit("WLEN", WLEN);
        sample_bit("RDEN", RDEN);
        sample_bit("WP", WP);
        sample_bit("AWAKE", AWAKE);
        sample_bus("RA", RA);
        sample_bus("CS", CS);
        sample_bus("WD", WD);
      end
      #1;
    end
  end

  int phase;
  logic held;

  initial begin
    CLK  = 1'bx;
    RSTN = 1'bx;
    unknown_inputs();
    for (int now = 0; now < END; now++) begin
      phase = now % PERIOD;
      held = (now >= RESET_AT && now < RELEASE_AT)
          || (now >= SECOND_RESET_AT && now < SECOND_RESET_AT + SECOND_HOLD);

      if (now < CLOCK_START) CLK = pick(CLOCK_IDLE);
      else CLK = phase < HIGH;

      if (now < RESET_AT) RSTN = pick(RESET_IDLE, 1'b0);
      else RSTN = !held;
      if (now == RESET_AT) sampling = 1'b1;

      // inputs stay unknown until shortly before each release, and are known otherwise
      if (now < RELEASE_AT - 2) unknown_inputs();
      else if (now > SECOND_RESET_AT && now < SECOND_RESET_AT + SECOND_HOLD - 2) unknown_inputs();
      else if (now == RELEASE_AT - 2 || now == SECOND_RESET_AT + SECOND_HOLD - 2) known_inputs();
      else if (phase == INPUT_CHANGE) known_inputs();
      #1;
    end
    done = 1'b1;
  end

endmodule

module seq_reset_tb;

  // clock idle, clock start, RSTN idle, reset, inputs, release, second reset (in the high phase
  // for the even cases, the low phase for the odd ones)
  seq_reset_case #("x",  45, "x",  3, "x",  93, 165, 11) stopped_unknown ();
  seq_reset_case #("0",  0,  "x", 25, "r",  93, 173, 12) running_toggling ();
  seq_reset_case #("0",  50, "z",  7, "r", 113, 185, 13) stopped_low ();
  seq_reset_case #("1",  30, "x", 12, "z",  73, 196, 14) stopped_high ();
  seq_reset_case #("r",  40, "r", 31, "r",  93, 203, 15) all_toggling ();

  initial begin
    wait (stopped_unknown.done && running_toggling.done && stopped_low.done && stopped_high.done
          && all_toggling.done);
    $display("seq_reset samples=%0d unknown=%0d",
             stopped_unknown.samples + running_toggling.samples + stopped_low.samples
               + stopped_high.samples + all_toggling.samples,
             stopped_unknown.unknown + running_toggling.unknown + stopped_low.unknown
               + stopped_high.unknown + all_toggling.unknown);
    $finish;
  end

endmodule
