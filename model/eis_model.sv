// eis_core real-number model

`timescale 1ns / 1ps

module eis_model #(
  // Block figures at one corner, named after the model bench's figures that set them
  parameter real MIXER_GAIN_DB     = 14.0,   // model.mixer_gain_db, spur in phase
  parameter real MIXER_LAG_DEG     = 0.0,    // model.mixer_lag_deg, quadrature over in-phase output
  parameter real IFAMP_GAIN_DB     = 20.0,   // model.ifamp_gain_db, through the ladder at 1 kHz
  parameter real LADDER_POLE1_MHZ  = 5.0,    // model.ladder_pole1_mhz, amplifier output
  parameter real LADDER_POLE2_MHZ  = 1.8,    // model.ladder_pole2_mhz, ladder
  parameter real DAC_FULL_SCALE_MV = 89.0,   // model.dac_full_scale_mv, 64 codes, fed by eis_bias
  parameter real DAC_CODE0_MV      = 0.0,    // model.dac_code0_mv
  parameter real OFFSET_MV         = 0.0,    // left after auto-zero, at the comparator input
  parameter real RAW_OFFSET_MV     = 0.0,    // at the ladder output before auto-zero
  parameter real STEP_NS           = 1.0
) (
  input  real        rf_peak_v,      // spur peak at rf_in
  input  real        rf_phase_deg,   // spur phase against the reference
  input  logic       pd_n,
  input  logic       rf_short,
  input  logic       az1,
  input  logic       az2,
  input  logic       bypass,
  input  logic       strobe,
  input  logic       row0_n,
  input  logic [7:1] row,
  input  logic       col0_n,
  input  logic [7:1] col,
  input  logic       swap,           // sign crossbar thrown
  input  logic       ref_q,          // reference advanced by 90 degrees
  output logic       cmp
);

  localparam real PI = 3.14159265358979;

  real mixer_gain, ifamp_gain, lag_rad, reference_rad;
  real decay1, decay2;
  real product, ladder_in, node1, ladder_out;
  real stored_signal, stored_dac, dac_mv, dac_v, crossbar;
  logic select_ok;
  logic pd;
  logic [7:0] row_select, col_select;

  // Turn back the controls that eis_pgate inverts
  assign pd         = !pd_n;
  assign row_select = {row, !row0_n};
  assign col_select = {col, !col0_n};

  initial begin
    mixer_gain = 10.0 ** (MIXER_GAIN_DB / 20.0);
    ifamp_gain = 10.0 ** (IFAMP_GAIN_DB / 20.0);
    lag_rad    = MIXER_LAG_DEG * PI / 180.0;
    decay1     = $exp(-2.0 * PI * LADDER_POLE1_MHZ * 1.0e6 * STEP_NS * 1.0e-9);
    decay2     = $exp(-2.0 * PI * LADDER_POLE2_MHZ * 1.0e6 * STEP_NS * 1.0e-9);
    node1         = 0.0;
    ladder_out    = 0.0;
    stored_signal = 0.0;
    stored_dac    = 0.0;
  end

  // Decode the one-hot tap select
  function automatic int one_hot_index(input logic [7:0] lines);
    one_hot_index = -1;
    if ($countones(lines) == 1 && !$isunknown(lines))
      for (int index = 0; index < 8; index++)
        if (lines[index]) one_hot_index = index;
  endfunction

  always @* begin
    select_ok = (one_hot_index(row_select) >= 0) && (one_hot_index(col_select) >= 0);
    dac_mv    = DAC_CODE0_MV + (8 * one_hot_index(row_select) + one_hot_index(col_select))
                * DAC_FULL_SCALE_MV / 64.0;
    dac_v     = dac_mv * 1.0e-3;
  end

  // Product at the mixer output, the reference advanced a quarter turn by ref_q
  // The mixer gain is taken with the spur in phase, so the lag is divided out again.
  always @* begin
    reference_rad = (ref_q === 1'b1) ? PI / 2.0 : 0.0;
    if (pd === 1'b1 || rf_short === 1'b1)
      product = 0.0;
    else
      product = mixer_gain * rf_peak_v * $cos(rf_phase_deg * PI / 180.0 - reference_rad - lag_rad)
                / $cos(lag_rad);
  end

  // Step the IF amplifier and the ladder's two poles
  // The bypass shorts the ladder's series resistors, so both nodes follow the input.
  always #(STEP_NS) begin
    ladder_in = (pd === 1'b1) ? 0.0 : ifamp_gain * product + RAW_OFFSET_MV * 1.0e-3;
    if (bypass === 1'b1) begin
      node1      = ladder_in;
      ladder_out = ladder_in;
    end else begin
      node1      = ladder_in + (node1 - ladder_in) * decay1;
      ladder_out = node1 + (ladder_out - node1) * decay2;
    end

    // Store the chain and the threshold while either stage is auto-zeroed
    if (az1 === 1'b1 || az2 === 1'b1) begin
      stored_signal = ladder_out;
      stored_dac    = dac_v;
    end
  end

  // Decide on each strobe, hold until the next, clear in power-down
  // A select that is not one-hot leaves the DAC floating, and an unknown swap leaves the
  // crossbar unknown, so the decision is unknown in either case. With swap high the crossbar
  // puts the DAC's step on the other reference capacitor, so it enters with the opposite sign.
  always @(posedge strobe or posedge pd) begin
    crossbar = (swap === 1'b1) ? -1.0 : 1.0;
    if (pd === 1'b1)
      cmp <= 1'b0;
    else if (!select_ok || $isunknown(swap))
      cmp <= 1'bx;
    else
      cmp <= ((ladder_out - stored_signal) - crossbar * (dac_v - stored_dac) + OFFSET_MV * 1.0e-3) > 0.0;
  end

  initial cmp = 1'b0;

endmodule
