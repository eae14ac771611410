// adc8 control logic testbench

`timescale 1ns / 1ps

module logic_bench;

  localparam real CLOCK_NS = 250.0;
  localparam real HALF_NS = CLOCK_NS / 2;
  localparam real SETTLE_NS = 30.0;
  localparam real STOPPED_NS = 1030.0;
  localparam int WAKE_CYCLES = 7;
  localparam int HALVES = 64;
  localparam int DONE_SLOT = 7 * 8 + 2;
  localparam real LOW_V = 0.5;
  localparam real HIGH_V = 2.5;
  localparam real LSB_V = (HIGH_V - LOW_V) / 256;
  localparam int RANDOM_INPUTS = 200;
  localparam longint unsigned SEED = 64'd1;

  localparam int TRK = 9, SMP_IN = 8, SMP_RES = 7, HLD = 6, RST = 5;
  localparam int TOP = 4, REF_HI = 3, REF_LO = 2, AMP = 1, LATCH = 0;
  localparam logic [9:0] IDLE = 10'b11_0011_0100;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic start = 1'b0;
  real vin = 1.5;
  logic [7:0] dout;
  logic done, ready, pd_ana, core_off, decision;
  logic [9:0] lines;
  real held, residue;

  adc8_model #(.WAKE_CYCLES(WAKE_CYCLES)) model (
      .clk     (clk),
      .rst_n   (rst_n),
      .pd      (pd),
      .start   (start),
      .vin     (vin),
      .dout    (dout),
      .done    (done),
      .ready   (ready),
      .lines   (lines),
      .pd_ana  (pd_ana),
      .core_off(core_off),
      .held    (held),
      .residue (residue),
      .decision(decision)
  );

  // Failure count
  int failures = 0;
  int checks = 0;

  task automatic fail(string text);
    failures++;
    $display("logic_bench: %0.1f ns: FAIL %s", $realtime, text);
  endtask

  function automatic string line_name(int line);
    case (line)
      TRK: return "p_trk";
      SMP_IN: return "p_smp_in";
      SMP_RES: return "p_smp_res";
      HLD: return "p_hld";
      RST: return "p_rst";
      TOP: return "p_top";
      REF_HI: return "p_ref_hi";
      REF_LO: return "p_ref_lo";
      AMP: return "p_amp";
      default: return "p_latch";
    endcase
  endfunction

  // Seeded inputs
  longint unsigned random_state = SEED;

  function automatic real uniform();
    random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return real'(random_state >> 11) / 9007199254740992.0;
  endfunction

  // Ideal quantizer
  function automatic logic [7:0] ideal_code(real volts);
    real steps;
    steps = (volts - LOW_V) / LSB_V;
    if (steps < 0.0) return 8'd0;
    if (steps >= 255.0) return 8'd255;
    return 8'($rtoi(steps));
  endfunction

  // Draw an input away from the code edges
  // An input on an interior code edge leaves a residue of exactly VCM at some bit, and where that bit is
  // inverted the tie gives the code below. Inputs within 1 uV of an edge are therefore drawn again.
  function automatic real random_input();
    real volts, steps;
    do begin
      volts = LOW_V + (HIGH_V - LOW_V) * uniform();
      steps = (volts - LOW_V) / LSB_V;
    end while (steps - $floor(steps) < 1.0e-6 / LSB_V || $ceil(steps) - steps < 1.0e-6 / LSB_V);
    return volts;
  endfunction

  // Lines of one half-clock of a conversion
  // Each pattern reads from R0 to F3 of one bit, two half-clocks to a clock.
  function automatic logic [9:0] schedule(int slot, logic bit_decision);
    logic [7:0] pattern[10];
    logic [9:0] value;
    int bit_number, half;
    bit_number = slot / 8 + 1;
    half = slot % 8;

    pattern[TRK]     = 8'b10_00_00_00;
    pattern[SMP_IN]  = 8'b00_00_00_00;
    pattern[SMP_RES] = 8'b11_00_00_00;
    pattern[HLD]     = 8'b00_11_11_11;
    pattern[RST]     = 8'b00_11_00_00;
    pattern[TOP]     = 8'b00_11_11_10;
    pattern[REF_HI]  = bit_decision ? 8'b00_11_10_00 : 8'b00_00_00_00;
    pattern[REF_LO]  = bit_decision ? 8'b00_00_00_00 : 8'b00_11_10_00;
    pattern[AMP]     = 8'b00_00_01_11;
    pattern[LATCH]   = 8'b01_00_00_00;

    // Take VIN in bit 1, straight from idle
    if (bit_number == 1) begin
      pattern[SMP_IN]  = 8'b11_00_00_00;
      pattern[SMP_RES] = 8'b00_00_00_00;
      pattern[RST]     |= 8'b11_00_00_00;
      pattern[TOP]     |= 8'b11_00_00_00;
      pattern[REF_LO]  |= 8'b10_00_00_00;
    end

    // Return to idle from R1 of bit 8
    if (bit_number == 8) begin
      for (int line = 0; line < 10; line++) pattern[line][5:0] = {6{IDLE[line]}};
    end

    for (int line = 0; line < 10; line++) value[line] = pattern[line][7-half];
    return value;
  endfunction

  // Reference sequence
  bit reset_seen = 1'b0;
  int awake_edges = 0;
  bit converting = 1'b0;
  int slot = 0;
  real target = 1.5;
  logic [7:0] expected_code, expected_raw;
  real pending[$];
  int started = 0;
  int converted = 0;

  function automatic bit asleep();
    return pd || !rst_n;
  endfunction

  function automatic void begin_conversion();
    if (pending.size() > 0) target = pending.pop_front();
    else target = random_input();
    expected_code = ideal_code(target);
    expected_raw = expected_code ^ 8'b0101_0101;
    converting = 1'b1;
    slot = 0;
    started++;
  endfunction

  function automatic string state_text();
    string halves[8] = '{"R0", "F0", "R1", "F1", "R2", "F2", "R3", "F3"};
    if (asleep()) return "asleep";
    if (awake_edges < WAKE_CYCLES) return $sformatf("waking, %0d edges after release", awake_edges);
    if (!converting) return "idle";
    return $sformatf("conversion %0d, bit %0d, %s", started, slot / 8 + 1, halves[slot%8]);
  endfunction

  // Step the reference on each edge
  always @(posedge clk) begin
    bit ready_before;
    ready_before = awake_edges >= WAKE_CYCLES;
    if (asleep()) begin
      awake_edges = 0;
      converting = 1'b0;
    end else begin
      if (awake_edges <= WAKE_CYCLES) awake_edges++;
      if (converting) begin
        slot++;
        if (slot == HALVES) converting = 1'b0;
      end
      if (!converting && ready_before && start) begin_conversion();
    end
  end

  always @(negedge clk) begin
    if (converting) slot++;
  end

  // Compare every output with the reference
  task automatic check_outputs();
    logic [9:0] lines_expected;
    logic pd_ana_expected, ready_expected, done_expected, awake;
    if (!reset_seen) return;
    awake = !asleep() && awake_edges >= 2;
    pd_ana_expected = asleep() || awake_edges < 1;
    ready_expected = !asleep() && awake_edges >= WAKE_CYCLES;
    done_expected = awake && converting && (slot == DONE_SLOT || slot == DONE_SLOT + 1);
    if (!awake) lines_expected = '0;
    else if (!converting) lines_expected = IDLE;
    else lines_expected = schedule(slot, expected_raw[7-slot/8]);
    checks++;

    for (int line = 9; line >= 0; line--) begin
      if (lines[line] !== lines_expected[line])
        fail($sformatf("%s is %b, expected %b (%s)", line_name(line), lines[line], lines_expected[line], state_text()));
    end
    if (pd_ana !== pd_ana_expected)
      fail($sformatf("pd_ana is %b, expected %b (%s)", pd_ana, pd_ana_expected, state_text()));
    if (core_off !== asleep()) fail($sformatf("core_off is %b, expected %b (%s)", core_off, asleep(), state_text()));
    if (ready !== ready_expected) fail($sformatf("READY is %b, expected %b (%s)", ready, ready_expected, state_text()));
    if (done !== done_expected) fail($sformatf("DONE is %b, expected %b (%s)", done, done_expected, state_text()));
    if (!awake && dout !== 8'd0) fail($sformatf("DOUT is 0x%02h while clamped (%s)", dout, state_text()));

    // Compare the code with the ideal quantizer
    if (done_expected && slot == DONE_SLOT) begin
      converted++;
      if (dout !== expected_code)
        fail($sformatf("DOUT is 0x%02h, expected 0x%02h for VIN %.6f V (%s)", dout, expected_code, target,
                       state_text()));
    end

    // Keep the sources of each plate apart
    if ($countones({lines[SMP_IN], lines[SMP_RES], lines[HLD]}) > 1)
      fail($sformatf("S/H bottom plate has p_smp_in %b, p_smp_res %b and p_hld %b on together (%s)", lines[SMP_IN],
                     lines[SMP_RES], lines[HLD], state_text()));
    if ($countones({lines[REF_HI], lines[REF_LO], lines[AMP]}) > 1)
      fail($sformatf("G2A far plate has p_ref_hi %b, p_ref_lo %b and p_amp %b on together (%s)", lines[REF_HI],
                     lines[REF_LO], lines[AMP], state_text()));
  endtask

  // Check in the middle of each half-clock, then move VIN
  // VIN holds the conversion's input only in the half-clock before F0 of bit 1 and a mirrored decoy
  // otherwise, so a sample taken at any other edge gives a wrong code.
  always @(clk) begin
    #(HALF_NS / 2);
    check_outputs();
    if (converting && slot == 0) vin = target;
    else vin = HIGH_V + LOW_V - target;
  end

  // Follow PD and RST_N without the clock
  // Nothing is known before the first reset, so the checks start with it.
  always @(pd or rst_n) begin
    if (asleep()) begin
      reset_seen = 1'b1;
      awake_edges = 0;
      converting = 1'b0;
    end
    #1.0;
    check_outputs();
  end

  // Run the clock on a fixed grid
  bit clock_running = 1'b0;
  always #(HALF_NS) if (clock_running) clk = ~clk;

  task automatic stop_clock(bit level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_running = 1'b0;
  endtask

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  // Move inputs between edges
  task automatic after_edge(bit rising);
    if (rising) @(posedge clk);
    else @(negedge clk);
    #SETTLE_NS;
  endtask

  task automatic sleep_now(bit by_reset);
    if (by_reset) rst_n = 1'b0;
    else pd = 1'b1;
  endtask

  task automatic wake_now();
    rst_n = 1'b1;
    pd = 1'b0;
  endtask

  // Raise START across one rising edge
  // The task returns in F0 of bit 1 when the pulse starts a conversion.
  task automatic pulse_start();
    after_edge(1'b0);
    start = 1'b1;
    after_edge(1'b0);
    start = 1'b0;
  endtask

  task automatic convert_once(real volts);
    pending.push_back(volts);
    pulse_start();
    clocks(HALVES / 2 + 8);
  endtask

  // Convert a list back to back with START held
  task automatic convert_run(real inputs[$]);
    foreach (inputs[i]) pending.push_back(inputs[i]);
    after_edge(1'b0);
    start = 1'b1;
    while (pending.size() > 0) @(posedge clk);
    after_edge(1'b0);
    start = 1'b0;
    clocks(HALVES / 2 + 8);
  endtask

  // Abort a conversion in a given half-clock, then convert once more
  task automatic abort_conversion(bit by_reset, int halves_in);
    pending.push_back(random_input());
    pulse_start();
    if (halves_in > 1) begin
      repeat (halves_in - 1) @(clk);
      #SETTLE_NS;
    end
    sleep_now(by_reset);
    clocks(3);
    after_edge(1'b0);
    wake_now();
    clocks(WAKE_CYCLES + 2);
    convert_once(random_input());
  endtask

  // Abort a conversion with the clock stopped at a given level
  task automatic abort_stopped(bit by_reset, bit level, int halves_in);
    pending.push_back(random_input());
    pulse_start();
    repeat (halves_in - 1) @(clk);
    stop_clock(level);
    #STOPPED_NS;
    sleep_now(by_reset);
    #STOPPED_NS;
    check_outputs();
    wake_now();
    #STOPPED_NS;
    check_outputs();
    clock_running = 1'b1;
    clocks(WAKE_CYCLES + 2);
    convert_once(random_input());
  endtask

  // Stimulus
  real inputs[$];
  int before_sweep;
  int abort_points[] = '{1, 2, 9, 21, 37, 44, 57, 58, 60, 63};
  initial begin
    $display("logic_bench: reset with the clock stopped");
    #1.0;
    rst_n = 1'b0;
    pd = 1'b1;
    #STOPPED_NS;
    check_outputs();
    clock_running = 1'b1;
    clocks(10);
    #SETTLE_NS;
    wake_now();
    clocks(20);

    $display("logic_bench: START pulses on each wake-up edge");
    for (int edge_number = 1; edge_number <= WAKE_CYCLES + 1; edge_number++) begin
      after_edge(1'b1);
      pd = 1'b1;
      clocks(2);
      #SETTLE_NS;
      pd = 1'b0;
      clocks(edge_number - 1);
      pulse_start();
      clocks(HALVES / 2 + 8);
    end

    $display("logic_bench: START held through the release");
    after_edge(1'b1);
    rst_n = 1'b0;
    start = 1'b1;
    pending.push_back(0.8);
    pending.push_back(2.2);
    clocks(3);
    #SETTLE_NS;
    rst_n = 1'b1;
    while (pending.size() > 0) @(posedge clk);
    after_edge(1'b0);
    start = 1'b0;
    clocks(HALVES / 2 + 8);

    $display("logic_bench: single conversions");
    convert_once(LOW_V);
    convert_once(HIGH_V);
    convert_once(1.5 - LSB_V / 2);
    convert_once(1.5 + LSB_V / 2);
    repeat (6) convert_once(random_input());

    // Convert both ends, both sides of mid-scale and every code centre
    // 1.5 V is the one interior edge kept, because its tie falls on b1, which is not inverted.
    $display("logic_bench: back to back over the range");
    inputs.push_back(LOW_V);
    inputs.push_back(LOW_V + LSB_V / 16);
    inputs.push_back(1.5 - LSB_V / 16);
    inputs.push_back(1.5);
    inputs.push_back(1.5 + LSB_V / 16);
    inputs.push_back(HIGH_V - LSB_V / 16);
    inputs.push_back(HIGH_V);
    for (int code = 0; code < 256; code++) inputs.push_back(LOW_V + (code + 0.5) * LSB_V);
    for (int i = 0; i < RANDOM_INPUTS; i++) inputs.push_back(random_input());
    before_sweep = converted;
    convert_run(inputs);
    if (converted - before_sweep != inputs.size())
      fail($sformatf("%0d of the %0d sweep inputs were converted", converted - before_sweep, inputs.size()));

    $display("logic_bench: PD and RST_N in the middle of a conversion");
    foreach (abort_points[i]) begin
      abort_conversion(1'b0, abort_points[i]);
      abort_conversion(1'b1, abort_points[i]);
    end

    $display("logic_bench: PD while converting back to back");
    after_edge(1'b0);
    start = 1'b1;
    clocks(45);
    #SETTLE_NS;
    pd = 1'b1;
    clocks(3);
    after_edge(1'b0);
    pd = 1'b0;
    clocks(HALVES + 12);
    after_edge(1'b0);
    start = 1'b0;
    clocks(HALVES / 2 + 8);

    $display("logic_bench: PD and RST_N with the clock stopped");
    abort_stopped(1'b0, 1'b0, 13);
    abort_stopped(1'b0, 1'b1, 30);
    abort_stopped(1'b1, 1'b0, 50);
    abort_stopped(1'b1, 1'b1, 6);

    // Run the clock through PD, then release it
    stop_clock(1'b0);
    #STOPPED_NS;
    pd = 1'b1;
    #STOPPED_NS;
    clock_running = 1'b1;
    clocks(4);
    #SETTLE_NS;
    pd = 1'b0;
    clocks(WAKE_CYCLES + 2);
    convert_once(random_input());

    $display("logic_bench: PD and RST_N overlapping");
    after_edge(1'b1);
    pd = 1'b1;
    clocks(2);
    #SETTLE_NS;
    rst_n = 1'b0;
    clocks(2);
    #SETTLE_NS;
    pd = 1'b0;
    clocks(4);
    #SETTLE_NS;
    rst_n = 1'b1;
    clocks(WAKE_CYCLES + 2);
    convert_once(random_input());
    clocks(10);

    // Report
    $display("logic_bench: %0d conversions started, %0d ended and checked, %0d instants checked", started, converted,
             checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a bench that hangs
  initial begin
    #20.0e6;
    $fatal(1, "logic_bench: still running after 20 ms of simulated time");
  end

endmodule
