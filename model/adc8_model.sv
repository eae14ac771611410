// adc8 real-number model

`timescale 1ns / 1ps

module adc8_model #(
    parameter int WAKE_CYCLES = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  real        vin,
    output logic [7:0] dout,
    output logic       done,
    output logic       ready,
    output logic [9:0] lines,
    output logic       pd_ana,
    output logic       core_off,
    output real        held,
    output real        residue,
    output logic       decision
);

  // Block parameters, ideal until set
  // Voltages in V, times in ns, slew in V/ns. Noise values are rms estimates from .noise runs.
  real vcm = 1.5;
  real vxl = 1.0;
  real vxh = 2.0;
  real sha_gain = 1.0;
  real sha_offset = 0.0;
  real sha_noise = 0.0;
  real comp_offset = 0.0;
  real comp_noise = 0.0;
  real amp_gain = 2.0;
  real amp_offset = 0.0;
  real amp_tau = 0.0;
  real amp_slew = 1.0e9;
  real amp_reset_noise = 0.0;
  real amp_noise = 0.0;
  real hold_step = 0.0;
  real kick_share = 0.0;
  longint unsigned noise_state = 64'h2545_f491_4f6c_dd1d;

  // Set one parameter by name
  function automatic void set_parameter(string name, real value);
    if (name == "vcm") vcm = value;
    else if (name == "vxl") vxl = value;
    else if (name == "vxh") vxh = value;
    else if (name == "sha_gain") sha_gain = value;
    else if (name == "sha_offset") sha_offset = value;
    else if (name == "sha_noise") sha_noise = value;
    else if (name == "comp_offset") comp_offset = value;
    else if (name == "comp_noise") comp_noise = value;
    else if (name == "amp_gain") amp_gain = value;
    else if (name == "amp_offset") amp_offset = value;
    else if (name == "amp_tau") amp_tau = value;
    else if (name == "amp_slew") amp_slew = value;
    else if (name == "amp_reset_noise") amp_reset_noise = value;
    else if (name == "amp_noise") amp_noise = value;
    else if (name == "hold_step") hold_step = value;
    else if (name == "kick_share") kick_share = value;
    else if (name == "seed") noise_state = 64'h2545_f491_4f6c_dd1d ^ longint'(value);
    else $fatal(1, "adc8_model: unknown parameter %s", name);
  endfunction

  // Read name and value pairs, one a line
  task automatic load_parameters(string file);
    int handle, fields;
    string name;
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "adc8_model: cannot read %s", file);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s %f\n", name, value);
      if (fields == 2) set_parameter(name, value);
      else if (fields > 0) $fatal(1, "adc8_model: garbled line in %s", file);
    end
    $fclose(handle);
  endtask

  // Draw a uniform number in (0, 1) from a xorshift generator
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a unit normal number by Box and Muller
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Error left of a G2A output step after a time
  // The output slews while the error is larger than slew times tau, then settles with the single pole tau.
  function automatic real unsettled(real step, real time_ns);
    real size, direction, slewing_ns;
    if (amp_tau <= 0.0) return 0.0;
    size       = step < 0.0 ? -step : step;
    direction  = step < 0.0 ? -1.0 : 1.0;
    slewing_ns = (size - amp_slew * amp_tau) / amp_slew;
    if (slewing_ns <= 0.0) return step * $exp(-time_ns / amp_tau);
    if (slewing_ns >= time_ns) return step - direction * amp_slew * time_ns;
    return direction * amp_slew * amp_tau * $exp(-(time_ns - slewing_ns) / amp_tau);
  endfunction

  // Residue at the end of amplify, without noise
  // The output leaves the reset level at F2 and heads for R = VCM + Vos - G (V - VX).
  function automatic real residue_of(real sample, logic bit_decision, real amplify_ns);
    real reference, final_value;
    reference   = bit_decision ? vxh : vxl;
    final_value = vcm + amp_offset - amp_gain * (sample - reference);
    return final_value - unsettled(final_value - (vcm + amp_offset), amplify_ns);
  endfunction

  // Residue that the S/H takes, from the held residue
  // S2r joins the S/H bottom plate, still at the last sample, to RES at R0. RES takes a share of the difference
  // and recovers until S1 opens.
  function automatic real residue_taken(real last_sample, real held_value, real recovery_ns);
    return held_value + hold_step + unsettled(kick_share * (last_sample - held_value), recovery_ns);
  endfunction

  // Control logic
  logic p_trk, p_smp_in, p_smp_res, p_hld, p_rst, p_top, p_ref_hi, p_ref_lo, p_amp, p_latch;
  adc_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) control (
      .clk      (clk),
      .rst_n    (rst_n),
      .pd       (pd),
      .start    (start),
      .d        (decision),
      .p_trk    (p_trk),
      .p_smp_in (p_smp_in),
      .p_smp_res(p_smp_res),
      .p_hld    (p_hld),
      .p_rst    (p_rst),
      .p_top    (p_top),
      .p_ref_hi (p_ref_hi),
      .p_ref_lo (p_ref_lo),
      .p_amp    (p_amp),
      .p_latch  (p_latch),
      .pd_ana   (pd_ana),
      .core_off (core_off),
      .dout     (dout),
      .done     (done),
      .ready    (ready)
  );
  assign lines = {p_trk, p_smp_in, p_smp_res, p_hld, p_rst, p_top, p_ref_hi, p_ref_lo, p_amp, p_latch};

  // Sample the input or the held residue when S1 opens
  initial begin
    held = 1.5;
    residue = 1.5;
    decision = 1'b0;
  end
  realtime recovery_start = 0.0;
  always @(posedge p_smp_res) recovery_start = $realtime;
  always @(negedge p_trk) begin
    if (!pd_ana) begin
      if (p_smp_in) held = vcm + sha_offset + sha_gain * (vin - vcm) + sha_noise * gaussian();
      else if (p_smp_res)
        held = vcm + sha_offset + sha_gain * (residue_taken(held, residue, $realtime - recovery_start) - vcm)
             + sha_noise * gaussian();
    end
  end

  // Decide on the held sample
  // P_LATCH rises on the same edge as S1 opens, so the decision waits 1 ns for the new sample in any
  // process order. The logic stores it a half-clock later.
  always @(posedge p_latch) begin
    #1;
    decision = held + comp_noise * gaussian() >= vcm + comp_offset;
  end

  // Fix the charge at X and pick the reference
  real reference_noise = 0.0;
  logic amplify_decision = 1'b0;
  always @(negedge p_rst) begin
    if (p_top && (p_ref_hi || p_ref_lo)) begin
      reference_noise  = amp_reset_noise * gaussian();
      amplify_decision = p_ref_hi;
    end
  end

  // Amplify from F2 and hold the residue at F3
  realtime amplify_start = 0.0;
  always @(posedge p_amp) amplify_start = $realtime;
  always @(negedge p_top) begin
    if (p_amp) begin
      residue = residue_of(held, amplify_decision, $realtime - amplify_start) + reference_noise
              + amp_noise * gaussian();
    end
  end

endmodule
