// Self-checking testbench for the camshare controller

`timescale 1ns/1ps

module schedule_tb;

  localparam real PERIOD     = 12.5;
  localparam real HALF_SLOT  = PERIOD / 2.0;
  localparam int  FRAMES     = 400;
  localparam int  RESET_AT   = 211;   // frame of the mid-run reset
  localparam int  SHORT_AT   = 307;   // frame of the reset that holds no CLK edge
  localparam int  MAX_REPORT = 20;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic comp = 1'b0;
  logic force_mode = 1'b0;
  logic [6:0] fcode = 7'd0;

  logic in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b;
  logic sel_a, sel_b, share_a, share_b, crst, stb;
  logic [15:0] en_a, en_b;
  logic a8u, a8d, a4u, a4d, a2u, a2d;
  logic b8u, b8d, b4u, b4d, b2u, b2d;
  logic l4u, l4d, l2u, l2d, l1u, l1d;
  logic [6:0] dout;
  logic dvalid, dbank;

  camshare_ctrl dut (.*);

  always #(HALF_SLOT) clk = ~clk;

  int schedule_failures = 0;
  int code_failures = 0;
  int startup_failures = 0;
  int reports = 0;

  task automatic fail_schedule(input string message);
    schedule_failures++;
    if (reports++ < MAX_REPORT)
      $display("%0.2f ns schedule: %s", $realtime, message);
  endtask

  task automatic fail_code(input string message);
    code_failures++;
    if (reports++ < MAX_REPORT)
      $display("%0.2f ns code: %s", $realtime, message);
  endtask

  // Output groups
  logic [72:0] all_outputs;
  logic [5:0]  a_up, a_dn, b_up, b_dn;

  assign all_outputs = {in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b, sel_a, sel_b,
                        share_a, share_b, crst, stb, en_a, en_b, a8u, a8d, a4u, a4d, a2u, a2d,
                        b8u, b8d, b4u, b4d, b2u, b2d, l4u, l4d, l2u, l2d, l1u, l1d,
                        dout, dvalid, dbank};

  // Group state of bank A, bank B and the LSB section, bit i stepping with b(i+1)
  assign a_up = {a8u, a4u, a2u, l4u, l2u, l1u};
  assign a_dn = {a8d, a4d, a2d, l4d, l2d, l1d};
  assign b_up = {b8u, b4u, b2u, l4u, l2u, l1u};
  assign b_dn = {b8d, b4d, b2d, l4d, l2d, l1d};

  // Comparator model
  // An ideal quantizer in LSB units: the held differential input less the DAC, with 32, 16, 8
  // LSB for the bank groups and 4, 2, 1 LSB for the LSB section. A group at d pulls p down.
  real held = 0.0;

  function automatic real dac_lsb(input logic [5:0] up, input logic [5:0] dn);
    real sum = 0.0;
    for (int i = 0; i < 6; i++)
      sum += real'(1 << i) * ((dn[i] ? 1.0 : 0.0) - (up[i] ? 1.0 : 0.0));
    return sum;
  endfunction

  real residue;

  always @(posedge clk)
    if (stb) begin
      residue = held
                - (sel_a ? dac_lsb({a8u, a4u, a2u, 3'b0}, {a8d, a4d, a2d, 3'b0}) : 0.0)
                - (sel_b ? dac_lsb({b8u, b4u, b2u, 3'b0}, {b8d, b4d, b2d, 3'b0}) : 0.0)
                - dac_lsb({3'b0, l4u, l2u, l1u}, {3'b0, l4d, l2d, l1d});
      comp <= #1.5 (residue >= 0.0);
    end

  // Reference codes
  function automatic logic [6:0] ideal_code(input real volts_lsb);
    int code = $floor(volts_lsb) + 64;
    if (code < 0)   code = 0;
    if (code > 127) code = 127;
    return 7'(code);
  endfunction

  function automatic logic [6:0] forced_code(input real volts_lsb, input logic [6:0] setting);
    real rest = volts_lsb - dac_lsb(~setting[6:1], setting[6:1]);
    return {volts_lsb >= 0.0, {6{rest >= 0.0}}};
  endfunction

  // Frame tracking
  logic started = 1'b0;
  int   falls_since_release = 0;
  int   frame = 0;
  int   slot = 0;
  int   half = 0;
  int   conversions = 0;
  real  last_fall = -1.0;

  real        frame_held;
  logic       frame_force;
  logic [6:0] frame_fcode;
  logic [6:0] frame_expect;

  // Stimulus of conversion n: fixed cases first, then random inputs with some forced frames
  real        case_held  [$] = '{0.5, -0.5, 0.0, -0.25, 63.5, 63.99, 64.5, 100.0, -63.5, -64.0,
                                  -64.5, -100.0, 31.5, -32.5, 1.0, -1.0, 32.0, -31.75, 7.3, -7.3};
  real        force_held [$] = '{10.2, -10.2, 0.4, -0.4, 63.2, -63.2, 5.0, -5.0};
  logic [6:0] force_code [$] = '{7'd0, 7'd127, 7'd64, 7'd63, 7'd85, 7'd42, 7'd69, 7'd59};

  int seen_low = 0, seen_high = 0, seen_positive = 0, seen_negative = 0;
  int seen_forced = 0, seen_bank_a = 0, seen_bank_b = 0;

  task automatic plan_conversion(input int index);
    int forced_index = index - case_held.size();
    if (index < case_held.size()) begin
      frame_held  = case_held[index];
      frame_force = 1'b0;
      frame_fcode = 7'($urandom_range(0, 127));
    end else if (forced_index < force_held.size()) begin
      frame_held  = force_held[forced_index];
      frame_force = 1'b1;
      frame_fcode = force_code[forced_index];
    end else begin
      frame_held  = real'($urandom_range(0, 160000)) / 1000.0 - 80.0;
      frame_force = ($urandom_range(0, 7) == 0);
      frame_fcode = 7'($urandom_range(0, 127));
    end
    frame_expect = frame_force ? forced_code(frame_held, frame_fcode) : ideal_code(frame_held);
  endtask

  always @(negedge rst_n) begin
    started <= 1'b0;
    falls_since_release = 0;
  end

  // The first falling edge after release leaves the clear on, and the second is F0 of frame 0
  always @(negedge clk) begin
    last_fall = $realtime;
    if (rst_n && !started) begin
      falls_since_release++;
      if (falls_since_release == 2) begin
        started = 1'b1;
        frame   = -1;
        slot    = 15;
      end
    end
    if (rst_n && started) begin
      if (slot == 15) begin
        frame++;
        slot = 0;
      end else begin
        slot++;
      end
      half = 2 * slot;

      if (slot == 0) begin
        if (frame >= 1) begin
          plan_conversion(conversions);
          conversions++;
        end else begin
          frame_held  = 0.0;
          frame_force = 1'b0;
          frame_fcode = 7'd0;
        end
        held = frame_held;
        force_mode <= #2 frame_force;
        fcode      <= #2 frame_fcode;
      end

      // FORCE and FCODE must be ignored after F5
      if (slot == 7) begin
        force_mode <= #2 1'($urandom_range(0, 1));
        fcode      <= #2 7'($urandom_range(0, 127));
      end
    end
  end

  always @(posedge clk)
    if (started)
      half = 2 * slot + 1;

  // Expected schedule
  // Levels by half slot: 2k after F_k, 2k+1 after R_k. Bank A samples in even frames.
  function automatic logic [72:0] expected_outputs(input int frame_index, input int h,
                                                   input logic [6:0] code_bits,
                                                   input logic [6:0] group_bits,
                                                   input logic is_forced, input logic [6:0] last_dout,
                                                   input logic last_dbank);
    logic sampling_b  = frame_index[0];
    logic converting  = frame_index >= 1;
    logic [15:0] enable = 16'b1 << (h / 2);
    logic in_x, in_y, pre_x, rst_x, hist_x, share_x, sel_x, crst_e, stb_e, dvalid_e;
    logic [5:0] up = 6'b0, dn = 6'b0;
    logic [6:0] dout_e = last_dout;
    logic dbank_e = last_dbank;
    logic [5:0] a_u, a_d, b_u, b_d;

    in_y     = h >= 1;
    in_x     = converting && h == 0;
    pre_x    = converting && h == 2;
    rst_x    = converting && h >= 25 && h <= 29;
    share_x  = converting && h >= 4 && h <= 30;
    hist_x   = converting && h >= 4 && h <= 6;
    sel_x    = converting && h >= 8 && h <= 23;
    stb_e    = converting && h >= 8 && h <= 21;
    crst_e   = !(converting && h >= 7 && h <= 24);
    dvalid_e = converting && h >= 22 && h <= 23;

    if (converting && h >= 10 && h <= 23)
      for (int i = 0; i < 6; i++)
        if (is_forced || h >= 10 + 2 * (5 - i)) begin
          dn[i] = group_bits[i + 1];
          up[i] = !group_bits[i + 1];
        end

    if (converting && h >= 22) begin
      dout_e  = code_bits;
      dbank_e = !sampling_b;
    end

    a_u = sampling_b ? up : {3'b0, up[2:0]};
    a_d = sampling_b ? dn : {3'b0, dn[2:0]};
    b_u = sampling_b ? {3'b0, up[2:0]} : up;
    b_d = sampling_b ? {3'b0, dn[2:0]} : dn;

    return {sampling_b ? in_x : in_y, sampling_b ? in_y : in_x,
            sampling_b && pre_x, !sampling_b && pre_x,
            sampling_b && rst_x, !sampling_b && rst_x,
            sampling_b && hist_x, !sampling_b && hist_x,
            sampling_b && sel_x, !sampling_b && sel_x,
            sampling_b && share_x, !sampling_b && share_x,
            crst_e, stb_e,
            sampling_b ? 16'b0 : enable, sampling_b ? enable : 16'b0,
            a_u[5], a_d[5], a_u[4], a_d[4], a_u[3], a_d[3],
            b_u[5], b_d[5], b_u[4], b_d[4], b_u[3], b_d[3],
            up[2], dn[2], up[1], dn[1], up[0], dn[0],
            dout_e, dvalid_e, dbank_e};
  endfunction

  // Reset levels, and the outputs that the start-up clear raises (rst, hist, share and crst)
  localparam logic [72:0] RESET_OUTPUTS = {12'b0000_0000_0000, 1'b1, 60'b0};
  localparam logic [72:0] CLEAR_OUTPUTS = {12'b0000_1111_0011, 1'b1, 60'b0};

  // The clear is expected from RST_N falling to F0 of frame 0, whatever the reset held
  logic clearing;

  assign clearing = !rst_n || !started;

  logic       reset_seen = 1'b0;
  logic [6:0] code_held = 7'd0;
  logic       bank_held = 1'b0;

  always @(negedge rst_n) begin
    reset_seen <= 1'b1;
    code_held  <= 7'd0;
    bank_held  <= 1'b0;
  end

  // Output check, 1 ns after every edge
  always @(clk) begin
    #1;
    if (!rst_n)
      reset_seen = 1'b1;
    if (reset_seen) begin
      logic [72:0] wanted;

      if ($isunknown(all_outputs))
        fail_schedule($sformatf("unknown output %b", all_outputs));

      if (clearing)
        wanted = RESET_OUTPUTS | CLEAR_OUTPUTS;
      else
        wanted = expected_outputs(frame, half, frame_expect, frame_force ? frame_fcode : frame_expect,
                                  frame_force, code_held, bank_held);
      if (all_outputs !== wanted)
        fail_schedule($sformatf("frame %0d half %0d outputs %b, expected %b",
                                frame, half, all_outputs, wanted));

      if ({a8u, a4u, a2u, b8u, b4u, b2u, l4u, l2u, l1u} & {a8d, a4d, a2d, b8d, b4d, b2d, l4d, l2d, l1d})
        fail_schedule("u and d of one group both high");

      // Switches that join one node to different sources
      if (in_a && (rst_a || hist_a || sel_a || share_a)) fail_schedule("line A: input with another source");
      if (in_b && (rst_b || hist_b || sel_b || share_b)) fail_schedule("line B: input with another source");
      if (pre_a && (in_a || rst_a || hist_a || sel_a)) fail_schedule("line A: precharge with another source");
      if (pre_b && (in_b || rst_b || hist_b || sel_b)) fail_schedule("line B: precharge with another source");
      if (rst_a && sel_a)               fail_schedule("line A: reset with select");
      if (rst_b && sel_b)               fail_schedule("line B: reset with select");
      if ((sel_a || sel_b) && crst)     fail_schedule("comparator node: select with reset");
      if (sel_a && sel_b)               fail_schedule("comparator node: both banks selected");

      // The clear joins both lines, the units and the history to VCM
      if (!clearing) begin
        if (rst_a && hist_a) fail_schedule("line A: reset with history");
        if (rst_b && hist_b) fail_schedule("line B: reset with history");
        if (hist_a && hist_b) fail_schedule("history node: both banks");
      end

      // Code register
      if (rst_n && started && half == 22 && frame >= 1) begin
        if (dout !== frame_expect || dbank !== !frame[0])
          fail_code($sformatf("frame %0d held %0.3f LSB force %b fcode %0d: dout %0d bank %b, expected %0d bank %b",
                              frame, frame_held, frame_force, frame_fcode, dout, dbank,
                              frame_expect, !frame[0]));
        code_held = frame_expect;
        bank_held = !frame[0];
        if (frame_expect == 0)   seen_low++;
        if (frame_expect == 127) seen_high++;
        if (frame_held >= 0.0) seen_positive++; else seen_negative++;
        if (frame_force) seen_forced++;
        if (frame[0]) seen_bank_a++; else seen_bank_b++;
      end
    end
  end

  // Enable and strobe move on falling edges only
  always @(en_a, en_b, stb)
    if (rst_n && reset_seen && ($realtime != last_fall || clk !== 1'b0))
      fail_schedule("en or stb changed away from a falling edge");

  // Make and break on each node
  logic [20:0] line_a_switches, line_b_switches;
  logic [1:0]  history_switches;
  logic [2:0]  comparator_switches;

  assign line_a_switches = {in_a, pre_a, rst_a, hist_a, sel_a, {16{clk}} & en_a | {16{share_a}}};
  assign line_b_switches = {in_b, pre_b, rst_b, hist_b, sel_b, {16{clk}} & en_b | {16{share_b}}};
  assign history_switches       = {hist_a, hist_b};
  assign comparator_switches    = {sel_a, sel_b, crst};

  node_monitor #(.WIDTH(21), .NAME("line A"))     line_a     (.switches(line_a_switches));
  node_monitor #(.WIDTH(21), .NAME("line B"))     line_b     (.switches(line_b_switches));
  node_monitor #(.WIDTH(2),  .NAME("history"))    history    (.switches(history_switches));
  node_monitor #(.WIDTH(3),  .NAME("comparator")) comparator (.switches(comparator_switches));

  // First DVALID after each reset
  int   resets = 0;
  int   valid_in_frame_1 = 0;
  logic valid_since_reset = 1'b0;

  always @(negedge rst_n) begin
    resets++;
    valid_since_reset = 1'b0;
  end

  always @(posedge dvalid)
    if (!valid_since_reset) begin
      valid_since_reset = 1'b1;
      if (rst_n && started && frame == 1)
        valid_in_frame_1++;
      else
        fail_schedule($sformatf("DVALID first rose in frame %0d after a reset", frame));
    end

  // Start-up from power-up: CLK running through reset, CLK starting after release, and a reset
  // shorter than one period
  int   startup_failures_running, startup_failures_late, startup_failures_short;
  logic startup_done_running, startup_done_late, startup_done_short;

  startup_case #(.NAME("clock in reset"), .RESET_AT(1.0), .RESET_LENGTH(57.0), .FIRST_EDGE(0.5))
    startup_running (.failures(startup_failures_running), .done(startup_done_running));

  startup_case #(.NAME("clock after release"), .RESET_AT(1.0), .RESET_LENGTH(30.0), .FIRST_EDGE(60.0))
    startup_late (.failures(startup_failures_late), .done(startup_done_late));

  startup_case #(.NAME("short reset"), .RESET_AT(7.5), .RESET_LENGTH(4.0), .FIRST_EDGE(0.5))
    startup_short (.failures(startup_failures_short), .done(startup_done_short));

  // Run
  // The first three resets hold both CLK edges, and the third is released while CLK is high.
  // The last one is 3 ns inside a low half and holds no edge. Every one must clear.
  initial begin
    #1;
    rst_n = 1'b0;
    #(3.0 * PERIOD + 7.0);
    rst_n = 1'b1;

    wait (frame == RESET_AT && slot == 7);
    #3;
    rst_n = 1'b0;
    #(2.0 * PERIOD + 1.0);
    rst_n = 1'b1;

    // released in a CLK-high half
    wait (frame == RESET_AT + 40 && slot == 9);
    #8;
    rst_n = 1'b0;
    #(3.0 * PERIOD);
    rst_n = 1'b1;

    wait (frame == SHORT_AT && slot == 4);
    #1.5;
    rst_n = 1'b0;
    #3;
    rst_n = 1'b1;

    wait (frame == FRAMES);
    @(negedge clk);

    if (valid_in_frame_1 != resets)
      fail_schedule($sformatf("DVALID rose in frame 1 after %0d of %0d resets", valid_in_frame_1,
                              resets));

    if (seen_low == 0 || seen_high == 0 || seen_positive == 0 || seen_negative == 0 ||
        seen_forced == 0 || seen_bank_a == 0 || seen_bank_b == 0)
      fail_code($sformatf("cases not reached: code 0 %0d, code 127 %0d, positive %0d, negative %0d, forced %0d, bank A %0d, bank B %0d",
                          seen_low, seen_high, seen_positive, seen_negative, seen_forced,
                          seen_bank_a, seen_bank_b));

    // Summary, read by camshare.logic; make logic fails on a nonzero total
    schedule_failures += line_a.failures + line_b.failures + history.failures + comparator.failures;
    startup_failures = startup_failures_running + startup_failures_late + startup_failures_short;
    $display("codes_checked = %0d", seen_positive + seen_negative);
    $display("startup_cases = %0d", int'(startup_done_running) + int'(startup_done_late) +
                                    int'(startup_done_short));
    $display("schedule_failures = %0d", schedule_failures);
    $display("code_failures = %0d", code_failures);
    $display("startup_failures = %0d", startup_failures);
    $display("total_failures = %0d", schedule_failures + code_failures + startup_failures);
    $finish;
  end

endmodule

// A switch that opens must do so at least half a slot before any switch on the node closes
module node_monitor #(
  parameter int    WIDTH = 2,
  parameter string NAME  = "node"
) (
  input logic [WIDTH-1:0] switches
);

  localparam real MIN_GAP = 6.25 - 0.001;

  int   failures = 0;
  real  last_open = -1.0e9;
  real  last_close = -1.0e9;
  logic [WIDTH-1:0] previous = '0;

  always @(switches) begin
    logic [WIDTH-1:0] closed, opened;
    closed = switches & ~previous;
    opened = previous & ~switches;
    if (!schedule_tb.rst_n || $isunknown(switches)) begin
      last_open  = -1.0e9;
      last_close = -1.0e9;
    end else begin
      if (closed != 0 && $realtime - last_open < MIN_GAP) begin
        failures++;
        if (failures <= 5)
          $display("%0.2f ns schedule: %s closes %b only %0.3f ns after an opening", $realtime, NAME,
                   closed, $realtime - last_open);
      end
      if (opened != 0 && $realtime == last_close) begin
        failures++;
        if (failures <= 5)
          $display("%0.2f ns schedule: %s opens %b on the edge of a closing", $realtime, NAME, opened);
      end
      if (closed != 0) last_close = $realtime;
      if (opened != 0) last_open  = $realtime;
    end
    previous = $isunknown(switches) ? '0 : switches;
  end

endmodule

// One controller from power-up with its own CLK, which makes its first edge (rising) at
// FIRST_EDGE, and RST_N low from RESET_AT for RESET_LENGTH. From the fall of RST_N on, every
// output must be known, 1 ns after each CLK edge and in the middle of each half, and every
// nanosecond while CLK has not started. DVALID must stay low until the seven clear outputs have
// held through a whole CLK period after the release, and it must first rise at the 29th falling
// edge after the release.
module startup_case #(
  parameter string NAME         = "case",
  parameter real   RESET_AT     = 1.0,
  parameter real   RESET_LENGTH = 50.0,
  parameter real   FIRST_EDGE   = 0.5
) (
  output int   failures,
  output logic done
);

  localparam real HALF_SLOT    = 6.25;
  localparam int  CHECK_FRAMES = 4;
  localparam int  FIRST_VALID  = 29;   // falling edges from release to the first DVALID
  localparam int  MAX_REPORT   = 5;

  logic clk = 1'b0;
  logic rst_n;
  logic comp = 1'b0;
  logic force_mode = 1'b0;
  logic [6:0] fcode = 7'd0;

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
  logic        clear_on;

  assign all_outputs = {in_a, in_b, pre_a, pre_b, rst_a, rst_b, hist_a, hist_b, sel_a, sel_b,
                        share_a, share_b, crst, stb, en_a, en_b, a8u, a8d, a4u, a4d, a2u, a2d,
                        b8u, b8d, b4u, b4d, b2u, b2d, l4u, l4d, l2u, l2d, l1u, l1d,
                        dout, dvalid, dbank};
  assign clear_on = rst_a & rst_b & share_a & share_b & hist_a & hist_b & crst;

  // Stimulus
  logic clock_started = 1'b0;

  initial begin
    #(FIRST_EDGE);
    clock_started = 1'b1;
    forever begin
      clk = ~clk;
      #(HALF_SLOT);
    end
  end

  always @(posedge clk)
    comp <= #1.5 1'($urandom_range(0, 1));

  initial begin
    #(RESET_AT);
    rst_n = 1'b0;
    #(RESET_LENGTH);
    rst_n = 1'b1;
  end

  int reports = 0;

  task automatic fail(input string message);
    failures++;
    if (reports++ < MAX_REPORT)
      $display("%0.2f ns startup: %s, %s", $realtime, NAME, message);
  endtask

  // Clear held since release, counted in CLK edges of each direction
  logic reset_seen = 1'b0, released = 1'b0, clear_complete = 1'b0;
  int   clear_rises = 0, clear_falls = 0, falls_after_release = 0, first_valid_fall = 0;

  always @(negedge rst_n) reset_seen = 1'b1;
  always @(posedge rst_n) released = reset_seen;

  always @(clear_on)
    if (clear_on !== 1'b1) begin
      clear_rises = 0;
      clear_falls = 0;
    end

  always @(posedge clk)
    if (released && clear_on === 1'b1 && ++clear_rises >= 2)
      clear_complete = 1'b1;

  always @(negedge clk)
    if (released) begin
      falls_after_release++;
      if (clear_on === 1'b1 && ++clear_falls >= 2)
        clear_complete = 1'b1;
    end

  always @(dvalid)
    if (reset_seen && dvalid !== 1'b0) begin
      if (!clear_complete)
        fail($sformatf("DVALID %b before a clear held a whole period after release", dvalid));
      if (first_valid_fall == 0)
        first_valid_fall = falls_after_release;
    end

  // Output checks
  task automatic check_outputs;
    if ($isunknown(all_outputs))
      fail($sformatf("unknown output %b", all_outputs));
    if (released && (in_a || in_b) && clear_on)
      fail("an input switch is closed under the clear");
  endtask

  initial begin
    failures = 0;
    done     = 1'b0;
    wait (reset_seen);
    #0.5 check_outputs();
    while (!clock_started) #1 check_outputs();
    repeat (CHECK_FRAMES * 32) begin
      @(clk);
      #1 check_outputs();
      #(HALF_SLOT / 2.0 - 1.0) check_outputs();
    end
    if (!released)
      fail("RST_N was never released");
    if (first_valid_fall != FIRST_VALID)
      fail($sformatf("DVALID first rose at falling edge %0d after release, expected %0d",
                     first_valid_fall, FIRST_VALID));
    done = 1'b1;
  end

endmodule
