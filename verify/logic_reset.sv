// adc8 control logic reset test

`timescale 1ns / 1ps

module logic_reset;

  localparam real CLOCK_NS = 250.0;
  localparam real HALF_NS = CLOCK_NS / 2;
  localparam real STOPPED_NS = 1030.0;
  localparam int WAKE_CYCLES = 7;
  localparam int HELD_CLOCKS = 4;
  localparam int RUN_CLOCKS = WAKE_CYCLES + 5;
  localparam int CASES = 4;
  localparam int OUTPUTS = 22;

  int unknown_outputs = 0;
  int checks = 0;
  int finished = 0;

  function automatic string output_name(int index);
    case (index)
      21: return "p_trk";
      20: return "p_smp_in";
      19: return "p_smp_res";
      18: return "p_hld";
      17: return "p_rst";
      16: return "p_top";
      15: return "p_ref_hi";
      14: return "p_ref_lo";
      13: return "p_amp";
      12: return "p_latch";
      11: return "pd_ana";
      10: return "core_off";
      9: return "done";
      8: return "ready";
      default: return $sformatf("dout[%0d]", index);
    endcase
  endfunction

  // One adc_ctrl for each way into reset
  // Cases 0 and 1 reset by RST_N, cases 2 and 3 by PD. The clock stops low in cases 0 and 2, high in 1 and 3.
  for (genvar i = 0; i < CASES; i++) begin : g_case
    localparam bit BY_PD = i >= 2;
    localparam bit CLOCK_HIGH = i % 2;

    logic clk = CLOCK_HIGH;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic start = 1'b0;
    logic d = 1'b0;
    logic [OUTPUTS-1:0] observed;
    bit [OUTPUTS-1:0] unknown = '0;

    adc_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) control (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .start    (start),
        .d        (d),
        .p_trk    (observed[21]),
        .p_smp_in (observed[20]),
        .p_smp_res(observed[19]),
        .p_hld    (observed[18]),
        .p_rst    (observed[17]),
        .p_top    (observed[16]),
        .p_ref_hi (observed[15]),
        .p_ref_lo (observed[14]),
        .p_amp    (observed[13]),
        .p_latch  (observed[12]),
        .pd_ana   (observed[11]),
        .core_off (observed[10]),
        .done     (observed[9]),
        .ready    (observed[8]),
        .dout     (observed[7:0])
    );

    // Count each output bit once when it is first unknown
    task automatic check(string moment);
      string label;
      if (BY_PD) label = "PD";
      else label = "RST_N";
      if (CLOCK_HIGH) label = {label, ", CLK stopped high"};
      else label = {label, ", CLK stopped low"};
      checks++;
      for (int index = OUTPUTS - 1; index >= 0; index--) begin
        if (!unknown[index] && (observed[index] === 1'bx || observed[index] === 1'bz)) begin
          unknown[index] = 1'b1;
          unknown_outputs++;
          $display("logic_reset: %0.1f ns: %s is %b %s (%s)", $realtime, output_name(index), observed[index], moment,
                   label);
        end
      end
    endtask

    task automatic run_clock(int count, string moment);
      repeat (count) begin
        #(HALF_NS / 2);
        clk = ~clk;
        #(HALF_NS / 2);
        check(moment);
        #(HALF_NS / 2);
        clk = ~clk;
        #(HALF_NS / 2);
        check(moment);
      end
    endtask

    initial begin
      // Assert reset after time zero with the clock stopped
      #1.0;
      if (BY_PD) pd = 1'b1;
      else rst_n = 1'b0;
      #1.0;
      check("with reset just asserted");
      #STOPPED_NS;
      check("with reset held");

      // Clock under reset, then stop again
      run_clock(HELD_CLOCKS, "with reset held and the clock running");
      #STOPPED_NS;

      // Release with the clock stopped
      rst_n = 1'b1;
      pd = 1'b0;
      #1.0;
      check("just after release");
      #STOPPED_NS;
      check("after release");

      // Run past READY
      run_clock(RUN_CLOCKS, "with the clock running after release");
      if (observed[8] !== 1'b1) begin
        $fatal(1, "logic_reset: READY is %b after %0d clocks in case %0d, so the logic never woke up", observed[8],
               RUN_CLOCKS, i);
      end
      finished++;
    end
  end

  // Report
  initial begin
    wait (finished == CASES);
    $display("logic_reset: %0d cases, %0d instants checked", CASES, checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
