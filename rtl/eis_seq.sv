// eisprobe sequencer

`timescale 1ns / 1ps

module eis_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  input  logic       mode,
  output logic       pd_n,
  output logic       rf_short,
  output logic       az1,
  output logic       az2,
  output logic       bypass,
  output logic       strobe,
  output logic       row0_n,
  output logic [7:1] row,
  output logic       col0_n,
  output logic [7:1] col,
  output logic       swap,
  output logic       ref_q,
  output logic [5:0] code,
  output logic [6:0] code_i,
  output logic [6:0] code_q,
  output logic       valid
);

  // Phase lengths in clock cycles
  localparam int AZ_BYPASS_CYCLES = 24;
  localparam int AZ_HOLD_CYCLES   = 8;
  localparam int RELEASE_CYCLES   = 2;
  localparam int SETTLE_CYCLES    = 32;
  localparam int BITS             = 6;
  localparam int BIT_CYCLES       = 3;

  // Cycle of each edge after the start, counted from 0
  localparam int BYPASS_END  = AZ_BYPASS_CYCLES;
  localparam int AZ1_END     = BYPASS_END + AZ_HOLD_CYCLES;
  localparam int AZ2_END     = AZ1_END + 1;
  localparam int SHORT_END   = AZ1_END + RELEASE_CYCLES;
  localparam int SEARCH_START = SHORT_END + SETTLE_CYCLES;
  localparam int LAST_EDGE   = SEARCH_START + BITS * BIT_CYCLES;
  localparam int RESTART_EDGE = LAST_EDGE + 1;

  // Sign decision of quadrature mode at a zero threshold, taken from the end of settling
  // Its strobe and decision fall one bit slot ahead of the MSB trial, so the crossbar is
  // thrown two cycles before the selects leave code 0.
  localparam int SIGN_STROBE = SEARCH_START - BIT_CYCLES;
  localparam int SIGN_DECIDE = SIGN_STROBE + 1;

  logic       run_n;
  logic       gate_open;
  logic       gclk;
  logic [1:0] start_sync;
  logic       ready;

  logic [6:0] cycle;
  logic       running;
  logic       searching;
  logic [5:0] trial;
  logic [2:0] bit_offset;
  logic       decide;
  logic [7:0] row_select;
  logic [7:0] col_select;
  logic       last;
  logic       restart;
  logic [5:0] magnitude_i;
  logic       sign_i;
  logic       sign_q;

  // Clear everything while disabled or in reset
  assign run_n = rst_n & en;

  // Gate the clock ahead of every flop
  // The latch is transparent while clk is low, so the gated clock never has a short pulse
  // from en itself. Only this latch sees clk while en is low.
  always_latch begin
    if (!clk) gate_open = run_n;
  end

  assign gclk = clk & gate_open;

  // Synchronise the release of reset and enable
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) start_sync <= 2'b00;
    else        start_sync <= {start_sync[0], 1'b1};
  end

  assign ready = start_sync[1];

  // Count the edges of one conversion, and stop after the last
  // cycle holds the number of the next edge, so every output below is registered from the
  // edge it belongs to. The sequencer keeps so few flops because their leakage sets the
  // macro's power-down current at 125 C.
  assign running = ready && (cycle <= 7'(LAST_EDGE));

  // Run a second conversion, with the quadrature reference, after the first of mode 1
  // mode comes from eis_pgate's latch, which holds it from en's rise, so it is steady for
  // the whole conversion. ref_q marks the second conversion.
  assign last    = !mode || ref_q;
  assign restart = ready && !last && (cycle == 7'(RESTART_EDGE));

  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n)       cycle <= 7'd0;
    else if (restart) cycle <= 7'd0;
    else if (running) cycle <= cycle + 1'b1;
  end

  // Find the edges that decide a bit, the third of each bit's three
  assign bit_offset = 3'((cycle - 7'(SEARCH_START)) % BIT_CYCLES);
  assign decide     = running && (cycle > 7'(SEARCH_START)) && (bit_offset == 3'd0);

  // Take the sign at code 0, and swap the crossbar for a negative signal
  // cmp is high for a signal above the zero threshold. swap is the sign for the rest of
  // the conversion, and falls again once the search has left code 0 selected.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n)                                        swap <= 1'b0;
    else if (mode && running && cycle == 7'(SIGN_DECIDE)) swap <= !cmp;
    else if (!running || restart)                      swap <= 1'b0;
  end

  // Set the MSB trial, then keep or clear each bit and try the next
  // A bit is kept only when the signal lies above its threshold. With the crossbar thrown
  // the threshold is negative, so the magnitude bit is cmp XOR the sign.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      trial <= 6'd0;
    end else if (restart) begin
      trial <= 6'd0;
    end else if (running && cycle == 7'(SEARCH_START)) begin
      trial <= 6'b100000;
    end else if (decide) begin
      for (int index = 0; index < BITS; index++) begin
        if (cycle == 7'(SEARCH_START + BIT_CYCLES * (BITS - index))) begin
          trial[index] <= cmp ^ swap;
          if (index > 0) trial[index - 1] <= 1'b1;
        end
      end
    end
  end

  // Keep the in-phase result, and take the second conversion's reference
  // Each sign is taken at the last decision, while swap still holds it.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      magnitude_i <= 6'd0;
      sign_i      <= 1'b0;
      sign_q      <= 1'b0;
      ref_q       <= 1'b0;
    end else begin
      if (restart) begin
        magnitude_i <= trial;
        ref_q       <= 1'b1;
      end
      if (mode && running && cycle == 7'(LAST_EDGE)) begin
        if (ref_q) sign_q <= swap;
        else       sign_i <= swap;
      end
    end
  end

  // Register every analog control from the edge count
  // The controls come straight from flops, so the analog blocks never see a decode glitch.
  // pd leaves inverted, like code 0's selects below, so that every output rests low in reset
  // and the isolation on the switched rail holds each with one NMOS.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      pd_n      <= 1'b0;
      rf_short  <= 1'b0;
      az1       <= 1'b0;
      az2       <= 1'b0;
      bypass    <= 1'b0;
      strobe    <= 1'b0;
      searching <= 1'b0;
      valid     <= 1'b0;
    end else begin
      pd_n      <= ready && (cycle < 7'(LAST_EDGE) || !last);
      rf_short  <= running && cycle < 7'(SHORT_END);
      az1       <= running && cycle < 7'(AZ1_END);
      az2       <= running && cycle < 7'(AZ2_END);
      bypass    <= running && cycle < 7'(BYPASS_END);
      strobe    <= running && (((cycle > 7'(SEARCH_START)) && (bit_offset == 3'd2))
                               || (mode && cycle == 7'(SIGN_STROBE)));
      searching <= running && (cycle >= 7'(SEARCH_START)) && (cycle < 7'(LAST_EDGE));
      valid     <= valid || (running && last && cycle == 7'(LAST_EDGE));
    end
  end

  // Select the trial during the search and code 0 otherwise
  // trial and searching change together at most once a bit, two cycles ahead of the strobe,
  // so a short glitch on the selects has settled long before the comparator decides.
  assign row_select = searching ? 8'd1 << trial[5:3] : 8'd1;
  assign col_select = searching ? 8'd1 << trial[2:0] : 8'd1;
  // Give the power mode's code, or the signed codes of quadrature mode, once valid
  // code_i and code_q are sign and magnitude, the sign high for a negative product.
  assign code       = (valid && !mode) ? trial : 6'd0;
  assign code_i     = (valid && mode) ? {sign_i, magnitude_i} : 7'd0;
  assign code_q     = (valid && mode) ? {sign_q, trial} : 7'd0;

  // Send tap 0's selects inverted
  assign row0_n = !row_select[0];
  assign row    = row_select[7:1];
  assign col0_n = !col_select[0];
  assign col    = col_select[7:1];

endmodule
