// d_cosim view of the controller for ngspice with Icarus

`timescale 1ns/1ps

// d_cosim joins the first node of each bracketed list to the highest bit of the vector, so the
// concatenations below follow the node order of the controller subcircuit exactly. The enables
// are listed from en_a0 up, which reverses them against en_a[15:0].
//
// The Icarus shim of d_cosim handles at most 32 bits a port: a wider port hung ngspice at the
// first change above bit 31. The 73 outputs therefore leave on three ports, highest bits first,
// which the shim lays end to end in their order here, so ngspice still sees one output vector.
module camshare_ctrl_cosim (
  input  logic [10:0] digital_in,
  output logic [31:0] digital_out_high,
  output logic [31:0] digital_out_middle,
  output logic [8:0]  digital_out_low
);

  logic [72:0] digital_out;

  assign {digital_out_high, digital_out_middle, digital_out_low} = digital_out;

  logic        clk, rst_n, comp, force_mode;
  logic [6:0]  fcode;

  logic        in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b;
  logic        sel_a, sel_b, share_a, share_b, crst, stb;
  logic [15:0] en_a, en_b, en_a_listed, en_b_listed;
  logic        a8u, a8d, a4u, a4d, a2u, a2d;
  logic        b8u, b8d, b4u, b4d, b2u, b2d;
  logic        l4u, l4d, l2u, l2d, l1u, l1d;
  logic [6:0]  dout;
  logic        dvalid, dbank;

  assign {clk, rst_n, comp, force_mode, fcode} = digital_in;

  camshare_ctrl controller (.*);

  always_comb
    for (int k = 0; k < 16; k++) begin
      en_a_listed[15 - k] = en_a[k];
      en_b_listed[15 - k] = en_b[k];
    end

  assign digital_out = {in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b, sel_a, sel_b,
                        share_a, share_b, crst, stb, en_a_listed, en_b_listed,
                        a8u, a8d, a4u, a4d, a2u, a2d,
                        b8u, b8d, b4u, b4d, b2u, b2d,
                        l4u, l4d, l2u, l2d, l1u, l1d,
                        dout, dvalid, dbank};

endmodule
