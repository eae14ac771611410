// adc_ctrl for d_cosim

module adc_ctrl_cosim #(
    parameter int WAKE_CYCLES = 7
) (
    input  logic [4:0]  inputs,
    output logic [20:0] outputs
);

  adc_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) control (
      .clk      (inputs[4]),
      .rst_n    (inputs[3]),
      .pd       (inputs[2]),
      .start    (inputs[1]),
      .d        (inputs[0]),
      .p_trk    (outputs[20]),
      .p_smp_in (outputs[19]),
      .p_smp_res(outputs[18]),
      .p_hld    (outputs[17]),
      .p_rst    (outputs[16]),
      .p_top    (outputs[15]),
      .p_ref_hi (outputs[14]),
      .p_ref_lo (outputs[13]),
      .p_amp    (outputs[12]),
      .p_latch  (outputs[11]),
      .pd_ana   (outputs[10]),
      .core_off (),
      .ready    (outputs[9]),
      .done     (outputs[8]),
      .dout     (outputs[7:0])
  );

endmodule
