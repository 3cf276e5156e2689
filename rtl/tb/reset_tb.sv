`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 6.4;
  localparam int PRINT_LIMIT = 8;
  localparam int CYCLE_LIMIT = 8000;

  logic clk = 1'b0;
  logic rst_n;
  logic enable;
  logic range_req;
  logic range;
  logic settle;
  logic hold;

  tap_ctrl dut (.*);

  int unknown_outputs = 0;
  int cycles = 0;
  bit asserted = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    cycles++;
    if (cycles >= CYCLE_LIMIT) $fatal(1, "stopped at the cycle limit of %0d cycles", CYCLE_LIMIT);
  end

  always @(negedge rst_n) asserted = 1'b1;

  task automatic check(string name, logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINT_LIMIT) $display("%s is %b at %0.1f ns", name, value, $realtime);
    end
  endtask

  // both clock edges, so the outputs are seen before and after each update
  always @(clk)
    if (asserted) begin
      check("range", range);
      check("settle", settle);
      check("hold", hold);
    end

  task automatic after(int count, real offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  initial begin
    // supply up with reset, enable and request unknown
    after(3, 1.7);
    rst_n = 1'b0;
    after(10, 2.9);
    rst_n = 1'b1;

    // start-up and idle with enable and request still unknown
    after(500, 0.0);
    range_req = 1'b0;
    after(20, 1.9);
    enable = 1'b1;
    after(80, 4.3);
    range_req = 1'b1;

    // reset in the middle of the switch's settle, request lost again
    after(200, 1.1);
    rst_n = 1'b0;
    range_req = 1'bx;
    after(6, 3.7);
    rst_n = 1'b1;
    after(50, 5.3);
    range_req = 1'b0;
    after(500, 2.3);
    range_req = 1'b1;
    after(1000, 0.0);

    // disabled with a request waiting, then reset and enable lost together
    after(10, 2.2);
    enable = 1'b0;
    after(40, 3.1);
    range_req = 1'b0;
    after(100, 2.7);
    rst_n = 1'b0;
    enable = 1'bx;
    after(8, 1.3);
    rst_n = 1'b1;
    after(30, 4.1);
    enable = 1'b1;
    after(1000, 0.0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
