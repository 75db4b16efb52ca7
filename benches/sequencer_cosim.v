// Scalar-port wrapper of the synthesised sequencer netlist for ngspice's d_cosim.
// The normal-mode benches run the gate netlist as logic (Icarus, unit delays) so that
// its 289 idle cells cost no device evaluations; the stress bench runs its transistors.
// Inputs come first and outputs after, in the order of the benches' instance line.
module sequencer_cosim (
  input  clk, rst_n, stress_en,
  input  repowers0, repowers1, repowers2, repowers3,
  input  interval_log2_0, interval_log2_1, interval_log2_2, interval_log2_3, interval_log2_4,
  input  discharge_log2_0, discharge_log2_1, discharge_log2_2, discharge_log2_3, discharge_log2_4,
  output op_on, stress_on, discharge_on, wl_off, stress_busy, stress_done, ctl_clk_en, bl_hold
);
  sequencer gates (
    .clk(clk), .rst_n(rst_n), .stress_en(stress_en),
    .repowers({repowers3, repowers2, repowers1, repowers0}),
    .interval_log2({interval_log2_4, interval_log2_3, interval_log2_2, interval_log2_1, interval_log2_0}),
    .discharge_log2({discharge_log2_4, discharge_log2_3, discharge_log2_2, discharge_log2_1, discharge_log2_0}),
    .op_on(op_on), .stress_on(stress_on), .discharge_on(discharge_on), .wl_off(wl_off),
    .stress_busy(stress_busy), .stress_done(stress_done), .ctl_clk_en(ctl_clk_en), .bl_hold(bl_hold)
  );
endmodule
