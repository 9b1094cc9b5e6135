// Unknown controller outputs after reset, from power-up and mid-run

`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_SLOT = 6.25;

  logic clk = 1'b0;
  logic comp = 1'b0;
  logic force_mode = 1'b0;
  logic [6:0] fcode = 7'd0;

  always #(HALF_SLOT) clk = ~clk;

  // Known inputs throughout, so that any unknown output comes from the controller itself
  always @(posedge clk)
    comp <= #1.5 1'($urandom_range(0, 1));

  always @(negedge clk) begin
    force_mode <= #2 ($urandom_range(0, 3) == 0);
    fcode      <= #2 7'($urandom_range(0, 127));
  end

  // One controller released first in a CLK-high half, the other in a CLK-low half
  int   unknowns_high, unknowns_low, checks_high, checks_low;
  logic done_high, done_low;

  reset_case #(.NAME("high first"), .FIRST_IN_HIGH(1'b1)) high_first (
    .clk, .comp, .force_mode, .fcode,
    .unknowns(unknowns_high), .checks(checks_high), .done(done_high));

  reset_case #(.NAME("low first"), .FIRST_IN_HIGH(1'b0)) low_first (
    .clk, .comp, .force_mode, .fcode,
    .unknowns(unknowns_low), .checks(checks_low), .done(done_low));

  // Summary, read by camshare.logic
  initial begin
    wait (done_high && done_low);
    $display("reset_releases = 4");
    $display("reset_checks = %0d", checks_high + checks_low);
    $display("reset_unknowns = %0d", unknowns_high + unknowns_low);
    $finish;
  end

endmodule

// Power-up with RST_N low and CLK running, a release, then a reset during a conversion and a
// release in the other CLK half. Every output bit is checked after each release, 1 ns after
// each CLK edge and in the middle of each half, over CHECK_FRAMES frames.
module reset_case #(
  parameter string NAME          = "case",
  parameter bit    FIRST_IN_HIGH = 1'b1
) (
  input  logic       clk,
  input  logic       comp,
  input  logic       force_mode,
  input  logic [6:0] fcode,
  output int         unknowns,
  output int         checks,
  output logic       done
);

  localparam real HALF_SLOT    = 6.25;
  localparam real RELEASE_AT   = 2.0;   // ns into the CLK half
  localparam int  HOLD_PERIODS = 2;
  localparam int  CHECK_FRAMES = 4;
  localparam int  RUN_SLOTS    = 23;    // falling edges from the end of the checks to the mid-run reset
  localparam int  MAX_REPORT   = 10;

  logic rst_n;
  logic in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b;
  logic sel_a, sel_b, share_a, share_b, crst, stb;
  logic [15:0] en_a, en_b;
  logic a8u, a8d, a4u, a4d, a2u, a2d;
  logic b8u, b8d, b4u, b4d, b2u, b2d;
  logic l4u, l4d, l2u, l2d, l1u, l1d;
  logic [6:0] dout;
  logic dvalid, dbank;

  camshare_ctrl dut (.*);

  logic [72:0] all_outputs;

  assign all_outputs = {in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b, sel_a, sel_b,
                        share_a, share_b, crst, stb, en_a, en_b, a8u, a8d, a4u, a4d, a2u, a2d,
                        b8u, b8d, b4u, b4d, b2u, b2d, l4u, l4d, l2u, l2d, l1u, l1d,
                        dout, dvalid, dbank};

  // Edges held by the reset
  int rises_in_reset = 0, falls_in_reset = 0;

  always @(posedge clk) if (rst_n === 1'b0) rises_in_reset++;
  always @(negedge clk) if (rst_n === 1'b0) falls_in_reset++;

  initial begin
    unknowns = 0;
    checks   = 0;
    done     = 1'b0;
  end

  // Checks
  int reports = 0;

  task automatic check_outputs(input string phase);
    int bits = 0;
    for (int i = 0; i < 73; i++)
      if ($isunknown(all_outputs[i]))
        bits++;
    checks++;
    unknowns += bits;
    if (bits > 0 && reports++ < MAX_REPORT)
      $display("%0.2f ns %s, %s: %0d unknown outputs %b", $realtime, NAME, phase, bits, all_outputs);
  endtask

  task automatic assert_reset;
    rst_n = 1'b0;
    rises_in_reset = 0;
    falls_in_reset = 0;
    repeat (HOLD_PERIODS) @(posedge clk);
  endtask

  // Every reset here holds a rising and a falling edge. A stopped clock and a reset shorter than
  // a period are the start-up cases of schedule_tb.
  task automatic release_reset(input logic in_high, input string phase);
    if (in_high) @(posedge clk);
    else         @(negedge clk);
    #(RELEASE_AT);
    if (rises_in_reset == 0 || falls_in_reset == 0)
      $fatal(1, "%s: reset held %0d rising and %0d falling edges", NAME, rises_in_reset,
             falls_in_reset);
    rst_n = 1'b1;
    #1 check_outputs(phase);
    repeat (CHECK_FRAMES * 32) begin
      @(clk);
      #1 check_outputs(phase);
      #(HALF_SLOT / 2.0 - 1.0) check_outputs(phase);
    end
  endtask

  initial begin
    // power-up
    assert_reset();
    release_reset(FIRST_IN_HIGH, "power-up");

    // mid-run, inside a slot
    repeat (RUN_SLOTS) @(negedge clk);
    #3;
    assert_reset();
    release_reset(!FIRST_IN_HIGH, "mid-run");

    done = 1'b1;
  end

endmodule
