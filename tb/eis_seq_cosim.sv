// eis_seq for ngspice d_cosim

`timescale 1ns / 1ps

module eis_seq_cosim (
  input  logic [3:0]  inputs,
  output logic [28:0] outputs
);

  // Unpack the one input vector (clk, rst_n, en, cmp)
  logic       pd, rf_short, az1, az2, bypass, strobe, valid;
  logic [7:0] row, col;
  logic [5:0] code;

  eis_seq sequencer (
    .clk      (inputs[3]),
    .rst_n    (inputs[2]),
    .en       (inputs[1]),
    .cmp      (inputs[0]),
    .pd       (pd),
    .rf_short (rf_short),
    .az1      (az1),
    .az2      (az2),
    .bypass   (bypass),
    .strobe   (strobe),
    .row      (row),
    .col      (col),
    .code     (code),
    .valid    (valid)
  );

  // Pack the one output vector, in the order of the deck's bridge
  // The bits that reset high (pd, row[0], col[0]) go out inverted, because d_cosim starts
  // every output at zero. The deck's inverting bridge restores them, so the operating point
  // sees the reset state: pd high and code 0 selected.
  assign outputs = {~pd, rf_short, az1, az2, bypass, strobe, row[7:1], ~row[0], col[7:1], ~col[0],
                    code, valid};

endmodule
