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
    ARM   = 3'd2,
    WAIT  = 3'd3,
    COUNT = 3'd4,
    READY = 3'd5
  } state_t;

  state_t state;
  logic [1:0] release_sync;
  logic running;
  logic det_seen;
  logic [$clog2(COUNT_CYCLES)-1:0] cycles;

  // Analog enables follow en without the clock
  assign tail_en = en;
  assign buf_en  = en;

  // Reset synchroniser
  // en may rise in a high phase of clk, where the clock gate passes an edge right behind it.
  // Only these two flops see that race; the state flops leave reset one clk-to-Q after an edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // State machine, cleared while the synchroniser holds it
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      state    <= IDLE;
      det_seen <= 1'b0;
      cycles   <= '0;
    end else begin
      case (state)
        IDLE: state <= ARM;
        ARM:  state <= WAIT;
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

  // Outputs
  // ready is gated by en so that it falls at once, ahead of the flops' reset.
  assign det_arm = (state == ARM) || (state == WAIT) || (state == COUNT);
  assign div_run = (state == COUNT) || (state == READY);
  assign ready   = (state == READY) && en;

endmodule
