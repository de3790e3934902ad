// Sequencer outputs after a reset by pd and by a low bias_ok
`timescale 1ns / 100fs

module sequencer_reset_tb;

  localparam real PERIOD = 1953.125;
  localparam int HELD_CYCLES = 4;
  localparam int RUN_CYCLES = 12;
  localparam int SAMPLES_PER_CYCLE = 16;

  logic clk;
  logic pd_reset;
  logic pd_held;
  logic bias_ok_reset;
  logic bias_ok_held;
  logic gclk_by_pd;
  logic rst_int_by_pd;
  logic ready_by_pd;
  logic gclk_by_bias;
  logic rst_int_by_bias;
  logic ready_by_bias;

  // reset by pd with bias_ok high
  sequencer reset_by_pd (
      .clk,
      .pd     (pd_reset),
      .bias_ok(bias_ok_held),
      .gclk   (gclk_by_pd),
      .rst_int(rst_int_by_pd),
      .ready  (ready_by_pd)
  );

  // reset by bias_ok low with pd low
  sequencer reset_by_bias (
      .clk,
      .pd     (pd_held),
      .bias_ok(bias_ok_reset),
      .gclk   (gclk_by_bias),
      .rst_int(rst_int_by_bias),
      .ready  (ready_by_bias)
  );

  // The clock starts low. The clock gate's latch has no reset and takes its state only while clk is
  // low, so from a clock that starts high gclk is unknown up to the first falling edge.
  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  int samples;
  int unknown_outputs;
  bit sampling;

  task automatic sample;
    logic [5:0] outputs;
    outputs = {gclk_by_pd, rst_int_by_pd, ready_by_pd, gclk_by_bias, rst_int_by_bias, ready_by_bias};
    samples++;
    for (int index = 0; index < 6; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output at %0.1f ns: %b (gclk, rst_int, ready by pd, then by bias_ok)",
                   $realtime, outputs);
      end
  endtask

  // the regular samples fall between the clock edges, and one more follows each edge
  initial begin
    #(2.0 + PERIOD / SAMPLES_PER_CYCLE / 2);
    forever begin
      if (sampling) sample();
      #(PERIOD / SAMPLES_PER_CYCLE);
    end
  end

  always @(clk) if (sampling) #0.1 sample();

  // Inputs are unknown until the reset is applied at 1 ns, as at power-on
  initial begin
    #1;
    pd_reset = 1'b1;
    bias_ok_held = 1'b1;
    pd_held = 1'b0;
    bias_ok_reset = 1'b0;
    #1 sampling = 1'b1;

    repeat (HELD_CYCLES) @(posedge clk);
    #(PERIOD / 4);
    pd_reset = 1'b0;
    bias_ok_reset = 1'b1;
    #0.1 sample();

    repeat (RUN_CYCLES) @(posedge clk);
    #1 sampling = 1'b0;
    if (ready_by_pd !== 1'b1 || ready_by_bias !== 1'b1)
      $fatal(1, "sequencer_reset_tb: the sequencers did not release after the reset");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
