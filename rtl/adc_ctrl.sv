// adc8 conversion control

module adc_ctrl #(
    parameter int WAKE_CYCLES = 7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       start,
    input  logic       d,
    output logic       p_trk,
    output logic       p_smp_in,
    output logic       p_smp_res,
    output logic       p_hld,
    output logic       p_rst,
    output logic       p_top,
    output logic       p_ref_hi,
    output logic       p_ref_lo,
    output logic       p_amp,
    output logic       p_latch,
    output logic       pd_ana,
    output logic       core_off,
    output logic [7:0] dout,
    output logic       done,
    output logic       ready
);

  if (WAKE_CYCLES < 3) begin : g_wake_check
    $error("WAKE_CYCLES counts the two synchroniser stages and must be 3 or more");
  end

  // Treat reset like power-down
  logic sleep;
  assign sleep = pd | ~rst_n;

  // Gate the clock while asleep
  logic gclk;
  adc_clock_gate clock_gate (
      .clk   (clk),
      .enable(~sleep),
      .gclk  (gclk)
  );

  // Synchronise the release
  logic wake_meta, wake_sync;
  always_ff @(posedge gclk or posedge sleep) begin
    if (sleep) begin
      wake_meta <= 1'b1;
      wake_sync <= 1'b1;
    end else begin
      wake_meta <= 1'b0;
      wake_sync <= wake_meta;
    end
  end

  // Switch off the sequencer's supply while asleep
  // The sequencer leaks about 50 nA for each flip-flop at ff, 105 C, so it sits behind a supply switch and
  // only this module stays powered. Its reset is held until a clock after the switch has closed.
  assign core_off = sleep;

  logic [9:0] lines;
  logic [7:0] core_dout;
  logic       core_done, core_ready;
  adc_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
      .gclk (gclk),
      .wake (wake_sync),
      .start(start),
      .d    (d),
      .lines(lines),
      .dout (core_dout),
      .done (core_done),
      .ready(core_ready)
  );

  // Clamp every sequencer output while it is unpowered or in reset
  logic awake;
  assign awake = ~sleep & ~wake_sync;

  assign pd_ana    = sleep | wake_meta;
  assign p_trk     = lines[9] & awake;
  assign p_smp_in  = lines[8] & awake;
  assign p_smp_res = lines[7] & awake;
  assign p_hld     = lines[6] & awake;
  assign p_rst     = lines[5] & awake;
  assign p_top     = lines[4] & awake;
  assign p_ref_hi  = lines[3] & awake;
  assign p_ref_lo  = lines[2] & awake;
  assign p_amp     = lines[1] & awake;
  assign p_latch   = lines[0] & awake;
  assign dout      = core_dout & {8{awake}};
  assign done      = core_done & awake;
  assign ready     = core_ready & awake;

endmodule
