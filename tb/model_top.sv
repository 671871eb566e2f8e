// eis_model conversion top

`timescale 1ns / 1ps

module eis_model_top #(
  parameter real MIXER_GAIN_DB     = 14.0,
  parameter real MIXER_LAG_DEG     = 0.0,
  parameter real IFAMP_GAIN_DB     = 20.0,
  parameter real LADDER_POLE1_MHZ  = 5.0,
  parameter real LADDER_POLE2_MHZ  = 1.8,
  parameter real DAC_FULL_SCALE_MV = 89.0,
  parameter real DAC_CODE0_MV      = 0.0,
  parameter int  TIMEOUT_CYCLES    = 200
);

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       mode;
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, swap, ref_q, valid;
  logic [7:1] row, col;
  logic [5:0] code;
  logic [6:0] code_i, code_q;
  real        level_dbm, rf_peak_v, phase_deg;
  int         mode_number;
  int         cycles;

  eis_seq sequencer (
    .clk, .rst_n, .en, .cmp, .mode, .pd_n, .rf_short, .az1, .az2, .bypass, .strobe,
    .row0_n, .row, .col0_n, .col, .swap, .ref_q, .code, .code_i, .code_q, .valid
  );

  eis_model #(
    .MIXER_GAIN_DB     (MIXER_GAIN_DB),
    .MIXER_LAG_DEG     (MIXER_LAG_DEG),
    .IFAMP_GAIN_DB     (IFAMP_GAIN_DB),
    .LADDER_POLE1_MHZ  (LADDER_POLE1_MHZ),
    .LADDER_POLE2_MHZ  (LADDER_POLE2_MHZ),
    .DAC_FULL_SCALE_MV (DAC_FULL_SCALE_MV),
    .DAC_CODE0_MV      (DAC_CODE0_MV)
  ) chain (
    .rf_peak_v, .rf_phase_deg (phase_deg), .pd_n, .rf_short, .az1, .az2, .bypass, .strobe,
    .row0_n, .row, .col0_n, .col, .swap, .ref_q, .cmp
  );

  always #10 clk = ~clk;

  // Turn sign and magnitude into a signed number
  function automatic int signed_code(input logic [6:0] value);
    return value[6] ? -int'(value[5:0]) : int'(value[5:0]);
  endfunction

  initial begin
    // Take the level in dBm into 50 ohm and set the peak at the pin
    if (!$value$plusargs("level_dbm=%f", level_dbm)) begin
      $display("error: no +level_dbm given");
      $fatal(1);
    end
    rf_peak_v = $sqrt(0.1 * 10.0 ** (level_dbm / 10.0));

    // Take the spur's phase against the reference, in phase unless given
    if (!$value$plusargs("phase_deg=%f", phase_deg)) phase_deg = 0.0;

    // Take the power mode unless +mode=1 asks for quadrature
    // mode is held for the whole run, as eis_pgate's latch holds it from en's rise.
    if (!$value$plusargs("mode=%d", mode_number)) mode_number = 0;
    if (mode_number != 0 && mode_number != 1) begin
      $display("error: +mode=%0d, expected 0 or 1", mode_number);
      $fatal(1);
    end
    mode = 1'(mode_number);

    // Assert reset after time zero, so the flops see its edge
    #1 rst_n = 1'b0;
    en = 1'b0;

    // Release reset, then enable as the chain rig does
    #4 rst_n = 1'b1;
    #20 en = 1'b1;

    // Wait a bounded number of cycles for valid
    cycles = 0;
    while (valid !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    if (valid !== 1'b1 || $isunknown({code, code_i, code_q})) begin
      $display("error: no valid code after %0d cycles", cycles);
      $fatal(1);
    end

    // Print the power mode's code, or the signed codes of quadrature mode
    if (mode) begin
      $display("code_i = %0d", signed_code(code_i));
      $display("code_q = %0d", signed_code(code_q));
    end else begin
      $display("code = %0d", code);
    end
    $finish;
  end

endmodule
