// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam int COUNT_CYCLES = 4;
  localparam int SEED = 20261223;

  logic en;
  logic clk = 1'b0;
  logic det = 1'b0;
  logic tail_en, buf_en, det_arm, div_run, ready;

  // Clock gate as in the macro: an and2 of the reference clock and en
  wire clk_gated = clk & en;

  sequencer #(.COUNT_CYCLES(COUNT_CYCLES)) dut (.en, .clk(clk_gated), .det, .tail_en, .buf_en, .det_arm,
                                                .div_run, .ready);

  always #5 clk = ~clk;

  // Reference model, a count of gated clock edges from enable
  // phase: 0 idle, 1-2 synchronising, 3 arming, 4 waiting, 5 counting, 6 ready
  int phase = 0;
  int count = 0;
  logic seen = 1'b0;

  always @(posedge clk_gated or negedge en) begin
    if (!en) begin
      phase <= 0;
      count <= 0;
      seen  <= 1'b0;
    end else begin
      case (phase)
        0: phase <= 1;
        1: phase <= 2;
        2: phase <= 3;
        3: phase <= 4;
        4: begin
          seen <= det;
          if (det && seen) phase <= 5;
        end
        5: begin
          count <= count + 1;
          if (count == COUNT_CYCLES - 1) phase <= 6;
        end
        default: phase <= 6;
      endcase
    end
  end

  // Expected outputs
  wire exp_arm = (phase == 3) || (phase == 4) || (phase == 5);
  wire exp_run = (phase == 5) || (phase == 6);
  wire exp_ready = (phase == 6) && en;

  int failures = 0;
  int unknown = 0;
  int checks = 0;
  logic checking = 1'b0;

  task automatic check(string where);
    if (!checking) return;
    checks++;
    if ((^{tail_en, buf_en, det_arm, div_run, ready}) === 1'bx) begin
      unknown++;
      $display("sequencer_tb: unknown output %s at %0t: %b", where, $realtime, {tail_en, buf_en, det_arm, div_run, ready});
    end else if (tail_en !== en || buf_en !== en || det_arm !== exp_arm || div_run !== exp_run
                 || ready !== exp_ready) begin
      failures++;
      $display("sequencer_tb: mismatch %s at %0t: arm %b/%b run %b/%b ready %b/%b", where, $time,
               det_arm, exp_arm, div_run, exp_run, ready, exp_ready);
    end
  endtask

  // Twelve clk_ref cycles after en, ready must be high
  task automatic expect_ready(string after);
    repeat (12) @(posedge clk);
    #1 if (ready !== 1'b1) begin
      failures++;
      $display("sequencer_tb: ready low after %s", after);
    end
  endtask

  // Check mid-cycle and just after every edge of en
  always @(negedge clk) check("mid-cycle");
  always @(en) #0.1 check("after en");

  // Enable times from a rising edge, 50 ps either side of both edges
  real near_edge[4] = '{0.05, 4.95, 5.05, 9.95};
  real offset;

  int unsigned state = SEED;
  function automatic int unsigned next_random();
    state = state * 1103515245 + 12345;
    return state >> 8;
  endfunction

  initial begin
    // Reset test: en unknown for two reference clock cycles, so that the gated clock carries
    // unknown edges into every flop, then low without a clock edge
    $timeformat(-9, 2, " ns", 0);
    #21 en = 1'b0;
    checking = 1'b1;
    #0.5 check("after reset");
    #20;

    // Enable in a high phase, where the clock gate passes an edge right behind en
    @(posedge clk);
    #2 en = 1'b1;
    det = 1'b1;
    #0.1 check("after enable in a high phase");
    expect_ready("a wake-up enabled in a high phase");
    en = 1'b0;
    #20;

    // Enable 50 ps either side of each clock edge
    foreach (near_edge[i]) begin
      @(posedge clk);
      #(near_edge[i]) en = 1'b1;
      expect_ready($sformatf("enabling %0.2f ns after a rising edge", near_edge[i]));
      en = 1'b0;
      #20;
    end

    // en falls while the synchroniser releases the state flops, then rises again
    @(posedge clk);
    #1 en = 1'b1;
    repeat (2) @(posedge clk);
    #0.05 en = 1'b0;
    #0.1 check("after en fell during release");
    #3 en = 1'b1;
    expect_ready("an enable cut during release");
    en = 1'b0;
    #20;

    // Normal wake-up with det high from arming
    en = 1'b1;
    det = 1'b1;
    expect_ready("the full sequence");

    // en falls at once, mid-cycle
    #2 en = 1'b0;
    #0.2 if (ready !== 1'b0 || div_run !== 1'b0) begin
      failures++;
      $display("sequencer_tb: ready or div_run still high after en fell");
    end
    #23;

    // A lone det pulse must not count
    en = 1'b1;
    det = 1'b0;
    repeat (4) @(posedge clk);
    #1 det = 1'b1;
    @(posedge clk);
    #1 det = 1'b0;
    repeat (8) @(posedge clk);
    #1 if (ready !== 1'b0 || div_run !== 1'b0) begin
      failures++;
      $display("sequencer_tb: a single det sample started the count");
    end
    en = 1'b0;
    #20;

    // Random enables at any phase of the clock, and random detector levels
    // The draws stay clear of the clock edges by 50 ps, where the reference model and the
    // sequencer would race in a zero-delay simulation.
    repeat (400) begin
      @(negedge clk);
      offset = 0.05 + (next_random() % 991) / 100.0;
      if (offset > 4.95 && offset < 5.05) offset = offset + 0.1;
      #(offset);
      det = next_random() % 4 != 0;
      if (next_random() % 23 == 0) en = ~en;
      else if (!en && next_random() % 5 == 0) en = 1'b1;
    end

    $display("sequencer_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
