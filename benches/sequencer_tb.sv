// Sequencer against a cycle-level reference model
`timescale 1ns / 100fs

module sequencer_tb;

  localparam real PERIOD = 1953.125;
  localparam int SYNC_STAGES = 2;
  localparam int COUNTED_CLOCKS = 4;
  localparam int RELEASE_EDGES = SYNC_STAGES + COUNTED_CLOCKS;

  // Input changes keep these gaps from the clock edges (ns), because a change on an edge is a race in
  // a zero-delay simulation and a setup or recovery violation on the chip.
  localparam real EDGE_GAP = 5.0;
  localparam real RANDOM_GAP = 2.0;
  localparam real SETTLE = 0.1;

  localparam int RANDOM_STEPS = 4000;
  localparam int MAX_CYCLES = 25000;
  localparam int MAX_REPORTED = 20;

  logic clk;
  logic pd;
  logic bias_ok;
  logic gclk;
  logic rst_int;
  logic ready;

  sequencer dut (
      .clk,
      .pd,
      .bias_ok,
      .gclk,
      .rst_int,
      .ready
  );

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // Reference model
  logic model_enable;
  logic model_gclk;
  logic model_ready;
  int   model_edges;

  always @(clk or pd) if (!clk) model_enable = !pd;

  assign model_gclk = clk & model_enable;

  always @(posedge clk or posedge pd or negedge bias_ok)
    if (pd || !bias_ok) model_edges <= 0;
    else if (model_enable && model_edges < RELEASE_EDGES) model_edges <= model_edges + 1;

  assign model_ready = model_edges == RELEASE_EDGES;

  // Checking
  bit       checking;
  int       checks;
  int       failures;
  string    scenario;
  int       gclk_rises;
  int       model_rises;
  realtime  released_at;

  function automatic void fail(string what);
    failures++;
    if (failures <= MAX_REPORTED) $display("mismatch at %0.1f ns in %s: %s", $realtime, scenario, what);
  endfunction

  function automatic void compare(string name, logic seen, logic expected);
    if (seen !== expected) fail($sformatf("%s is %b, model %b", name, seen, expected));
  endfunction

  function automatic void check();
    if (!checking) return;
    checks++;
    compare("gclk", gclk, model_gclk);
    compare("ready", ready, model_ready);
    compare("rst_int", rst_int, !model_ready);
    if (rst_int !== ~ready) fail($sformatf("rst_int %b and ready %b not complementary", rst_int, ready));
    if (gclk_rises != model_rises)
      fail($sformatf("%0d gclk rising edges, model %0d", gclk_rises, model_rises));
  endfunction

  always @(posedge gclk) begin
    gclk_rises++;
    if (checking && pd !== 1'b0) fail("gclk rose in power-down");
  end

  always @(posedge model_gclk) model_rises++;

  always @(clk) begin
    #(SETTLE) check();
    #(PERIOD / 2 - SETTLE - 1.0) check();
  end

  always @(pd or bias_ok) begin
    if (pd === 1'b0 && bias_ok === 1'b1) released_at = $realtime;
    fork
      #(SETTLE) check();
    join_none
  end

  // ready rises on the sixth gated edge after the release, more than five periods and at most six later
  always @(posedge ready)
    if (checking) begin
      if ($realtime - released_at <= (RELEASE_EDGES - 1) * PERIOD ||
          $realtime - released_at > RELEASE_EDGES * PERIOD)
        fail($sformatf("ready rose %0.1f ns after the release", $realtime - released_at));
    end

  int cycles;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "sequencer_tb: stopped at the limit of %0d clock cycles", MAX_CYCLES);
  end

  // Stimulus phases, from a rising edge of clk
  localparam int PHASES = 6;
  string phase_names[PHASES] = '{
      "before the rising edge",
      "after the rising edge",
      "in the high half",
      "before the falling edge",
      "after the falling edge",
      "in the low half"
  };

  function automatic real phase_offset(int phase);
    case (phase)
      0: return PERIOD - EDGE_GAP;
      1: return EDGE_GAP;
      2: return PERIOD / 4;
      3: return PERIOD / 2 - EDGE_GAP;
      4: return PERIOD / 2 + EDGE_GAP;
      default: return 3 * PERIOD / 4;
    endcase
  endfunction

  task automatic wait_phase(int phase);
    @(posedge clk);
    #(phase_offset(phase));
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic power_down(logic level);
    wait_phase(5);
    pd = 1'b1;
    bias_ok = level;
    wait_cycles(2);
  endtask

  task automatic start_up;
    power_down(1'b0);
    wait_phase(5);
    pd = 1'b0;
    bias_ok = 1'b1;
    wait_cycles(RELEASE_EDGES + 2);
  endtask

  task automatic running;
    if (model_ready !== 1'b1) start_up();
  endtask

  // Random toggles
  int seed = 1;

  function automatic int pick(int count);
    return $unsigned($random(seed)) % count;
  endfunction

  task automatic random_toggles;
    int  half_periods;
    real offset;
    real glitch;
    bit  on_pd;
    repeat (RANDOM_STEPS) begin
      half_periods = pick(4) == 0 ? 8 + pick(10) : pick(3);
      offset = RANDOM_GAP + 0.1 * pick(int'((PERIOD / 2 - 2 * RANDOM_GAP - 60.0) * 10));
      glitch = pick(3) == 0 ? 0.5 + 0.1 * pick(500) : 0.0;
      on_pd = pick(3) == 0;
      @(clk);
      repeat (half_periods) @(clk);
      #(offset);
      if (on_pd) pd = ~pd;
      else bias_ok = ~bias_ok;
      if (glitch > 0) begin
        #(glitch);
        if (on_pd) pd = ~pd;
        else bias_ok = ~bias_ok;
      end
    end
  endtask

  real widths[];
  int  holds[] = '{0, 1, 3};

  // The inputs are set at 1 ns, so that the reset edges can't be lost among the processes starting
  // at time 0.
  initial begin
    #1;
    pd = 1'b1;
    bias_ok = 1'b0;
    scenario = "power-up";
    wait_cycles(2);
    checking = 1'b1;

    foreach (phase_names[release_phase]) begin
      scenario = $sformatf("pd released %s, bias_ok high", phase_names[release_phase]);
      power_down(1'b1);
      wait_phase(release_phase);
      pd = 1'b0;
      wait_cycles(RELEASE_EDGES + 2);
    end

    // late bias_ok
    foreach (phase_names[release_phase])
      for (int delay = 0; delay < 4; delay++)
        foreach (phase_names[ok_phase]) begin
          scenario = $sformatf("pd released %s, bias_ok high %s after %0d more rising edges",
                               phase_names[release_phase], phase_names[ok_phase], delay + 1);
          power_down(1'b0);
          wait_phase(release_phase);
          pd = 1'b0;
          wait_cycles(delay);
          wait_phase(ok_phase);
          bias_ok = 1'b1;
          wait_cycles(RELEASE_EDGES + 2);
        end

    scenario = "bias_ok 41 clocks after pd";
    power_down(1'b0);
    wait_phase(2);
    pd = 1'b0;
    wait_cycles(40);
    wait_phase(4);
    bias_ok = 1'b1;
    wait_cycles(RELEASE_EDGES + 2);

    // pd while running
    foreach (phase_names[down_phase])
      foreach (phase_names[up_phase])
        foreach (holds[index]) begin
          scenario = $sformatf("pd raised %s while running, released %s after %0d rising edges",
                               phase_names[down_phase], phase_names[up_phase], holds[index] + 1);
          running();
          wait_phase(down_phase);
          pd = 1'b1;
          wait_cycles(holds[index]);
          wait_phase(up_phase);
          pd = 1'b0;
          wait_cycles(RELEASE_EDGES + 2);
        end

    widths = '{0.5, 3.0, 50.0};
    foreach (phase_names[phase])
      foreach (widths[index]) begin
        scenario = $sformatf("%0.1f ns pd pulse %s while running", widths[index], phase_names[phase]);
        running();
        wait_phase(phase);
        pd = 1'b1;
        #(widths[index]);
        pd = 1'b0;
        wait_cycles(RELEASE_EDGES + 2);
      end

    // pd and bias_ok low during the count
    for (int edges = 0; edges < RELEASE_EDGES; edges++)
      foreach (phase_names[phase]) begin
        scenario = $sformatf("pd raised %s after %0d edges of the start-up", phase_names[phase], edges + 1);
        power_down(1'b1);
        wait_phase(5);
        pd = 1'b0;
        wait_cycles(edges);
        wait_phase(phase);
        pd = 1'b1;
        wait_cycles(2);
        wait_phase(5);
        pd = 1'b0;
        wait_cycles(RELEASE_EDGES + 2);

        scenario = $sformatf("bias_ok low %s after %0d edges of the start-up", phase_names[phase], edges + 1);
        power_down(1'b1);
        wait_phase(5);
        pd = 1'b0;
        wait_cycles(edges);
        wait_phase(phase);
        bias_ok = 1'b0;
        wait_phase(phase);
        bias_ok = 1'b1;
        wait_cycles(RELEASE_EDGES + 2);
      end

    // bias_ok glitches low while running
    widths = '{0.5, 3.0, 50.0, PERIOD / 2, 1.5 * PERIOD, 4 * PERIOD};
    foreach (phase_names[phase])
      foreach (widths[index]) begin
        scenario = $sformatf("%0.1f ns low pulse on bias_ok %s while running", widths[index],
                             phase_names[phase]);
        running();
        wait_phase(phase);
        bias_ok = 1'b0;
        #(widths[index]);
        bias_ok = 1'b1;
        wait_cycles(RELEASE_EDGES + 2);
      end

    // Short high pulses on bias_ok during the start-up. The longest span five to seven rising edges
    // depending on the phase, and ready must rise only under those that span six or more.
    widths = '{0.5, 3.0, 50.0, PERIOD / 2, PERIOD, 2 * PERIOD, 5 * PERIOD, 5.5 * PERIOD, 6.5 * PERIOD};
    foreach (phase_names[phase]) begin
      power_down(1'b0);
      wait_phase(5);
      pd = 1'b0;
      foreach (widths[index]) begin
        scenario = $sformatf("%0.1f ns high pulse on bias_ok %s during the start-up", widths[index],
                             phase_names[phase]);
        wait_phase(phase);
        bias_ok = 1'b1;
        #(widths[index]);
        bias_ok = 1'b0;
        wait_cycles(3);
      end

      scenario = $sformatf("chattering bias_ok %s, then high", phase_names[phase]);
      repeat (5) begin
        wait_phase(phase);
        bias_ok = 1'b1;
        #(PERIOD / 3);
        bias_ok = 1'b0;
      end
      wait_phase(phase);
      bias_ok = 1'b1;
      wait_cycles(RELEASE_EDGES + 2);
    end

    scenario = "random toggles of pd and bias_ok";
    random_toggles();
    wait_phase(5);
    pd = 1'b0;
    bias_ok = 1'b1;
    wait_cycles(RELEASE_EDGES + 2);

    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
