// HOHLO sequencer testbench

`timescale 1ns/1ps

module hohlo_seq_tb;

  localparam int VCO_DELAY   = 1;
  localparam int RESET_HOLD  = 2;
  localparam int READY_DELAY = 1;
  localparam int SYNC_STAGES = 2;

  localparam int BIAS_EDGE    = SYNC_STAGES;
  localparam int VCO_EDGE     = BIAS_EDGE + VCO_DELAY;
  localparam int RELEASE_EDGE = VCO_EDGE + RESET_HOLD;
  localparam int READY_EDGE   = RELEASE_EDGE + READY_DELAY;

  localparam int PERIOD_PS    = 31250;
  localparam int FIRST_RISE_PS = PERIOD_PS / 2;
  localparam int EARLY_CHECK_PS = 6000;
  localparam int LATE_CHECK_PS  = 23000;
  localparam int HOLD_CYCLES  = 4;
  localparam int RUN_CYCLES   = READY_EDGE + 4;
  localparam int RANDOM_TRIALS = 256;
  localparam int RANDOM_EVENTS = 3000;
  localparam int REPORT_LIMIT = 12;

  logic PD;
  logic CLK32;
  wire  BIAS_EN;
  wire  VCO_EN;
  wire  DIV_RST;
  wire  LO_READY;

  hohlo_seq #(
    .VCO_DELAY(VCO_DELAY),
    .RESET_HOLD(RESET_HOLD),
    .READY_DELAY(READY_DELAY)
  ) dut (.*);

  int checks;
  int failures;
  int unknown_outputs;
  int random_state_violations;
  int reported;

  // Drive CLK32 at 32 MHz
  initial begin
    CLK32 = 1'b0;
    forever #(PERIOD_PS / 2000.0) CLK32 = ~CLK32;
  end

  // Model the sequence
  // The model counts rising CLK32 edges after PD falls. The first edge is the
  // first rise after the release, and the synchronizer raises BIAS_EN on the
  // second. model_valid is low after a power-up with PD low, whose state is
  // unknown until PD is next asserted.
  int   edges;
  logic model_valid;
  logic reset_seen;

  always @(posedge PD)
    if (PD === 1'b1) begin
      edges = 0;
      model_valid = 1'b1;
      reset_seen = 1'b1;
    end

  always @(posedge CLK32)
    if (PD === 1'b0 && edges < READY_EDGE) edges++;

  // Give the outputs after a count of edges
  function automatic logic [3:0] expected(input int count);
    expected[3] = count >= BIAS_EDGE;
    expected[2] = count >= VCO_EDGE;
    expected[1] = count >= VCO_EDGE && count < RELEASE_EDGE;
    expected[0] = count >= READY_EDGE;
  endfunction

  // Report one failure
  task automatic report(input string message);
    if (reported < REPORT_LIMIT)
      $display("seq_tb: FAIL at %0.3f ns: %s", $realtime, message);
    else if (reported == REPORT_LIMIT)
      $display("seq_tb: further failures are counted, not shown");
    reported++;
  endtask

  // Compare every output with the model
  task automatic check_outputs(input string when);
    logic [3:0] seen;
    logic [3:0] want;
    string names [4];
    names[3] = "BIAS_EN";
    names[2] = "VCO_EN";
    names[1] = "DIV_RST";
    names[0] = "LO_READY";
    seen = {BIAS_EN, VCO_EN, DIV_RST, LO_READY};
    want = expected(edges);
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      if (reset_seen && seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1) begin
        unknown_outputs++;
        report($sformatf("%s is %b %s", names[bit_index], seen[bit_index], when));
      end
      if (model_valid) begin
        checks++;
        if (seen[bit_index] !== want[bit_index]) begin
          failures++;
          report($sformatf("%s is %b, model %b, %0d edges after PD fell, %s",
                           names[bit_index], seen[bit_index], want[bit_index], edges, when));
        end
      end
    end
  endtask

  // Check twice in every CLK32 cycle
  always @(posedge CLK32) begin
    #(EARLY_CHECK_PS / 1000.0) check_outputs("early in the cycle");
    #((LATE_CHECK_PS - EARLY_CHECK_PS) / 1000.0) check_outputs("late in the cycle");
  end

  // Check that PD clears the outputs at once
  always @(posedge PD)
    if (PD === 1'b1) #0.001 check_outputs("1 ps after PD rose");

  // Flag any output that moves while PD is low except on a CLK32 rise
  realtime last_rise;

  always @(posedge CLK32) last_rise = $realtime;

  always @(BIAS_EN or VCO_EN or DIV_RST or LO_READY)
    if (model_valid && PD === 1'b0 && $realtime != last_rise) begin
      checks++;
      failures++;
      report("an output moved away from a CLK32 rising edge");
    end

  // Watch LO_READY against VCO_EN at all times
  // The 1 ps inertial delay drops zero-width states, which arise only when a
  // deposit and the reset that clears it fall in the same time step.
  wire ready_alone = LO_READY === 1'b1 && VCO_EN !== 1'b1;
  wire #0.001 ready_alone_held = ready_alone;

  always @(posedge ready_alone_held) begin
    random_state_violations++;
    report("LO_READY is high while VCO_EN is low");
  end

  // Record the wake time at every release
  realtime pd_fell;
  realtime ready_first;
  realtime ready_last;

  always @(negedge PD) pd_fell = $realtime;

  always @(posedge LO_READY)
    if (model_valid && PD === 1'b0) begin
      if ($realtime - pd_fell < ready_first) ready_first = $realtime - pd_fell;
      if ($realtime - pd_fell > ready_last) ready_last = $realtime - pd_fell;
    end

  // Wait for a phase after the next CLK32 rise
  // A negative phase lands that far before the rise after it.
  task automatic at_phase(input int phase_ps);
    @(posedge CLK32);
    if (phase_ps < 0) #((PERIOD_PS + phase_ps) / 1000.0);
    else #(phase_ps / 1000.0);
  endtask

  // Move a time off the clock edges and the check points
  // An event exactly on one of them would race the model against the DUT.
  function automatic longint safe_time(input longint time_ps);
    longint phase;
    int marks [4];
    marks[0] = 0;
    marks[1] = EARLY_CHECK_PS;
    marks[2] = PERIOD_PS / 2;
    marks[3] = LATE_CHECK_PS;
    phase = (time_ps - FIRST_RISE_PS) % PERIOD_PS;
    if (phase < 0) phase += PERIOD_PS;
    for (int mark = 0; mark < 4; mark++)
      if (phase >= marks[mark] - 3 && phase <= marks[mark] + 3) return time_ps + 7;
    if (phase >= PERIOD_PS - 3) return time_ps + 7;
    return time_ps;
  endfunction

  // Wait a number of ps and land on a safe time
  task automatic wait_safe(input longint delay_ps);
    longint now_ps;
    longint target_ps;
    now_ps = longint'($realtime * 1000.0 + 0.5);
    target_ps = safe_time(now_ps + delay_ps);
    #((target_ps - now_ps) / 1000.0);
  endtask

  // Deposit a value into every state register
  // These are the clock-gate latch, both synchronizer flops, the counter and
  // the three output flops, of which ready sits behind the LO_READY gate.
  task automatic deposit(input logic [31:0] state);
    {dut.clock_armed, dut.release_sync, dut.cycles, dut.VCO_EN, dut.DIV_RST, dut.ready} = state;
  endtask

  int phases [14];
  int seed;
  int deposited_alone;
  string pd_level;

  initial begin
    // List the release phases in ps after a CLK32 rise
    // Set the elements one by one, because Icarus 12 cannot assign a whole
    // array.
    phases[0] = 1;
    phases[1] = 50;
    phases[2] = 99;
    phases[3] = 2500;
    phases[4] = 5200;
    phases[5] = 9000;
    phases[6] = 13100;
    phases[7] = 16800;
    phases[8] = 20500;
    phases[9] = 27000;
    phases[10] = 30000;
    phases[11] = -99;
    phases[12] = -50;
    phases[13] = -1;

    // Clear the counts
    checks = 0;
    failures = 0;
    unknown_outputs = 0;
    random_state_violations = 0;
    reported = 0;
    ready_first = 1.0e9;
    ready_last = 0.0;
    deposited_alone = 0;

    // Assert PD from time zero
    $display("seq_tb: reset from time zero");
    PD = 1'b1;
    edges = 0;
    model_valid = 1'b1;
    reset_seen = 1'b1;
    #0.001 check_outputs("1 ps after time zero");
    repeat (HOLD_CYCLES) @(posedge CLK32);

    // Release PD at every phase
    $display("seq_tb: release at %0d phases of CLK32", $size(phases));
    for (int index = 0; index < $size(phases); index++) begin
      at_phase(phases[index]);
      PD = 1'b0;
      repeat (RUN_CYCLES) @(posedge CLK32);
      at_phase(phases[($size(phases) - 1 - index)]);
      PD = 1'b1;
      repeat (HOLD_CYCLES) @(posedge CLK32);
    end
    $display("seq_tb: LO_READY rose %0.3f to %0.3f ns after PD fell", ready_first, ready_last);

    // Raise PD part way through the sequence
    $display("seq_tb: PD raised part way through the sequence");
    for (int count = 0; count <= READY_EDGE; count++)
      for (int index = 0; index < $size(phases); index += 3) begin
        at_phase(phases[index]);
        PD = 1'b0;
        repeat (count) @(posedge CLK32);
        wait_safe(2 + (index * 7919 + count * 10459) % PERIOD_PS);
        PD = 1'b1;
        repeat (2) @(posedge CLK32);
      end

    // Pulse PD briefly in the sequence and after LO_READY
    $display("seq_tb: short PD pulses during the sequence");
    for (int index = 0; index < $size(phases); index++) begin
      at_phase(phases[index]);
      PD = 1'b0;
      repeat ((index % (READY_EDGE + 2)) + 1) @(posedge CLK32);
      wait_safe(1000 + 1700 * index);
      PD = 1'b1;
      wait_safe(index < 3 ? 2 + 40 * index : 1000 * index * index);
      PD = 1'b0;
      repeat (RUN_CYCLES) @(posedge CLK32);
      wait_safe(3000);
      PD = 1'b1;
      repeat (HOLD_CYCLES) @(posedge CLK32);
    end

    // Toggle PD at random times
    seed = 1511;
    $display("seq_tb: %0d random PD events, seed %0d", RANDOM_EVENTS, seed);
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      case ($unsigned($random(seed)) % 4)
        0: wait_safe(2 + $unsigned($random(seed)) % 200);
        1: wait_safe(200 + $unsigned($random(seed)) % 40000);
        2: wait_safe(40000 + $unsigned($random(seed)) % 160000);
        default: wait_safe(200000 + $unsigned($random(seed)) % 100000);
      endcase
      PD = ~PD;
    end
    wait_safe(1000);
    PD = 1'b1;
    repeat (HOLD_CYCLES) @(posedge CLK32);

    // Power up from random states with PD high, then with PD low
    // PD and every register go unknown for 1 ps first, so that the deposit
    // and PD then make edges on the asynchronous resets as a level would. A
    // power-up with CLK32 high and the latch armed clocks the flops once, as
    // the gated clock may when it rises with the supply.
    for (int pd_first = 1; pd_first >= 0; pd_first--) begin
      seed = pd_first ? 2718 : 3141;
      pd_level = pd_first ? "high" : "low";
      $display("seq_tb: %0d power-ups from random states with PD %s, seed %0d",
               RANDOM_TRIALS, pd_level, seed);
      for (int trial = 0; trial < RANDOM_TRIALS; trial++) begin
        logic [31:0] state;

        // Remove the supply
        wait_safe(1000 + $unsigned($random(seed)) % PERIOD_PS);
        model_valid = 1'b0;
        reset_seen = 1'b0;
        PD = 1'bx;
        deposit('x);
        #0.001;

        // Restore it with the registers anywhere
        state = $random(seed);
        if (state[0] && !state[2]) deposited_alone++;
        PD = pd_first ? 1'b1 : 1'b0;
        deposit(state);

        // Run from the random state with PD low
        if (!pd_first) begin
          repeat (RUN_CYCLES) @(posedge CLK32);
          wait_safe($unsigned($random(seed)) % PERIOD_PS);
          PD = 1'b1;
        end

        // Release PD at a random phase after the hold
        repeat (HOLD_CYCLES) @(posedge CLK32);
        wait_safe($unsigned($random(seed)) % PERIOD_PS);
        PD = 1'b0;
        repeat (RUN_CYCLES) @(posedge CLK32);
      end
    end
    $display("seq_tb: %0d random states had ready set with VCO_EN clear", deposited_alone);

    // Print the summary
    repeat (2) @(posedge CLK32);
    $display("seq_tb: summary");
    $display("checks %0d", checks);
    $display("failures %0d", failures);
    $display("unknown_outputs %0d", unknown_outputs);
    $display("random_state_violations %0d", random_state_violations);
    $display("seq_tb: finished");
    $finish;
  end

endmodule
