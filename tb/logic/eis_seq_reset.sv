// Sequencer reset test

`timescale 1ns / 1ps

module eis_seq_reset;

  localparam real CLOCK_NS      = 20.0;
  localparam int  CYCLE_LIMIT   = 800;
  localparam int  ENABLE_CYCLES = 200;
  localparam int  OUTPUT_BITS   = 45;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       mode;
  real        rf_peak_v    = 0.7e-3;
  real        rf_phase_deg = -60.0;
  logic       cmp;
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, swap, ref_q, valid;
  logic [7:1] row_high, col_high;
  logic [5:0] code;
  logic [6:0] code_i, code_q;
  logic       pd;
  logic [7:0] row, col;

  eis_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .cmp      (cmp),
    .mode     (mode),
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
    .swap     (swap),
    .ref_q    (ref_q),
    .code     (code),
    .code_i   (code_i),
    .code_q   (code_q),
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
    .swap         (swap),
    .ref_q        (ref_q),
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
  wire [OUTPUT_BITS-1:0] outputs = {pd, rf_short, az1, az2, bypass, strobe, row, col, swap, ref_q,
                                    code, code_i, code_q, valid};

  function automatic string bit_name(input int index);
    if (index == 44) return "pd";
    if (index == 43) return "rf_short";
    if (index == 42) return "az1";
    if (index == 41) return "az2";
    if (index == 40) return "bypass";
    if (index == 39) return "strobe";
    if (index >= 31) return $sformatf("row[%0d]", index - 31);
    if (index >= 23) return $sformatf("col[%0d]", index - 23);
    if (index == 22) return "swap";
    if (index == 21) return "ref_q";
    if (index >= 15) return $sformatf("code[%0d]", index - 15);
    if (index >= 8)  return $sformatf("code_i[%0d]", index - 8);
    if (index >= 1)  return $sformatf("code_q[%0d]", index - 1);
    return "valid";
  endfunction

  // Mark the unknown output bits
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

  // Sample twice a cycle for a number of cycles, and gather the unknown bits
  task automatic sample(input int count, inout logic [OUTPUT_BITS-1:0] unknown);
    repeat (2 * count) begin
      @(clk);
      #5;
      unknown |= unknown_bits(outputs);
    end
  endtask

  // Reset with en low, release reset, then run a whole conversion in one mode
  // mode is set while en is low, as eis_pgate's latch would pass it, and held.
  task automatic reset_and_run(input bit level, output int en_low_count,
                               output int en_high_count);
    logic [OUTPUT_BITS-1:0] unknown_en_low, unknown_en_high;
    unknown_en_low  = '0;
    unknown_en_high = '0;
    rst_n = 1'b0;
    en    = 1'b0;
    mode  = level;
    $display("reset asserted at %0t ps with en low in mode %0d", $time, level);

    // Sample with reset held, then after its release between clock edges
    #1;
    unknown_en_low |= unknown_bits(outputs);
    sample(4, unknown_en_low);
    @(posedge clk);
    #7;
    rst_n = 1'b1;
    $display("reset released at %0t ps with en low", $time);
    #1;
    unknown_en_low |= unknown_bits(outputs);
    sample(4, unknown_en_low);

    // Sample through the conversion and the held codes
    en = 1'b1;
    $display("en raised at %0t ps", $time);
    sample(ENABLE_CYCLES, unknown_en_high);
    $display("valid %b with code %0d, code_i %b and code_q %b after %0d cycles of en", valid,
             code, code_i, code_q, ENABLE_CYCLES);
    en = 1'b0;

    en_low_count  = report($sformatf("with en low after reset in mode %0d", level),
                           unknown_en_low);
    en_high_count = report($sformatf("after en rises in mode %0d", level), unknown_en_high);
    $display("unknowns in mode %0d with en low: %0d, after en rises: %0d", level,
             en_low_count, en_high_count);
  endtask

  int power_low, power_high, quadrature_low, quadrature_high;

  initial begin
    // Assert reset at 1 ns, as at power-up
    // rst_n, en and mode start unknown, because inputs declared low at time zero give run_n
    // no falling edge that Icarus sees, and the clear would never act.
    #1;
    reset_and_run(1'b0, power_low, power_high);

    // Reset again from the held codes, and run a quadrature measurement
    @(posedge clk);
    #3;
    reset_and_run(1'b1, quadrature_low, quadrature_high);

    $display("reset_unknowns = %0d", power_low + power_high + quadrature_low + quadrature_high);
    $finish;
  end

endmodule
