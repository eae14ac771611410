// adc8 conversion sequencer

module adc_sequencer #(
    parameter int WAKE_CYCLES = 7
) (
    input  logic       gclk,
    input  logic       wake,
    input  logic       start,
    input  logic       d,
    output logic [9:0] lines,
    output logic [7:0] dout,
    output logic       done,
    output logic       ready
);

  localparam int LINES = 10;
  localparam int TRK = 9, SMP_IN = 8, SMP_RES = 7, HLD = 6, RST = 5;
  localparam int TOP = 4, REF_HI = 3, REF_LO = 2, AMP = 1, LATCH = 0;
  localparam logic [LINES-1:0] IDLE_LINES = (1 << TRK) | (1 << SMP_IN) | (1 << RST) | (1 << TOP) | (1 << REF_LO);

  // Count the wake-up clocks
  // WAKE holds every register here in reset until the second synchroniser stage releases it, so READY
  // rises on the WAKE_CYCLES-th rising edge after the release, synchroniser stages included.
  localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);
  logic [COUNT_BITS-1:0] wake_count;
  always_ff @(posedge gclk or posedge wake) begin
    if (wake) begin
      wake_count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 1'b1;
      ready <= (wake_count + 1 >= COUNT_BITS'(WAKE_CYCLES - 2));
    end
  end

  // Step through bits and clocks
  logic       busy, busy_next;
  logic [2:0] bit_index, bit_next;
  logic [1:0] cycle, cycle_next;
  always_comb begin
    busy_next  = busy;
    bit_next   = bit_index;
    cycle_next = cycle + 2'd1;
    if (!busy || (bit_index == 3'd7 && cycle == 2'd3)) begin
      busy_next  = ready && start;
      bit_next   = 3'd0;
      cycle_next = 2'd0;
    end else if (cycle == 2'd3) begin
      bit_next = bit_index + 3'd1;
    end
  end

  // Collect the raw decisions
  logic [7:0] raw;
  always_ff @(posedge gclk or posedge wake) begin
    if (wake) begin
      busy      <= 1'b0;
      bit_index <= 3'd0;
      cycle     <= 2'd0;
      raw       <= '0;
    end else begin
      busy      <= busy_next;
      bit_index <= bit_next;
      cycle     <= cycle_next;
      if (busy && cycle == 2'd0) raw[3'd7 - bit_index] <= d;
    end
  end

  // Line values in each half clock
  function automatic logic [LINES-1:0] lines_of(logic active, logic [2:0] index, logic [1:0] step, logic second,
                                                logic decision);
    logic [LINES-1:0] value;
    logic first_bit, last_bit, residue;
    value     = '0;
    first_bit = index == 3'd0;
    last_bit  = index == 3'd7;
    residue   = !last_bit;
    if (!active) return IDLE_LINES;

    value[TRK]     = (step == 2'd0 && !second) || (last_bit && step != 2'd0);
    value[SMP_IN]  = (first_bit && step == 2'd0) || (last_bit && step != 2'd0);
    value[SMP_RES] = !first_bit && step == 2'd0;
    value[HLD]     = residue && step != 2'd0;
    value[LATCH]   = step == 2'd0 && second;

    value[RST]     = (residue && step == 2'd1) || (last_bit && step != 2'd0) || (first_bit && step == 2'd0);
    value[TOP]     = (residue && (step == 2'd1 || step == 2'd2 || (step == 2'd3 && !second)))
                   || (last_bit && step != 2'd0) || (first_bit && step == 2'd0);
    value[REF_HI]  = residue && decision && (step == 2'd1 || (step == 2'd2 && !second));
    value[REF_LO]  = (residue && !decision && (step == 2'd1 || (step == 2'd2 && !second)))
                   || (first_bit && step == 2'd0 && !second) || (last_bit && step != 2'd0);
    value[AMP]     = residue && ((step == 2'd2 && second) || step == 2'd3);
    return value;
  endfunction

  // Drive each line from a rising-edge and a falling-edge flop
  // A line is the XOR of the two, so each edge moves it at most once and without a glitch.
  logic [LINES-1:0] rise_half, fall_half;
  logic decision_now, decision_next;
  assign decision_now  = raw[3'd7 - bit_index];
  assign decision_next = (busy && cycle == 2'd0) ? d : raw[3'd7 - bit_next];

  always_ff @(posedge gclk or posedge wake) begin
    if (wake) rise_half <= IDLE_LINES;
    else rise_half <= lines_of(busy_next, bit_next, cycle_next, 1'b0, decision_next) ^ fall_half;
  end

  always_ff @(negedge gclk or posedge wake) begin
    if (wake) fall_half <= '0;
    else fall_half <= lines_of(busy, bit_index, cycle, 1'b1, decision_now) ^ rise_half;
  end

  assign lines = rise_half ^ fall_half;

  // Invert the even bits and publish the code
  // The gain of -2 turns every second residue upside down, so b2, b4, b6 and b8 are inverted.
  logic [7:0] code;
  assign code = {raw[7:1], d} ^ 8'b0101_0101;
  always_ff @(posedge gclk or posedge wake) begin
    if (wake) begin
      dout <= '0;
      done <= 1'b0;
    end else begin
      done <= busy && bit_index == 3'd7 && cycle == 2'd0;
      if (busy && bit_index == 3'd7 && cycle == 2'd0) dout <= code;
    end
  end

endmodule
