// eis_seq for ngspice d_cosim

`timescale 1ns / 1ps

module eis_seq_cosim (
  input  logic [3:0]  inputs,
  output logic [28:0] outputs
);

  // Unpack the one input vector (clk, rst_n, en, cmp)
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, valid;
  logic [7:1] row, col;
  logic [5:0] code;

  eis_seq sequencer (
    .clk      (inputs[3]),
    .rst_n    (inputs[2]),
    .en       (inputs[1]),
    .cmp      (inputs[0]),
    .pd_n     (pd_n),
    .rf_short (rf_short),
    .az1      (az1),
    .az2      (az2),
    .bypass   (bypass),
    .strobe   (strobe),
    .row0_n   (row0_n),
    .row      (row),
    .col0_n   (col0_n),
    .col      (col),
    .code     (code),
    .valid    (valid)
  );

  // Pack the one output vector, in the order of the deck's bridge
  // Every output rests low in reset, which is also where d_cosim holds them through the
  // operating point.
  assign outputs = {pd_n, rf_short, az1, az2, bypass, strobe, row, row0_n, col, col0_n, code, valid};

endmodule
