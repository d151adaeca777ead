// Conversion sequencer and successive-approximation register of the mosnib ADC.

`timescale 1ns / 1ps

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous, active low
  input  logic       range_sel,  // 0: 0.8 Vpp, 1: 1.6 Vpp
  input  logic       comp,       // 1: input above the DAC, keep the bit
  output logic [9:0] dout,
  output logic       done,
  output logic       track_h,
  output logic       track_l,
  output logic       top_on,
  output logic       latch_clk,
  output logic [9:0] up,
  output logic [9:0] dn,
  output logic       up_dummy,
  output logic       dn_dummy
);

  // RESET SYNCHRONISER
  // Release is taken on the falling edge, so when rst_n rises while clk is
  // high the next rising edge already starts cycle 0.
  logic run_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_n <= 1'b1;
    else        run_n <= 1'b0;

  logic areset_n;
  assign areset_n = ~run_n;

  // CYCLE COUNTER
  // The counter rests at 15 under reset, so the first rising edge after
  // release enters cycle 0.
  logic [3:0] cycle;
  logic [3:0] cycle_next;

  assign cycle_next = cycle + 4'd1;

  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) cycle <= 4'd15;
    else           cycle <= cycle_next;

  // MODE CAPTURE
  // RANGE is taken at the falling edge of cycle 15, and every register below
  // reads range_q, so a pin that moves near that edge still gives one range for
  // the whole conversion. The flop has no reset because cycle rests at 15 under
  // reset, so it follows the pin until the release edge and takes it there.
  logic range_q;     // range of the next or current conversion

  always_ff @(negedge clk)
    if (cycle == 4'd15) range_q <= range_sel;

  // VALID FLAG
  logic range_last;  // range of the previous conversion
  logic primed;      // one conversion has started since reset
  logic valid;       // this conversion gets a done pulse

  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) begin
      range_last <= 1'b0;
      primed     <= 1'b0;
      valid      <= 1'b0;
    end else if (cycle_next == 4'd0) begin
      range_last <= range_q;
      primed     <= 1'b1;
      valid      <= primed && (range_q == range_last);
    end

  // SAR REGISTER AND DRIVERS
  // In the conversion phase up holds the trial code and dn its complement.
  logic       tracking_next;  // cycles 0 to 4, plates sampling or held
  logic [9:0] code_next;
  logic [3:0] bit_index;

  assign tracking_next = (cycle_next <= 4'd4);
  assign bit_index     = 4'd15 - cycle_next;  // bit decided entering cycles 6 to 15

  always_comb begin
    code_next = up;
    if (cycle_next == 4'd5)
      code_next = 10'b10_0000_0000;
    else if (cycle_next >= 4'd6) begin
      code_next[bit_index] = comp;
      if (bit_index != 4'd0)
        code_next[bit_index - 4'd1] = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) begin
      up       <= '0;
      dn       <= '1;
      up_dummy <= 1'b0;
      dn_dummy <= 1'b1;
    end else if (tracking_next) begin
      up_dummy <= 1'b0;
      if (range_q) begin
        // b9 samples, b8 held at +1, b7 to b0 and the dummy at -1
        up       <= 10'b01_0000_0000;
        dn       <= 10'b00_1111_1111;
        dn_dummy <= 1'b1;
      end else begin
        up       <= '0;
        dn       <= '0;
        dn_dummy <= 1'b0;
      end
    end else begin
      up       <= code_next;
      dn       <= ~code_next;
      up_dummy <= 1'b0;
      dn_dummy <= 1'b1;
    end

  // OUTPUT REGISTER
  // dout takes the next state so that bit 0 is the decision, not the trial.
  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n)                dout <= '0;
    else if (cycle_next == 4'd15) dout <= code_next;

  // DONE
  // Taken on the falling edge, half a cycle after dout loads, so a receiver
  // that captures dout on the rising edge of done has half a cycle of setup.
  always_ff @(negedge clk or negedge areset_n)
    if (!areset_n) done <= 1'b0;
    else           done <= (cycle == 4'd15) && valid;

  // TOP-PLATE SWITCH
  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) top_on <= 1'b1;
    else           top_on <= (cycle_next <= 4'd3);

  // TRACK AND LATCH CLOCK
  // These change on both clock edges. Each is the XOR of a rising-edge and a
  // falling-edge flop, and only one of the two toggles at any edge, so the
  // outputs are free of glitches.
  logic track_h_rise, track_h_fall;
  logic track_l_rise, track_l_fall;
  logic latch_rise, latch_fall;

  assign track_h   = track_h_rise ^ track_h_fall;
  assign track_l   = track_l_rise ^ track_l_fall;
  assign latch_clk = latch_rise ^ latch_fall;

  always_ff @(posedge clk or negedge areset_n)
    if (!areset_n) begin
      track_h_rise <= 1'b0;
      track_l_rise <= 1'b0;
      latch_rise   <= 1'b0;
    end else begin
      track_h_rise <= tracking_next ^ track_h_fall;
      track_l_rise <= (tracking_next && !range_q) ^ track_l_fall;
      latch_rise   <= latch_fall;  // strobe ends at every rising edge
    end

  logic strobe_cycle;
  logic track_cycle;

  assign strobe_cycle = (cycle >= 4'd5) && (cycle <= 4'd14);
  assign track_cycle  = (cycle <= 4'd3);

  always_ff @(negedge clk or negedge areset_n)
    if (!areset_n) begin
      track_h_fall <= 1'b0;
      track_l_fall <= 1'b0;
      latch_fall   <= 1'b0;
    end else begin
      track_h_fall <= track_cycle ^ track_h_rise;
      track_l_fall <= (track_cycle && !range_q) ^ track_l_rise;
      latch_fall   <= strobe_cycle ^ latch_rise;
    end

endmodule
