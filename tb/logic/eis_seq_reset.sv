// Sequencer reset test

`timescale 1ns / 1ps

module eis_seq_reset;

  localparam real CLOCK_NS      = 20.0;
  localparam int  CYCLE_LIMIT   = 400;
  localparam int  ENABLE_CYCLES = 100;
  localparam int  OUTPUT_BITS   = 29;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  real        rf_peak_v    = 0.7e-3;
  real        rf_phase_deg = 0.0;
  logic       cmp;
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, valid;
  logic [7:1] row_high, col_high;
  logic [5:0] code;
  logic       pd;
  logic [7:0] row, col;

  eis_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .cmp      (cmp),
    .pd_n     (pd_n),
    .rf_short (rf_short),
    .az1      (az1),
    .az2      (az2),
    .bypass   (bypass),
    .strobe   (strobe),
    .row0_n   (row0_n),
    .row      (row_high),
    .col0_n   (col0_n),
    .col      (col_high),
    .code     (code),
    .valid    (valid)
  );

  eis_model model (
    .rf_peak_v    (rf_peak_v),
    .rf_phase_deg (rf_phase_deg),
    .pd_n         (pd_n),
    .rf_short     (rf_short),
    .az1          (az1),
    .az2          (az2),
    .bypass       (bypass),
    .strobe       (strobe),
    .row0_n       (row0_n),
    .row          (row_high),
    .col0_n       (col0_n),
    .col          (col_high),
    .cmp          (cmp)
  );

  // Check the controls as the macro sees them, with eis_pgate's inverters
  assign pd  = !pd_n;
  assign row = {row_high, !row0_n};
  assign col = {col_high, !col0_n};

  always #(CLOCK_NS / 2) clk = ~clk;

  // Bound the test by a cycle count
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("reset test stopped after %0d cycles without reaching its end", CYCLE_LIMIT);
      $fatal(1);
    end
  end

  // Gather the output bits and name each
  wire [OUTPUT_BITS-1:0] outputs = {pd, rf_short, az1, az2, bypass, strobe, row, col, code, valid};

  function automatic string bit_name(input int index);
    if (index == 28) return "pd";
    if (index == 27) return "rf_short";
    if (index == 26) return "az1";
    if (index == 25) return "az2";
    if (index == 24) return "bypass";
    if (index == 23) return "strobe";
    if (index >= 15) return $sformatf("row[%0d]", index - 15);
    if (index >= 7)  return $sformatf("col[%0d]", index - 7);
    if (index >= 1)  return $sformatf("code[%0d]", index - 1);
    return "valid";
  endfunction

  // Mark the unknown output bits
  logic [OUTPUT_BITS-1:0] unknown_en_low  = '0;
  logic [OUTPUT_BITS-1:0] unknown_en_high = '0;

  function automatic logic [OUTPUT_BITS-1:0] unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    for (int index = 0; index < OUTPUT_BITS; index++)
      unknown_bits[index] = (value[index] !== 1'b0) && (value[index] !== 1'b1);
  endfunction

  // Count and name the unknown bits of one window
  function automatic int report(input string window, input logic [OUTPUT_BITS-1:0] unknown);
    int count = 0;
    for (int index = OUTPUT_BITS - 1; index >= 0; index--)
      if (unknown[index]) begin
        $display("unknown %s: %s", window, bit_name(index));
        count++;
      end
    return count;
  endfunction

  int en_low_count, en_high_count;

  initial begin
    // Assert reset at 1 ns, as at power-up
    // rst_n and en start unknown, because inputs declared low at time zero give run_n no
    // falling edge that Icarus sees, and the clear would never act.
    #1;
    rst_n = 1'b0;
    en    = 1'b0;
    $display("reset asserted at 1 ns with en low");

    // Sample twice a cycle with reset held, then after its release between clock edges
    #1;
    unknown_en_low |= unknown_bits(outputs);
    repeat (8) begin
      @(clk);
      #5;
      unknown_en_low |= unknown_bits(outputs);
    end
    @(posedge clk);
    #7;
    rst_n = 1'b1;
    $display("reset released at %0t ps with en low", $time);
    #1;
    unknown_en_low |= unknown_bits(outputs);
    repeat (8) begin
      @(clk);
      #5;
      unknown_en_low |= unknown_bits(outputs);
    end

    // Sample twice a cycle through a conversion and the held code
    en = 1'b1;
    $display("en raised at %0t ps", $time);
    repeat (2 * ENABLE_CYCLES) begin
      @(clk);
      #5;
      unknown_en_high |= unknown_bits(outputs);
    end
    $display("valid %b with code %0d after %0d cycles of en", valid, code, ENABLE_CYCLES);

    en_low_count  = report("with en low after reset", unknown_en_low);
    en_high_count = report("after en rises", unknown_en_high);
    $display("unknowns with en low: %0d, after en rises: %0d", en_low_count, en_high_count);
    $display("reset_unknowns = %0d", en_low_count + en_high_count);
    $finish;
  end

endmodule
