// eis_seq for ngspice d_cosim

`timescale 1ns / 1ps

module eis_seq_cosim (
  input  logic [4:0]  inputs,
  output logic [23:0] controls,
  output logic [20:0] results
);

  // Unpack the one input vector (clk, rst_n, en, cmp, mode)
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, swap, ref_q, valid;
  logic [7:1] row, col;
  logic [5:0] code;
  logic [6:0] code_i, code_q;

  eis_seq sequencer (
    .clk      (inputs[4]),
    .rst_n    (inputs[3]),
    .en       (inputs[2]),
    .cmp      (inputs[1]),
    .mode     (inputs[0]),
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
    .swap     (swap),
    .ref_q    (ref_q),
    .code     (code),
    .code_i   (code_i),
    .code_q   (code_q),
    .valid    (valid)
  );

  // Pack the outputs into two vectors, in the order of the deck's bridge
  // Icarus hands d_cosim one 32-bit word a port, and a wider port hung ngspice at its first
  // output change, so the 45 outputs leave in two ports that d_cosim joins in this order.
  // Every output rests low in reset, which is also where d_cosim holds them through the
  // operating point.
  assign controls = {pd_n, rf_short, az1, az2, bypass, strobe, row, row0_n, col, col0_n, swap, ref_q};
  assign results  = {code, code_i, code_q, valid};

endmodule
