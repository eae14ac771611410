// adc8 model record testbench

`timescale 1ns / 1ps

module adc8_model_tb;

  localparam real CLOCK_NS = 250.0;
  localparam real SAMPLE_NS = 32 * CLOCK_NS;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic start = 1'b0;
  real vin = 1.5;
  logic [7:0] dout;
  logic done, ready, pd_ana, core_off, decision;
  logic [9:0] lines;
  real held, residue;

  adc8_model model (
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

  // Read the record settings
  string parameter_file, code_file, mode;
  int count, bin, warmup;
  real amplitude, low, high, time_zero;
  int code_handle, written, skipped;
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) parameter_file = "";
    if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "adc8_model_tb: +codes=FILE is required");
    if (!$value$plusargs("mode=%s", mode)) mode = "sine";
    if (!$value$plusargs("count=%d", count)) count = 2048;
    if (!$value$plusargs("bin=%d", bin)) bin = 1021;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.98;
    if (!$value$plusargs("low=%f", low)) low = 0.49;
    if (!$value$plusargs("high=%f", high)) high = 2.51;
    warmup = 2;
    if (mode != "sine" && mode != "ramp") $fatal(1, "adc8_model_tb: unknown mode %s", mode);

    // Load the block parameters and open the record
    if (parameter_file != "") model.load_parameters(parameter_file);
    code_handle = $fopen(code_file, "w");
    if (code_handle == 0) $fatal(1, "adc8_model_tb: cannot write %s", code_file);
    written = 0;
    skipped = 0;
  end

  // Run the clock
  always #(CLOCK_NS / 2) clk = ~clk;

  // Drive the input on every clock edge
  // The model samples after the edge's own updates, so the value set here is the one that S1 takes.
  always @(clk) begin
    if (mode == "sine") vin = 1.5 + amplitude * $sin(2.0 * PI * bin * ($realtime - time_zero) / (count * SAMPLE_NS));
    else vin = low + (high - low) * ($realtime - time_zero) / (count * SAMPLE_NS);
  end

  // Assert reset after time zero, so that every process sees its edge, then release and convert back to back
  initial begin
    time_zero = 0.0;
    #1.0;
    rst_n = 1'b0;
    pd = 1'b1;
    #(10 * CLOCK_NS + 4.0);
    rst_n = 1'b1;
    pd = 1'b0;
    wait (ready);
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);

    // Start the record on the first sample after the warm-up
    time_zero = $realtime + warmup * SAMPLE_NS + CLOCK_NS / 2;
  end

  // Stop a record that does not finish
  initial begin
    #1.0;
    #((count + warmup + 10) * SAMPLE_NS);
    $fatal(1, "adc8_model_tb: only %0d of %0d codes after %0d conversion times", written, count, count + warmup + 10);
  end

  // Write each code after the warm-up
  always @(posedge clk) begin
    if (done) begin
      if (skipped < warmup) skipped++;
      else begin
        $fwrite(code_handle, "%0d\n", dout);
        written++;
        if (written == count) begin
          $fclose(code_handle);
          $display("adc8_model_tb: %0d codes written to %s", written, code_file);
          $finish;
        end
      end
    end
  end

endmodule
