// mentank wake-up sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned COUNT_CYCLES = 4
) (
    input  logic en,
    input  logic clk,
    input  logic det,
    output logic tail_en,
    output logic buf_en,
    output logic det_arm,
    output logic div_run,
    output logic ready
);

  typedef enum logic [2:0] {
    IDLE  = 3'd0,
    SYNC  = 3'd1,
    ARM   = 3'd2,
    WAIT  = 3'd3,
    COUNT = 3'd4,
    READY = 3'd5
  } state_t;

  state_t state;
  logic [1:0] en_sync;
  logic det_seen;
  logic [$clog2(COUNT_CYCLES)-1:0] cycles;

  // Analog enables follow en without the clock
  assign tail_en = en;
  assign buf_en  = en;

  // Every flop is cleared asynchronously while en is low, and ready is gated by en so
  // that it falls at once, before any flop has reset.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync  <= 2'b00;
      state    <= IDLE;
      det_seen <= 1'b0;
      cycles   <= '0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      case (state)
        IDLE: state <= SYNC;
        SYNC: if (en_sync[1]) state <= ARM;
        ARM: state <= WAIT;
        WAIT: begin
          det_seen <= det;
          if (det && det_seen) state <= COUNT;
        end
        COUNT: begin
          cycles <= cycles + 1'b1;
          if (cycles == COUNT_CYCLES - 1) state <= READY;
        end
        READY: state <= READY;
        default: state <= IDLE;
      endcase
    end
  end

  assign det_arm = (state == ARM) || (state == WAIT) || (state == COUNT);
  assign div_run = (state == COUNT) || (state == READY);
  assign ready   = (state == READY) && en;

endmodule
