`timescale 1ns/1ps

// The camshare controller counts 16 slots a frame on the falling clock edge and swaps the banks
// every frame, so one bank samples one unit a slot while the other shares its charge with the
// history capacitor and is converted by a VCM-based SAR. Every output comes from a flop on the
// edge that the schedule names, and the line precharge, reset, share and history switches, which
// move on both edges, come from a pair of flops joined by an XOR. Every reset clears the history,
// the lines and the units to VCM, with or without a clock, and frame 0 starts one period after
// the release so that the clear also runs for a whole period of running clock.

module camshare_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  input  logic        force_mode,
  input  logic [6:0]  fcode,

  output logic        in_a,
  output logic        in_b,
  output logic        pre_a,
  output logic        pre_b,
  output logic        rst_a,
  output logic        rst_b,
  output logic        hist_a,
  output logic        hist_b,
  output logic        sel_a,
  output logic        sel_b,
  output logic        share_a,
  output logic        share_b,
  output logic        crst,
  output logic        stb,
  output logic [15:0] en_a,
  output logic [15:0] en_b,

  output logic        a8u, a8d, a4u, a4d, a2u, a2d,
  output logic        b8u, b8d, b4u, b4d, b2u, b2d,
  output logic        l4u, l4d, l2u, l2d, l1u, l1d,

  output logic [6:0]  dout,
  output logic        dvalid,
  output logic        dbank
);

  // Frame state, advanced on every falling edge
  logic [3:0] slot;
  logic       bank;       // sampling bank (0 = A), the other one converts
  logic       convert;    // low in frame 0 only
  logic       running;

  logic [3:0] next_slot;
  logic       next_bank;
  logic       next_convert;

  assign next_slot    = slot + 4'd1;
  assign next_bank    = (slot == 4'd15) ? ~bank : bank;
  assign next_convert = (slot == 4'd15) ? running : convert;

  // Start-up clear
  // RST_N sets the clear at once, so it holds with CLK stopped. The first falling edge after
  // release only sets release_seen, and the second ends the clear and is F0 of frame 0, so the
  // clear stays on through a whole period of running clock and opens half a slot before IN_A
  // closes at R0. The frame state and the tap enables wait for release_seen. The other
  // falling-edge flops keep their reset levels at the first edge anyway, because nothing
  // converts in frame -1.
  logic release_seen, clear_done, clearing;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      release_seen <= 1'b0;
      clear_done   <= 1'b0;
    end else begin
      release_seen <= 1'b1;
      clear_done   <= release_seen;
    end

  assign clearing = !clear_done;

  // Reset leaves slot 15 of frame -1 with bank B sampling, so F0 of frame 0 starts with bank A
  // sampling and nothing to convert.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      slot    <= 4'd15;
      bank    <= 1'b1;
      convert <= 1'b0;
      running <= 1'b0;
    end else if (release_seen) begin
      slot    <= next_slot;
      bank    <= next_bank;
      convert <= next_convert;
      if (slot == 4'd15)
        running <= 1'b1;
    end

  // Half-slot index of the interval that the coming edge opens (2k after F_k, 2k+1 after R_k)
  logic [4:0] half_fall;
  logic [4:0] half_rise;

  assign half_fall = {next_slot, 1'b0};
  assign half_rise = {slot, 1'b1};

  function automatic logic [3:0] line_switches(input logic [4:0] half);
    logic precharge_on, reset_on, share_on, hist_on;
    precharge_on = (half == 5'd2);
    reset_on     = (half >= 5'd25 && half <= 5'd29);
    share_on     = (half >= 5'd4 && half <= 5'd30);
    hist_on      = (half >= 5'd4 && half <= 5'd6);
    return {precharge_on, reset_on, share_on, hist_on};
  endfunction

  // Line precharge, reset, share and history: targets at the coming edge
  logic [3:0] fall_a, fall_b, rise_a, rise_b;
  logic [3:0] fall_x, rise_x;

  assign fall_x = next_convert ? line_switches(half_fall) : 4'b0000;
  assign rise_x = convert      ? line_switches(half_rise) : 4'b0000;
  assign fall_a = next_bank  ? fall_x : 4'b0000;
  assign fall_b = !next_bank ? fall_x : 4'b0000;
  assign rise_a = bank  ? rise_x : 4'b0000;
  assign rise_b = !bank ? rise_x : 4'b0000;

  // Both-edge flops. Only one half of a pair toggles at an edge, so the XOR cannot glitch.
  logic [7:0] dual_fall_q, dual_rise_q, dual_out;

  assign dual_out = dual_fall_q ^ dual_rise_q;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      dual_fall_q <= 8'b0;
    else
      dual_fall_q <= {fall_a, fall_b} ^ dual_rise_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      dual_rise_q <= 8'b0;
    else
      dual_rise_q <= {rise_a, rise_b} ^ dual_fall_q;

  logic reset_a_q, share_a_q, hist_a_q, reset_b_q, share_b_q, hist_b_q;

  assign {pre_a, reset_a_q, share_a_q, hist_a_q, pre_b, reset_b_q, share_b_q, hist_b_q} = dual_out;

  // A reset clears the pairs and sets the clear at once, so these outputs can dip for a gate
  // delay as RST_N falls. The clear then holds every node at VCM.
  assign rst_a   = reset_a_q | clearing;
  assign rst_b   = reset_b_q | clearing;
  assign share_a = share_a_q | clearing;
  assign share_b = share_b_q | clearing;
  assign hist_a  = hist_a_q  | clearing;
  assign hist_b  = hist_b_q  | clearing;

  // Rising-edge switches
  logic comparator_reset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_a             <= 1'b0;
      in_b             <= 1'b0;
      comparator_reset <= 1'b1;
    end else begin
      if (running && slot == 4'd0) begin
        in_a <= !bank;
        in_b <= bank;
      end
      comparator_reset <= !(convert && slot >= 4'd3 && slot <= 4'd11);
    end

  assign crst = comparator_reset | clearing;

  // Tap enables, select and strobe
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      en_a  <= 16'b0;
      en_b  <= 16'b0;
      sel_a <= 1'b0;
      sel_b <= 1'b0;
      stb   <= 1'b0;
    end else if (release_seen) begin
      en_a  <= next_bank ? 16'b0 : (16'b1 << next_slot);
      en_b  <= next_bank ? (16'b1 << next_slot) : 16'b0;
      sel_a <= next_convert &&  next_bank && next_slot >= 4'd4 && next_slot <= 4'd11;
      sel_b <= next_convert && !next_bank && next_slot >= 4'd4 && next_slot <= 4'd11;
      stb   <= next_convert && next_slot >= 4'd4 && next_slot <= 4'd10;
    end

  // SAR and DAC groups. Bit i of the group vectors steps with b(i+1): bits 5 to 3 are the bank
  // groups of 8, 4 and 2 units, bits 2 to 0 the LSB groups of 4, 2 and 1 units.
  logic [6:1] bits;
  logic [5:0] group_up, group_dn, group_up_next, group_dn_next;
  logic       forced;
  logic       sar_step;
  logic [2:0] step_index;
  logic       next_convert_a;
  logic [5:0] force_groups;

  assign sar_step       = next_convert && next_slot >= 4'd5 && next_slot <= 4'd10;
  assign step_index     = 3'(4'd10 - next_slot);
  assign next_convert_a = next_bank;
  assign force_groups   = fcode[6:1];

  always_comb begin
    group_up_next = group_up;
    group_dn_next = group_dn;
    if (sar_step && next_slot == 4'd5 && force_mode) begin
      group_up_next = ~force_groups;
      group_dn_next = force_groups;
    end else if (sar_step && !forced) begin
      group_up_next[step_index] = !comp;
      group_dn_next[step_index] = comp;
    end
    if (next_slot == 4'd12) begin
      group_up_next = 6'b0;
      group_dn_next = 6'b0;
    end
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      bits     <= 6'b0;
      group_up <= 6'b0;
      group_dn <= 6'b0;
      forced   <= 1'b0;
      dout     <= 7'b0;
      dvalid   <= 1'b0;
      dbank    <= 1'b0;
    end else begin
      group_up <= group_up_next;
      group_dn <= group_dn_next;

      if (sar_step)
        bits[step_index + 3'd1] <= comp;

      if (sar_step && next_slot == 4'd5)
        forced <= force_mode;
      else if (next_slot == 4'd12)
        forced <= 1'b0;

      dvalid <= next_convert && next_slot == 4'd11;
      if (next_convert && next_slot == 4'd11) begin
        dout  <= {bits, comp};
        dbank <= !next_convert_a;
      end
    end

  // Bottom-plate drivers, registered per bank so that a bank change cannot glitch them
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      {a8u, a4u, a2u, a8d, a4d, a2d} <= 6'b0;
      {b8u, b4u, b2u, b8d, b4d, b2d} <= 6'b0;
      {l4u, l2u, l1u, l4d, l2d, l1d} <= 6'b0;
    end else begin
      {a8u, a4u, a2u, a8d, a4d, a2d} <= next_convert_a  ? {group_up_next[5:3], group_dn_next[5:3]} : 6'b0;
      {b8u, b4u, b2u, b8d, b4d, b2d} <= !next_convert_a ? {group_up_next[5:3], group_dn_next[5:3]} : 6'b0;
      {l4u, l2u, l1u, l4d, l2d, l1d} <= {group_up_next[2:0], group_dn_next[2:0]};
    end

endmodule
