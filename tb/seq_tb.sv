`timescale 1ns/1ps

module seq_tb;

  localparam int TICKS = 20;
  localparam int RISE_TICK = 5;
  localparam int FALL_TICK = 15;
  localparam int RANDOM_CYCLES = 3000;
  localparam int SHOWN_FAILS = 20;

  logic       CLK = 1'b0;
  logic       RSTN;
  logic       CE;
  logic       WE;
  logic [5:0] A;
  logic [3:0] D;
  wire        PRE_N, WLEN, RDEN, WP, AWAKE;
  wire  [3:0] RA, CS, WD;

  seq dut (.*);

  int checks = 0;
  int fails = 0;
  int seed = 7321;

  // reference model
  logic       model_access, model_read, model_write, model_awake;
  logic [3:0] model_ra, model_cs, model_wd;

  task automatic model_reset();
    model_access = 1'b0;
    model_read   = 1'b0;
    model_write  = 1'b0;
    model_awake  = 1'b0;
    model_ra     = 4'd0;
    model_cs     = 4'd0;
    model_wd     = 4'd0;
  endtask

  task automatic model_rise();
    if (!RSTN) return;
    model_awake  = CE;
    model_access = CE;
    if (CE) begin
      model_read  = !WE;
      model_write = WE;
      model_ra    = A[5:2];
      for (int column = 0; column < 4; column++)
        model_cs[column] = (A[1:0] == column);
      model_wd = D;
    end
  endtask

  task automatic model_fall();
    model_access = 1'b0;
  endtask

  // checks
  task automatic check_bus(string name, logic [3:0] got, logic [3:0] expected);
    checks++;
    if (got !== expected) begin
      fails++;
      if (fails <= SHOWN_FAILS)
        $display("FAIL %t %s = %b, expected %b", $realtime, name, got, expected);
    end
  endtask

  task automatic check_bit(string name, logic got, logic expected);
    checks++;
    if (got !== expected) begin
      fails++;
      if (fails <= SHOWN_FAILS)
        $display("FAIL %t %s = %b, expected %b", $realtime, name, got, expected);
    end
  endtask

  task automatic check_outputs();
    check_bit("WLEN", WLEN, model_access);
    check_bit("PRE_N", PRE_N, model_access);
    check_bit("RDEN", RDEN, model_access & model_read);
    check_bit("WP", WP, model_access & model_write);
    check_bit("AWAKE", AWAKE, model_awake);
    check_bus("RA", RA, model_ra);
    check_bus("CS", CS, model_cs);
    check_bus("WD", WD, model_wd);
  endtask

  // strobes move only at a clock edge or as reset is asserted, and rise only at a rising edge
  realtime rise_time = -1.0, fall_time = -1.0, reset_time = -1.0;
  always @(posedge CLK) rise_time = $realtime;
  always @(negedge CLK) fall_time = $realtime;
  always @(negedge RSTN) reset_time = $realtime;

  task automatic check_edge(string name, logic level);
    checks++;
    if (level ? ($realtime != rise_time || CLK !== 1'b1)
              : ($realtime != fall_time && $realtime != reset_time)) begin
      fails++;
      if (fails <= SHOWN_FAILS)
        $display("FAIL %t %s moved to %b away from its edge", $realtime, name, level);
    end
  endtask

  always @(WLEN)  check_edge("WLEN", WLEN);
  always @(PRE_N) check_edge("PRE_N", PRE_N);
  always @(RDEN)  check_edge("RDEN", RDEN);
  always @(WP)    check_edge("WP", WP);

  // registers move only at a rising edge or as reset is asserted
  task automatic check_register(string name);
    checks++;
    if ($realtime != rise_time && $realtime != reset_time) begin
      fails++;
      if (fails <= SHOWN_FAILS) $display("FAIL %t %s moved away from a rising edge", $realtime, name);
    end
  endtask

  always @(AWAKE) check_register("AWAKE");
  always @(RA)    check_register("RA");
  always @(CS)    check_register("CS");
  always @(WD)    check_register("WD");

  // coverage, each counted as a check that fails if never reached
  int reads = 0, writes = 0, standby_entries = 0, wakes = 0;
  int reads_since_reset = 0, writes_since_reset = 0;
  int reset_parity[4];
  int toggle_run = 0, longest_toggle_run = 0;
  logic last_enable = 1'b0;
  localparam int STATES = 6;
  int resets[STATES];

  function automatic string state_name(int index);
    case (index)
      0: return "read, high phase";
      1: return "read, low phase";
      2: return "write, high phase";
      3: return "write, low phase";
      4: return "standby, high phase";
      default: return "standby, low phase";
    endcase
  endfunction

  task automatic require(string name, int count);
    checks++;
    if (count == 0) begin
      fails++;
      $display("FAIL coverage %s never reached", name);
    end
  endtask

  function automatic int state(int tick);
    int low = (tick < RISE_TICK || tick >= FALL_TICK);
    if (!model_awake) return 4 + low;
    if (model_write) return 2 + low;
    return low;
  endfunction

  // one clock cycle from the low phase before its rising edge, with reset asserted and released
  // at the given ticks (-1 for none)
  task automatic cycle(logic enable, logic write, logic [5:0] address, logic [3:0] data,
                       int assert_tick = -1, int release_tick = -1);
    logic was_awake = model_awake;
    CE = enable;
    WE = write;
    A  = address;
    D  = data;
    for (int tick = 0; tick < TICKS; tick++) begin
      if (tick == RISE_TICK) begin
        CLK = 1'b1;
        model_rise();
        if (RSTN && enable) begin
          if (write) begin
            writes++;
            writes_since_reset++;
          end else begin
            reads++;
            reads_since_reset++;
          end
          if (!was_awake) wakes++;
        end
        if (RSTN && !enable && was_awake) standby_entries++;
      end
      if (tick == FALL_TICK) begin
        CLK = 1'b0;
        model_fall();
      end
      if (tick == assert_tick) begin
        resets[state(tick)]++;
        reset_parity[reads_since_reset % 2]++;
        reset_parity[2 + writes_since_reset % 2]++;
        reads_since_reset = 0;
        writes_since_reset = 0;
        RSTN = 1'b0;
        model_reset();
      end
      if (tick == release_tick) RSTN = 1'b1;
      #0.5 check_outputs();
      #0.5;
    end
    if (enable != last_enable) toggle_run++;
    else toggle_run = 0;
    if (toggle_run > longest_toggle_run) longest_toggle_run = toggle_run;
    last_enable = enable;
  endtask

  task automatic idle(int count);
    repeat (count) cycle(1'b0, 1'b0, 6'd0, 4'd0);
  endtask

  task automatic write_word(logic [5:0] address, logic [3:0] data);
    cycle(1'b1, 1'b1, address, data);
  endtask

  task automatic read_word(logic [5:0] address);
    cycle(1'b1, 1'b0, address, 4'($random(seed)));
  endtask

  int draw, assert_tick, release_tick;
  logic enable;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    for (int index = 0; index < STATES; index++) resets[index] = 0;
    for (int index = 0; index < 4; index++) reset_parity[index] = 0;

    // power-on reset over two edges with CE high, so both accesses are refused
    RSTN = 1'b1;
    CE = 1'b0;
    WE = 1'b0;
    A  = 6'd0;
    D  = 4'd0;
    #1 RSTN = 1'b0;
    model_reset();
    #1 cycle(1'b1, 1'b1, 6'h3f, 4'hf);
    cycle(1'b1, 1'b0, 6'h15, 4'h5, -1, 2);
    idle(2);

    // writes and reads of every word
    for (int word = 0; word < 64; word++) write_word(6'(word), 4'(word ^ (word >> 2)));
    for (int word = 0; word < 64; word++) read_word(6'(word));

    // the orders of two accesses
    write_word(6'h05, 4'h5);
    read_word(6'h05);
    write_word(6'h05, 4'ha);
    read_word(6'h05);
    read_word(6'h2a);
    write_word(6'h00, 4'h5);
    write_word(6'h3c, 4'ha);
    read_word(6'h00);
    read_word(6'h3c);

    // standby entry and exit, with the clock running
    idle(4);
    read_word(6'h11);
    idle(1);
    write_word(6'h22, 4'h3);
    write_word(6'h23, 4'hc);
    idle(3);

    // CE toggling every cycle
    for (int step = 0; step < 32; step++) begin
      if (step % 2 == 0) cycle(1'b1, step[2], 6'($random(seed)), 4'($random(seed)));
      else cycle(1'b0, 1'b0, 6'($random(seed)), 4'($random(seed)));
    end

    // reset in every state, asserted early and late in each phase and released in either phase,
    // and in the second pass after one more read
    for (int odd = 0; odd < 2; odd++) begin
      for (int kind = 0; kind < 3; kind++) begin
        for (int tick = 1; tick < TICKS; tick += 3) begin
          if (tick == RISE_TICK || tick == FALL_TICK) continue;
          if (odd) read_word(6'h01);
          case (kind)
            0: cycle(1'b1, 1'b0, 6'($random(seed)), 4'($random(seed)), tick);
            1: cycle(1'b1, 1'b1, 6'($random(seed)), 4'($random(seed)), tick);
            2: begin
              write_word(6'h3f, 4'h9);
              cycle(1'b0, 1'b0, 6'($random(seed)), 4'($random(seed)), tick);
            end
          endcase
          cycle(1'b1, 1'b1, 6'h2d, 4'h6, -1, (tick % 2) ? 2 : 8);
          read_word(6'h2d);
        end
      end
    end

    // random traffic with occasional resets
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      draw = $unsigned($random(seed)) % 100;
      enable = ($random(seed) & 3) != 0;
      assert_tick = -1;
      release_tick = -1;
      if (!RSTN) release_tick = 1 + ($unsigned($random(seed)) % (TICKS - 1));
      else if (draw < 3) begin
        assert_tick = 1 + ($unsigned($random(seed)) % (TICKS - 1));
        if (assert_tick == RISE_TICK || assert_tick == FALL_TICK) assert_tick++;
      end
      if (release_tick == RISE_TICK || release_tick == FALL_TICK) release_tick++;
      cycle(enable, $random(seed), 6'($random(seed)), 4'($random(seed)), assert_tick, release_tick);
    end
    if (!RSTN) cycle(1'b0, 1'b0, 6'd0, 4'd0, -1, 2);
    idle(2);

    $display("reads %0d, writes %0d, standby entries %0d, wakes %0d, longest CE toggling run %0d",
             reads, writes, standby_entries, wakes, longest_toggle_run);
    for (int index = 0; index < STATES; index++)
      $display("reset asserted in %s: %0d", state_name(index), resets[index]);
    $display("resets after an even and odd count of reads %0d %0d, of writes %0d %0d",
             reset_parity[0], reset_parity[1], reset_parity[2], reset_parity[3]);
    require("reads", reads);
    require("writes", writes);
    require("standby entries", standby_entries);
    require("wakes", wakes);
    require("CE toggling every cycle", longest_toggle_run >= 31);
    for (int index = 0; index < STATES; index++)
      require({"reset in a ", state_name(index)}, resets[index]);
    require("reset after an even count of reads", reset_parity[0]);
    require("reset after an odd count of reads", reset_parity[1]);
    require("reset after an even count of writes", reset_parity[2]);
    require("reset after an odd count of writes", reset_parity[3]);

    $display("seq_tb checks=%0d fails=%0d", checks, fails);
    $finish;
  end

endmodule
