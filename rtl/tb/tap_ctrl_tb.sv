`timescale 1ns / 1ps

// offset of one quasi-floating gate from vbg
module gate_model #(
  parameter real TAU_NS = 300.0,
  parameter real START = 0.0
) (
  input logic settle,
  input logic range
);

  localparam real SWING = 0.075;

  real offset = START;
  realtime updated = 0.0;
  bit resetting = 1'b0;

  function automatic void advance();
    if (resetting) offset = offset * $exp((updated - $realtime) / TAU_NS);
    updated = $realtime;
  endfunction

  function automatic real offset_mv();
    advance();
    return offset * 1e3;
  endfunction

  always @(settle) begin
    advance();
    resetting = settle === 1'b1;
  end

  // the switched half of the input capacitor changes plate, which steps the gate by up to its full swing
  always @(range) begin
    advance();
    offset += range === 1'b1 ? SWING : -SWING;
  end

endmodule

module tap_ctrl_tb;

  localparam real PERIOD = 6.4;
  localparam real STARTUP_SETTLE = 2300.0;
  localparam real STARTUP_LATEST = 2340.0;
  localparam real SWITCH_SETTLE = 2000.0;
  localparam real GUARD = 204.8;
  localparam real TAKEN = 0.001;
  localparam real GATE_LIMIT_MV = 2.0;
  localparam real VDD_MAX = 1.32;
  localparam int SEQUENCE_WAIT = 2000;
  localparam int STEADY_WAIT = 2000;
  localparam int DISABLED_WAIT = 300;
  localparam real PULSE = 4.5;
  localparam real CLOCK_STOP = 1000.0;
  localparam int CYCLE_LIMIT = 200000;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic range_req;
  logic range;
  logic settle;
  logic hold;

  tap_ctrl dut (.*);

  // gates at both ends of the reset time constant, started a full supply below and above vbg
  gate_model #(.TAU_NS(100.0), .START(-VDD_MAX)) fast_low (.settle, .range);
  gate_model #(.TAU_NS(100.0), .START(VDD_MAX)) fast_high (.settle, .range);
  gate_model #(.TAU_NS(300.0), .START(-VDD_MAX)) slow_low (.settle, .range);
  gate_model #(.TAU_NS(300.0), .START(VDD_MAX)) slow_high (.settle, .range);

  int failures = 0;
  int cycles = 0;
  int range_moves = 0;
  int output_moves = 0;

  // a stopped clock rests low
  bit clock_running = 1'b1;

  always #(PERIOD / 2) if (clock_running || clk) clk = ~clk;

  // states that took a disable across a clock edge, and states that took a low pulse between two edges
  string state_names[6] = '{"STARTUP", "GUARD", "IDLE", "FREEZE", "LEAD", "SETTLE"};
  bit [5:0] fell_in = '0;
  bit [5:0] pulsed_in = '0;

  function automatic int state_index();
    foreach (state_names[i]) if (dut.state.name() == state_names[i]) return i;
    $fatal(1, "state %0d has no name", dut.state);
  endfunction

  always @(posedge clk) begin
    cycles++;
    if (cycles >= CYCLE_LIMIT) $fatal(1, "stopped at the cycle limit of %0d cycles", CYCLE_LIMIT);
  end

  task automatic fail(string what);
    failures++;
    $display("fail at %0.1f ns: %s", $realtime, what);
  endtask

  // durations are differences of real times in ns, so one that equals its limit can come out a few fs short
  function automatic bit shorter(real duration, real limit);
    return duration < limit - 0.0005;
  endfunction

  task automatic check_gate(string name, real offset_mv, string signal);
    if (offset_mv > GATE_LIMIT_MV || offset_mv < -GATE_LIMIT_MV)
      fail($sformatf("gate %s is %0.3f mV from vbg when %s falls", name, offset_mv, signal));
  endtask

  task automatic check_gates(string signal);
    check_gate("fast_low", fast_low.offset_mv(), signal);
    check_gate("fast_high", fast_high.offset_mv(), signal);
    check_gate("slow_low", slow_low.offset_mv(), signal);
    check_gate("slow_high", slow_high.offset_mv(), signal);
  endtask

  // edge times
  realtime started;
  string start_cause;
  realtime settle_rose;
  realtime settle_fell;
  realtime range_switched;
  realtime hold_fell;
  realtime request_moved;
  bit starting = 1'b0;

  always @(posedge rst_n) begin
    started = $realtime;
    start_cause = "reset release";
    starting = 1'b1;
  end

  always @(posedge enable) begin
    started = $realtime;
    start_cause = "enable";
    starting = 1'b1;
  end

  // a low enable raises settle and hold at once, with or without the clock
  int fell_at_cycle;
  int fell_in_state = -1;
  bit disabled_since_check = 1'b0;

  always @(negedge enable) begin
    fell_at_cycle = cycles;
    fell_in_state = state_index();
    disabled_since_check = 1'b1;
    #(TAKEN);
    if (settle !== 1'b1 || hold !== 1'b1)
      fail($sformatf("settle %b hold %b %0.3f ns after enable fell", settle, hold, TAKEN));
  end

  always @(posedge enable)
    if (fell_in_state >= 0) begin
      if (cycles == fell_at_cycle) pulsed_in[fell_in_state] = 1'b1;
      else fell_in[fell_in_state] = 1'b1;
    end

  always @(negedge settle or negedge hold)
    if (enable === 1'b0) fail("settle or hold fell while enable was low");

  always @(range)
    if (enable === 1'b0) fail("range moved while enable was low");

  always @(posedge settle) settle_rose = $realtime;
  always @(negedge settle) settle_fell = $realtime;
  always @(range) range_switched = $realtime;
  always @(negedge hold) hold_fell = $realtime;
  always @(range_req) request_moved = $realtime;

  // outputs move on the rising clock edge, so their order is judged half a cycle later
  bit watching = 1'b0;
  logic last_range;
  logic last_settle;
  logic last_hold;

  always @(negedge clk) begin
    if (watching) begin
      if ({range, settle, hold} !== {last_range, last_settle, last_hold}) output_moves++;

      if (range !== last_range) begin
        range_moves++;
        if (!(last_settle && last_hold && settle && hold)) fail("range moved while settle or hold was low");
      end

      // both rise at once when the tap is disabled
      if (settle && !last_settle && !last_hold && !disabled_since_check) fail("settle rose while hold was low");

      if (!settle && last_settle) begin
        if (starting) begin
          if (shorter(settle_fell - started, STARTUP_SETTLE) || settle_fell - started > STARTUP_LATEST)
            fail($sformatf("settle held %0.1f ns after %s", settle_fell - started, start_cause));
          starting = 1'b0;
        end else if (range_switched < settle_rose) begin
          fail("settle pulse without a range switch");
        end else if (shorter(settle_fell - range_switched, SWITCH_SETTLE)) begin
          fail($sformatf("settle held %0.1f ns after the range switch", settle_fell - range_switched));
        end
        check_gates("settle");
      end

      if (!hold && last_hold) begin
        if (settle || last_settle) fail("hold fell while settle was high");
        else if (shorter(hold_fell - settle_fell, GUARD))
          fail($sformatf("hold fell %0.1f ns after settle", hold_fell - settle_fell));

        // a request past its synchroniser starts the next sequence with hold kept high
        else if (range_req !== range && hold_fell - request_moved > 3 * PERIOD)
          fail("hold fell with a range request waiting");
        check_gates("hold");
      end
    end else if (rst_n === 1'b1) begin
      watching = 1'b1;
      if (settle !== 1'b1 || hold !== 1'b1 || range !== 1'b0) fail("outputs not at their reset levels at release");
    end

    {last_range, last_settle, last_hold} = {range, settle, hold};
    disabled_since_check = 1'b0;
  end

  task automatic after(int count, real offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic wait_settle(logic level);
    for (int waited = 0; settle !== level && waited < SEQUENCE_WAIT; waited++) @(posedge clk);
    if (settle !== level) fail($sformatf("settle never went to %b", level));
  endtask

  task automatic wait_hold(logic level);
    for (int waited = 0; hold !== level && waited < SEQUENCE_WAIT; waited++) @(posedge clk);
    if (hold !== level) fail($sformatf("hold never went to %b", level));
  endtask

  // enable low across the given number of clock edges
  task automatic disable_for(int edges);
    enable = 1'b0;
    after(edges, 1.1);
    enable = 1'b1;
  endtask

  // enable low between two clock edges
  task automatic pulse(real offset);
    @(posedge clk);
    #(offset);
    enable = 1'b0;
    #(PULSE);
    enable = 1'b1;
  endtask

  // stopped low
  task automatic stop_clock();
    clock_running = 1'b0;
    if (clk === 1'b1) @(negedge clk);
  endtask

  // the start-up is timed from the restart when enable rose while the clock was stopped
  task automatic start_clock();
    clock_running = 1'b1;
    if (starting && enable === 1'b1) begin
      started = $realtime;
      start_cause = "clock restart";
    end
  endtask

  // range and move count at the start of a scenario, the request toggled if asked
  logic start_range;
  int start_moves;

  task automatic begin_scenario(logic toggle);
    start_range = range;
    start_moves = range_moves;
    if (toggle) range_req = ~range_req;
  endtask

  // wait out the sequences, then hold the request steady
  task automatic finish_scenario(string scenario, int most_moves);
    int moves;
    int steady_moves;

    after(SEQUENCE_WAIT, 0.0);
    moves = range_moves - start_moves;
    if (range !== range_req || settle !== 1'b0 || hold !== 1'b0)
      fail($sformatf("%s ends with range %b settle %b hold %b for request %b", scenario, range, settle, hold,
                     range_req));
    if (moves > most_moves || moves % 2 != (range_req !== start_range))
      fail($sformatf("%s moved range %0d times", scenario, moves));

    steady_moves = output_moves;
    after(STEADY_WAIT, 0.0);
    if (output_moves != steady_moves) fail($sformatf("%s: outputs moved with the request steady", scenario));
  endtask

  initial begin
    enable = 1'b1;
    range_req = 1'b0;
    #1.3 rst_n = 1'b0;
    #100.4 rst_n = 1'b1;

    // request during the start-up settle
    start_range = 1'b0;
    start_moves = range_moves;
    after(150, 2.71);
    range_req = 1'b1;
    finish_scenario("request during start-up", 1);

    // one change
    begin_scenario(1'b0);
    after(7, 1.93);
    range_req = 1'b0;
    finish_scenario("single change", 1);

    // change while settle is held
    begin_scenario(1'b0);
    after(3, 4.17);
    range_req = 1'b1;
    wait_settle(1'b1);
    after(180, 0.77);
    range_req = 1'b0;
    finish_scenario("change while settle is held", 2);

    // toggled back before the switch
    begin_scenario(1'b0);
    after(11, 5.09);
    range_req = 1'b1;
    wait_hold(1'b1);
    after(1, 2.33);
    range_req = 1'b0;
    finish_scenario("request toggled back before the switch", 2);

    // toggled back while settle is held
    begin_scenario(1'b0);
    after(5, 3.47);
    range_req = 1'b1;
    wait_settle(1'b1);
    after(100, 3.61);
    range_req = 1'b0;
    after(90, 1.19);
    range_req = 1'b1;
    finish_scenario("request toggled back while settle is held", 1);

    // change in the guard time
    begin_scenario(1'b0);
    after(9, 0.29);
    range_req = 1'b0;
    wait_settle(1'b1);
    wait_settle(1'b0);
    after(12, 0.53);
    range_req = 1'b1;
    finish_scenario("change in the guard time", 2);

    // disabled while idle
    begin_scenario(1'b0);
    after(7, 2.1);
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled while idle", 0);

    begin_scenario(1'b0);
    after(13, 4.9);
    disable_for(1);
    finish_scenario("brief disable while idle", 0);

    // disabled during the start-up after enable
    begin_scenario(1'b0);
    disable_for(20);
    after(150, 0.6);
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled during the start-up", 0);

    begin_scenario(1'b0);
    disable_for(20);
    after(150, 2.2);
    disable_for(1);
    finish_scenario("brief disable during the start-up", 0);

    // disabled in the guard time
    begin_scenario(1'b1);
    wait_settle(1'b1);
    wait_settle(1'b0);
    after(10, 1.4);
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled in the guard time", 1);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    wait_settle(1'b0);
    after(17, 3.8);
    disable_for(1);
    finish_scenario("brief disable in the guard time", 1);

    // disabled between hold and settle, the request kept for after the start-up
    begin_scenario(1'b1);
    wait_hold(1'b1);
    #1.9;
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled before settle", 1);

    begin_scenario(1'b1);
    wait_hold(1'b1);
    #1.9;
    disable_for(1);
    finish_scenario("brief disable before settle", 1);

    // disabled on the edge that would move the range
    begin_scenario(1'b1);
    wait_settle(1'b1);
    #0.7;
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled before the range moves", 1);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    #0.7;
    disable_for(1);
    finish_scenario("brief disable before the range moves", 1);

    // disabled after the range has moved
    begin_scenario(1'b1);
    wait_settle(1'b1);
    after(100, 3.3);
    disable_for(DISABLED_WAIT);
    finish_scenario("disabled after the range moves", 1);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    after(200, 5.2);
    disable_for(1);
    finish_scenario("brief disable after the range moves", 1);

    // requests while disabled
    begin_scenario(1'b0);
    enable = 1'b0;
    after(50, 1.2);
    range_req = ~range_req;
    after(200, 2.6);
    enable = 1'b1;
    finish_scenario("request while disabled", 1);

    begin_scenario(1'b0);
    enable = 1'b0;
    after(50, 4.4);
    range_req = ~range_req;
    after(100, 0.9);
    range_req = ~range_req;
    after(100, 3.1);
    enable = 1'b1;
    finish_scenario("request withdrawn while disabled", 0);

    // request during the start-up after enable
    begin_scenario(1'b0);
    disable_for(50);
    after(150, 2.9);
    range_req = ~range_req;
    finish_scenario("request during the start-up after enable", 1);

    // low pulses between two clock edges
    begin_scenario(1'b0);
    after(11, 0.0);
    pulse(1.3);
    finish_scenario("pulse while idle", 0);

    begin_scenario(1'b0);
    disable_for(20);
    after(170, 0.0);
    pulse(0.9);
    finish_scenario("pulse during the start-up", 0);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    wait_settle(1'b0);
    after(14, 0.0);
    pulse(1.7);
    finish_scenario("pulse in the guard time", 1);

    begin_scenario(1'b1);
    wait_hold(1'b1);
    pulse(0.4);
    finish_scenario("pulse before settle", 1);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    pulse(1.5);
    finish_scenario("pulse before the range moves", 1);

    begin_scenario(1'b1);
    wait_settle(1'b1);
    after(150, 0.0);
    pulse(1.1);
    finish_scenario("pulse after the range moves", 1);

    // disabled and enabled again with the clock stopped
    begin_scenario(1'b0);
    after(9, 0.0);
    stop_clock();
    #(CLOCK_STOP / 4) enable = 1'b0;
    #(CLOCK_STOP / 2) enable = 1'b1;
    #(CLOCK_STOP / 4) start_clock();
    finish_scenario("disable with the clock stopped", 0);

    // disabled in the guard time with the clock stopped, enabled after it restarts
    begin_scenario(1'b1);
    wait_settle(1'b1);
    wait_settle(1'b0);
    after(6, 0.0);
    stop_clock();
    #(CLOCK_STOP / 2) enable = 1'b0;
    #(CLOCK_STOP / 2) start_clock();
    after(DISABLED_WAIT, 2.4);
    enable = 1'b1;
    finish_scenario("disable in the guard time with the clock stopped", 1);

    // every state met by a disable across a clock edge and by a pulse between two edges
    foreach (state_names[i]) begin
      if (!fell_in[i]) fail($sformatf("no disable across a clock edge taken in %s", state_names[i]));
      if (!pulsed_in[i]) fail($sformatf("no pulse between clock edges taken in %s", state_names[i]));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
