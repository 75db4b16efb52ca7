`timescale 1ns / 1ps

module tb_cases;

  localparam real PERIOD = 50.0;

  // header codes {op_on, stress_on, discharge_on, wl_off}
  localparam logic [3:0] NORMAL    = 4'b1000;
  localparam logic [3:0] OFF       = 4'b0001;
  localparam logic [3:0] DISCHARGE = 4'b0011;
  localparam logic [3:0] STRESS    = 4'b0101;
  localparam logic [3:0] RESTORE   = 4'b1001;
  localparam logic [3:0] SAFE      = 4'b0011;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       stress_en = 1'b0;
  logic [3:0] repowers = 4'd0;
  logic [4:0] interval_log2 = 5'd2;
  logic [4:0] discharge_log2 = 5'd1;
  wire        op_on, stress_on, discharge_on, wl_off;
  wire        stress_busy, stress_done, ctl_clk_en;

  int mismatches = 0;
  int unknowns = 0;
  int cycle = 0;
  bit watching = 1'b0;

  sequencer dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .stress_en      (stress_en),
    .repowers       (repowers),
    .interval_log2  (interval_log2),
    .discharge_log2 (discharge_log2),
    .op_on          (op_on),
    .stress_on      (stress_on),
    .discharge_on   (discharge_on),
    .wl_off         (wl_off),
    .stress_busy    (stress_busy),
    .stress_done    (stress_done),
    .ctl_clk_en     (ctl_clk_en)
  );

  always #(PERIOD / 2) clk = ~clk;

  wire [3:0] code = {op_on, stress_on, discharge_on, wl_off};

  function automatic string name(input logic [3:0] value);
    case (value)
      NORMAL:    return "NORMAL";
      OFF:       return "BREAK/GAP";
      DISCHARGE: return "DISCHARGE/SAFE";
      STRESS:    return "STRESS";
      RESTORE:   return "RESTORE";
      default:   return $sformatf("%b", value);
    endcase
  endfunction

  task automatic fail(input string message);
    mismatches++;
    $display("MISMATCH cycle %0d: %s", cycle, message);
  endtask

  // per-cycle checks
  // Outputs are sampled on the falling edge, half a period after the state moved.
  always @(negedge clk) begin
    cycle++;
    if (watching) begin
      if ((^{code, stress_busy, stress_done, ctl_clk_en}) === 1'bx) begin
        unknowns++;
        $display("UNKNOWN cycle %0d: code %b busy %b done %b ctl_clk_en %b",
                 cycle, code, stress_busy, stress_done, ctl_clk_en);
      end else begin
        if (stress_busy !== (code != NORMAL)) fail("stress_busy disagrees with the state");
        if (ctl_clk_en !== (code == NORMAL)) fail("ctl_clk_en disagrees with the state");
        if (stress_done && code != NORMAL) fail("stress_done outside NORMAL");
        if (code != NORMAL && code != OFF && code != DISCHARGE && code != STRESS && code != RESTORE)
          fail($sformatf("illegal header code %b", code));
      end
    end
  end

  // both switches on is never allowed, not even for a moment
  always @(op_on or stress_on)
    if (watching && op_on === 1'b1 && stress_on === 1'b1)
      fail("op_on and stress_on both high");

  // stimulus helpers
  // Inputs change 1 ns after a falling edge, well away from the sampling edge.
  task automatic next_cycle;
    @(negedge clk);
  endtask

  task automatic drive_stress_en(input logic value);
    #1 stress_en = value;
  endtask

  task automatic expect_code(input logic [3:0] expected, input string what);
    if (code !== expected)
      fail($sformatf("%s: expected %s, got %s", what, name(expected), name(code)));
  endtask

  // wait up to limit samples for the code to appear
  task automatic wait_code(input logic [3:0] expected, input int limit, input string what);
    int waited = 0;
    while (code !== expected && waited < limit) begin
      next_cycle();
      waited++;
    end
    if (code !== expected)
      fail($sformatf("%s: %s did not appear within %0d cycles", what, name(expected), limit));
  endtask

  // the current sample starts a segment of exactly cycles samples
  task automatic hold_code(input logic [3:0] expected, input int cycles, input string what);
    int length = 0;
    while (code === expected && length < cycles + 1) begin
      length++;
      next_cycle();
    end
    if (length != cycles)
      fail($sformatf("%s: %s lasted %0d cycles, expected %0d", what, name(expected), length, cycles));
  endtask

  // one run from the state table, from its first BREAK sample to NORMAL
  task automatic expect_run(input int intervals, input int interval_cycles,
                            input int discharge_cycles, input string what);
    for (int i = 0; i < intervals; i++) begin
      hold_code(OFF, 2, $sformatf("%s break %0d", what, i));
      hold_code(DISCHARGE, discharge_cycles, $sformatf("%s discharge %0d", what, i));
      hold_code(OFF, 2, $sformatf("%s gap %0d", what, i));
      hold_code(STRESS, interval_cycles, $sformatf("%s stress %0d", what, i));
    end
    hold_code(OFF, 2, {what, " final break"});
    hold_code(DISCHARGE, discharge_cycles, {what, " final discharge"});
    hold_code(OFF, 2, {what, " final gap"});
    hold_code(RESTORE, interval_cycles, {what, " restore"});
    expect_code(NORMAL, {what, " end"});
    if (stress_done !== 1'b1) fail({what, ": stress_done not set on the entry to NORMAL"});
  endtask

  // a rising edge of stress_en, then the whole run
  task automatic start_run(input int intervals, input int interval_cycles,
                           input int discharge_cycles, input string what);
    drive_stress_en(1'b1);
    next_cycle();
    wait_code(OFF, 2, {what, " start"});
    expect_run(intervals, interval_cycles, discharge_cycles, what);
  endtask

  task automatic report_case(input string what, input int baseline);
    if (mismatches == baseline) $display("CASE %s PASS", what);
    else                      $display("CASE %s FAIL (%0d mismatches)", what, mismatches - baseline);
  endtask

  // watchdog
  initial begin
    #(PERIOD * 5000);
    fail("watchdog expired");
    $display("RESULT mismatches=%0d unknown_outputs=%0d", mismatches, unknowns);
    $finish;
  end

  initial begin
    int baseline;

    // power-on reset, then recovery through RESTORE with interval_log2 = 2
    next_cycle();
    watching = 1'b1;
    repeat (3) begin
      expect_code(SAFE, "power-on reset");
      next_cycle();
    end
    #1 rst_n = 1'b1;
    next_cycle();
    wait_code(RESTORE, 4, "power-on");
    hold_code(RESTORE, 4, "power-on restore");
    expect_code(NORMAL, "power-on end");
    if (stress_done !== 1'b0) fail("stress_done set after reset");
    repeat (3) next_cycle();

    // counts of a run with two intervals
    baseline = mismatches;
    repowers = 4'd1;
    interval_log2 = 5'd3;
    discharge_log2 = 5'd2;
    start_run(2, 8, 4, "counts");
    drive_stress_en(1'b0);
    repeat (3) next_cycle();
    report_case("counts", baseline);

    // re_entry
    baseline = mismatches;
    repowers = 4'd0;
    interval_log2 = 5'd2;
    discharge_log2 = 5'd1;
    start_run(1, 4, 2, "re_entry first");
    for (int i = 0; i < 60; i++) begin
      expect_code(NORMAL, "re_entry held high");
      if (stress_done !== 1'b1) fail("re_entry: stress_done fell while stress_en was held high");
      next_cycle();
    end
    drive_stress_en(1'b0);
    next_cycle();
    wait_code(NORMAL, 0, "re_entry low");
    for (int i = 0; i < 3 && stress_done === 1'b1; i++) next_cycle();
    if (stress_done !== 1'b0) fail("re_entry: stress_done did not clear after stress_en fell");
    for (int i = 0; i < 10; i++) begin
      expect_code(NORMAL, "re_entry low");
      if (stress_done !== 1'b0) fail("re_entry: stress_done set again while stress_en low");
      next_cycle();
    end
    start_run(1, 4, 2, "re_entry second");
    report_case("re_entry", baseline);

    // reset_in_stress
    baseline = mismatches;
    drive_stress_en(1'b0);
    repeat (3) next_cycle();
    repowers = 4'd2;
    interval_log2 = 5'd4;
    discharge_log2 = 5'd1;
    drive_stress_en(1'b1);
    next_cycle();
    wait_code(OFF, 2, "reset_in_stress start");
    wait_code(STRESS, 20, "reset_in_stress reaching stress");
    repeat (5) next_cycle();
    expect_code(STRESS, "reset_in_stress before reset");
    @(posedge clk);
    #10 rst_n = 1'b0;
    #5;
    expect_code(SAFE, "reset_in_stress at reset");
    if (stress_busy !== 1'b1 || ctl_clk_en !== 1'b0 || stress_done !== 1'b0)
      fail("reset_in_stress: status outputs not safe at reset");
    repeat (4) begin
      next_cycle();
      expect_code(SAFE, "reset_in_stress during reset");
    end
    #7 rst_n = 1'b1;
    next_cycle();
    wait_code(RESTORE, 4, "reset_in_stress release");
    hold_code(RESTORE, 16, "reset_in_stress restore");
    expect_code(NORMAL, "reset_in_stress end");
    if (stress_done !== 1'b0) fail("reset_in_stress: stress_done set by a reset");

    // stress_en stayed high through the reset, so no run may start
    for (int i = 0; i < 40; i++) begin
      expect_code(NORMAL, "reset_in_stress held high");
      next_cycle();
    end
    report_case("reset_in_stress", baseline);

    $display("RESULT mismatches=%0d unknown_outputs=%0d", mismatches, unknowns);
    $finish;
  end

endmodule
