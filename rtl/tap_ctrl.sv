`timescale 1ns / 1ps

module tap_ctrl #(
  // counts of the 156.25 MHz control clock (6.4 ns)
  parameter int STARTUP_CYCLES = 360,  // 2.304 us of settle after reset or enable
  parameter int LEAD_CYCLES = 4,       // hold before settle, settle before range
  parameter int SETTLE_CYCLES = 320,   // 2.048 us of settle after the switch
  parameter int GUARD_CYCLES = 32      // 205 ns from settle low to hold low
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic range_req,
  output logic range,
  output logic settle,
  output logic hold
);

  localparam int LONGEST = STARTUP_CYCLES > SETTLE_CYCLES ? STARTUP_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    STARTUP,
    GUARD,
    IDLE,
    FREEZE,
    LEAD,
    SETTLE
  } state_t;

  state_t state;
  logic [COUNT_BITS-1:0] count;
  logic target;

  // reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // enable: low taken at once as rst_n is, so no clock is needed, rise released on the clock
  logic enable_clear_n;
  logic [1:0] enable_sync;
  logic enabled;

  assign enable_clear_n = rst_n & enable;

  always_ff @(posedge clk or negedge enable_clear_n)
    if (!enable_clear_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign enabled = enable_sync[1];

  // range request from another clock domain
  logic [1:0] request_sync;
  logic request;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) request_sync <= 2'b00;
    else request_sync <= {request_sync[0], range_req};

  assign request = request_sync[1];

  // sequence, restarted by a reset or a disable
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      state <= STARTUP;
      count <= '0;
      settle <= 1'b1;
      hold <= 1'b1;
    end else begin
      count <= count + 1'b1;

      case (state)
        STARTUP:
          if (count == COUNT_BITS'(STARTUP_CYCLES - 1)) begin
            state <= GUARD;
            count <= '0;
            settle <= 1'b0;
          end

        // a request that came during the sequence starts the next one with hold kept high
        GUARD:
          if (count == COUNT_BITS'(GUARD_CYCLES - 1)) begin
            count <= '0;
            if (request != range) begin
              state <= FREEZE;
            end else begin
              state <= IDLE;
              hold <= 1'b0;
            end
          end

        IDLE: begin
          count <= '0;
          if (request != range) begin
            state <= FREEZE;
            hold <= 1'b1;
          end
        end

        FREEZE:
          if (count == COUNT_BITS'(LEAD_CYCLES - 1)) begin
            state <= LEAD;
            count <= '0;
            settle <= 1'b1;
          end

        LEAD:
          if (count == COUNT_BITS'(LEAD_CYCLES - 1)) begin
            state <= SETTLE;
            count <= '0;
          end

        SETTLE:
          if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            state <= GUARD;
            count <= '0;
            settle <= 1'b0;
          end

        default: begin
          state <= STARTUP;
          count <= '0;
          settle <= 1'b1;
          hold <= 1'b1;
        end
      endcase
    end
  end

  // range and its target, kept through a disable
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      target <= 1'b0;
      range <= 1'b0;
    end else begin
      if (state == GUARD || state == IDLE) target <= request;

      // the range moves only while the gates are held at vbg. A disable that lands at this edge
      // can leave the old or the new range, and either is safe because settle and hold are high.
      if (state == LEAD && count == COUNT_BITS'(LEAD_CYCLES - 1)) range <= target;
    end

endmodule
