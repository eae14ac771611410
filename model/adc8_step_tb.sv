// adc8 model residue steps

`timescale 1ns / 1ps

module adc8_step_tb;

  logic [7:0] dout;
  logic done, ready, pd_ana, core_off, decision;
  logic [9:0] lines;
  real held, residue;

  // Hold the model's logic asleep, only its residue equation is used
  adc8_model model (
      .clk     (1'b0),
      .rst_n   (1'b0),
      .pd      (1'b1),
      .start   (1'b0),
      .vin     (1.5),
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

  // Read the parameters, then print the residue of each step
  initial begin
    string parameter_file, step_file;
    int handle, fields, bit_decision, steps;
    real sample, amplify_ns;
    #1;
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "adc8_step_tb: +params=FILE is required");
    if (!$value$plusargs("steps=%s", step_file)) $fatal(1, "adc8_step_tb: +steps=FILE is required");
    model.load_parameters(parameter_file);

    handle = $fopen(step_file, "r");
    if (handle == 0) $fatal(1, "adc8_step_tb: cannot read %s", step_file);
    steps = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%f %d %f\n", sample, bit_decision, amplify_ns);
      if (fields == 3) begin
        $display("step %0d: residue %.6f", steps, model.residue_of(sample, bit_decision[0], amplify_ns));
        steps++;
      end else if (fields > 0) $fatal(1, "adc8_step_tb: garbled line in %s", step_file);
    end
    $fclose(handle);
    if (steps == 0) $fatal(1, "adc8_step_tb: no steps in %s", step_file);
    $finish;
  end

endmodule
