// adc8 clock gate

module adc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

  // Hold the enable while CLK is high
  // The latch is open while CLK is low, so the gated clock never carries a partial pulse.
  logic enable_latched;
  always_latch begin
    if (!clk) enable_latched = enable;
  end
  assign gclk = clk & enable_latched;

endmodule
