// adc8 model ramps over mismatch dies

`timescale 1ns / 1ps

module adc8_mismatch_tb;

  localparam real CLOCK_NS = 250.0;
  localparam real SAMPLE_NS = 32 * CLOCK_NS;
  localparam int WARMUP = 2;
  localparam int CODES = 256;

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

  // Ramp settings
  string parameter_file, die_file, count_file;
  int count;
  real low, high, time_zero;
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "adc8_mismatch_tb: +params=FILE is required");
    if (!$value$plusargs("dies=%s", die_file)) $fatal(1, "adc8_mismatch_tb: +dies=FILE is required");
    if (!$value$plusargs("counts=%s", count_file)) $fatal(1, "adc8_mismatch_tb: +counts=FILE is required");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "adc8_mismatch_tb: +count=N is required");
    if (!$value$plusargs("low=%f", low)) low = 0.49;
    if (!$value$plusargs("high=%f", high)) high = 2.51;
    time_zero = 0.0;
  end

  // Run the clock
  always #(CLOCK_NS / 2) clk = ~clk;

  // Drive the ramp on every clock edge
  always @(clk) vin = low + (high - low) * ($realtime - time_zero) / (count * SAMPLE_NS);

  // Count each code of the ramp after the warm-up
  // A die that gives fewer codes than its ramp within a few spare conversions stops the run.
  int histogram[CODES];
  bit collecting = 1'b0;
  int skipped, written, clocks;
  always @(posedge clk) begin
    if (collecting) begin
      clocks++;
      if (clocks > (count + WARMUP + 10) * 32)
        $fatal(1, "adc8_mismatch_tb: only %0d of %0d codes in %0d clocks", written, count, clocks);
      if (done) begin
        if (skipped < WARMUP) skipped++;
        else if (written < count) begin
          histogram[dout]++;
          written++;
        end
      end
    end
  end

  // Convert the ramp once for each die
  initial begin
    int die_handle, count_handle, fields, dies;
    real vcm, vxl, vxh, comp_offset, amp_offset, amp_gain, sha_offset;
    #1.0;
    model.load_parameters(parameter_file);
    die_handle = $fopen(die_file, "r");
    if (die_handle == 0) $fatal(1, "adc8_mismatch_tb: cannot read %s", die_file);
    count_handle = $fopen(count_file, "w");
    if (count_handle == 0) $fatal(1, "adc8_mismatch_tb: cannot write %s", count_file);
    dies = 0;
    while (!$feof(die_handle)) begin
      fields = $fscanf(die_handle, "%f %f %f %f %f %f %f\n", vcm, vxl, vxh, comp_offset, amp_offset, amp_gain,
                       sha_offset);
      if (fields <= 0) continue;
      if (fields != 7) $fatal(1, "adc8_mismatch_tb: garbled die %0d in %s", dies, die_file);

      // Set the die's block values
      model.set_parameter("vcm", vcm);
      model.set_parameter("vxl", vxl);
      model.set_parameter("vxh", vxh);
      model.set_parameter("comp_offset", comp_offset);
      model.set_parameter("amp_offset", amp_offset);
      model.set_parameter("amp_gain", amp_gain);
      model.set_parameter("sha_offset", sha_offset);

      // Reset, wake and start back-to-back conversions
      rst_n = 1'b0;
      pd = 1'b1;
      start = 1'b0;
      repeat (10) @(posedge clk);
      #4.0;
      rst_n = 1'b1;
      pd = 1'b0;
      wait (ready);
      @(negedge clk);
      start = 1'b1;
      @(posedge clk);

      // Start the ramp on the first sample after the warm-up
      foreach (histogram[code]) histogram[code] = 0;
      time_zero = $realtime + WARMUP * SAMPLE_NS + CLOCK_NS / 2;
      skipped = 0;
      written = 0;
      clocks = 0;
      collecting = 1'b1;
      wait (written == count);
      collecting = 1'b0;

      // Write the die's histogram
      $fwrite(count_handle, "die %0d:", dies);
      foreach (histogram[code]) $fwrite(count_handle, " %0d", histogram[code]);
      $fwrite(count_handle, "\n");
      dies++;
    end
    $fclose(die_handle);
    $fclose(count_handle);
    if (dies == 0) $fatal(1, "adc8_mismatch_tb: no dies in %s", die_file);
    $display("adc8_mismatch_tb: %0d dies of %0d conversions written to %s", dies, count, count_file);
    $finish;
  end

endmodule
