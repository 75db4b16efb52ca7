module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       stress_en,
  input  logic [3:0] repowers,
  input  logic [4:0] interval_log2,
  input  logic [4:0] discharge_log2,
  output logic       op_on,
  output logic       stress_on,
  output logic       discharge_on,
  output logic       wl_off,
  output logic       stress_busy,
  output logic       stress_done,
  output logic       ctl_clk_en,
  output logic       bl_hold
);

  typedef enum logic [2:0] {
    NORMAL    = 3'd0,
    BREAK     = 3'd1,
    DISCHARGE = 3'd2,
    GAP       = 3'd3,
    STRESS    = 3'd4,
    RESTORE   = 3'd5,
    SAFE      = 3'd6
  } state_t;

  state_t      state, state_next;
  logic [30:0] count, last_count;
  logic [4:0]  length_log2;
  logic [3:0]  remaining;
  logic        closing, expired;
  logic        stress_last, start, falling, done_next;
  logic        reset_meta, reset_sync;
  logic        clock_enable, gate_out, gated_clk;

  // clock gate
  // stress_en reaches the gate latch directly, so it must meet setup and hold
  // to clk like any synchronous input. The clock runs through reset and for as
  // long as stress_en differs from its last sample.
  assign clock_enable = !reset_sync || state != NORMAL || stress_en != stress_last;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (clock_enable),
    .GCLK (gate_out)
  );

  // The gate alone would drive every flop with a 1.3 ns edge, slow enough for
  // a flop to race through and skip a count. This buffer stands in for the
  // clock tree wherever the netlist is simulated before place and route.
  sky130_fd_sc_hd__clkbuf_8 clock_buffer (
    .A (gate_out),
    .X (gated_clk)
  );

  // reset synchronizer
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // state length
  always_comb
    case (state)
      DISCHARGE:       length_log2 = discharge_log2;
      STRESS, RESTORE: length_log2 = interval_log2;
      default:         length_log2 = 5'd1;
    endcase

  always_comb
    for (int i = 0; i < 31; i++)
      last_count[i] = i < length_log2;

  assign expired = count == last_count;

  // stress_en edges
  // A rising edge counts in NORMAL only. One that arrives during a run or the
  // restore after reset is dropped, so the tester waits for stress_busy to fall.
  assign start   = stress_en && !stress_last;
  assign falling = !stress_en && stress_last;

  // next state
  always_comb begin
    state_next = state;
    case (state)
      NORMAL:    if (start)   state_next = BREAK;
      BREAK:     if (expired) state_next = DISCHARGE;
      DISCHARGE: if (expired) state_next = GAP;
      GAP:       if (expired && closing) state_next = RESTORE;
                 else if (expired)       state_next = STRESS;
      STRESS:    if (expired) state_next = BREAK;
      RESTORE:   if (expired) state_next = NORMAL;
      default:                state_next = RESTORE;
    endcase
  end

  // done flag
  // stress_done is set on the way back to NORMAL even when stress_en has
  // already fallen, and is then cleared by the next run.
  always_comb
    if (state == RESTORE && expired && closing) done_next = 1'b1;
    else if (start || falling)                  done_next = 1'b0;
    else                                        done_next = stress_done;

  // state and counters
  always_ff @(posedge gated_clk or negedge reset_sync)
    if (!reset_sync) begin
      state       <= SAFE;
      count       <= '0;
      remaining   <= '0;
      closing     <= 1'b0;
      stress_last <= 1'b1;
    end else begin
      state       <= state_next;
      stress_last <= stress_en;

      if (state_next == state && state != NORMAL) count <= count + 1'b1;
      else                                        count <= '0;

      if (state == NORMAL && start) begin
        remaining <= repowers;
        closing   <= 1'b0;
      end else if (state == STRESS && expired) begin
        if (remaining == '0) closing   <= 1'b1;
        else                 remaining <= remaining - 1'b1;
      end else if (state == RESTORE && expired) begin
        closing <= 1'b0;
      end
    end

  // registered outputs
  // The outputs are decoded from the next state and registered, so the header
  // never sees a decode glitch. The reset values are those of SAFE. bl_hold
  // keeps every bitline at 0 while the rail is discharged and through the gap,
  // so the storage nodes leak out through the access devices as well as their
  // own pull-ups. Releasing the bitlines at the start of GAP lets a residue
  // return before the next ramp.
  always_ff @(posedge gated_clk or negedge reset_sync)
    if (!reset_sync) begin
      op_on        <= 1'b0;
      stress_on    <= 1'b0;
      discharge_on <= 1'b1;
      wl_off       <= 1'b1;
      stress_busy  <= 1'b1;
      stress_done  <= 1'b0;
      ctl_clk_en   <= 1'b0;
      bl_hold      <= 1'b1;
    end else begin
      op_on        <= state_next == NORMAL || state_next == RESTORE;
      stress_on    <= state_next == STRESS;
      discharge_on <= state_next == DISCHARGE;
      wl_off       <= state_next != NORMAL;
      stress_busy  <= state_next != NORMAL;
      stress_done  <= done_next;
      ctl_clk_en   <= state_next == NORMAL;
      bl_hold      <= state_next == DISCHARGE || state_next == GAP;
    end

endmodule
