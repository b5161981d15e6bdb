// ============================================================================
// tandem_tb.sv : sequencer and converter model at one load point
// ============================================================================
`timescale 1ns/1fs

module tandem_tb;

  // --------------------------------------------------------------------------
  // Conditions
  // --------------------------------------------------------------------------
  real vin, load_a, load_b, step_load_a, iref, va_start, vb_start;
  integer cycles, window, step_cycle, trace;

  initial begin
    if (!$value$plusargs("vin=%f", vin))           vin = 1.8;
    if (!$value$plusargs("load_a=%f", load_a))     load_a = 10.0e-3;
    if (!$value$plusargs("load_b=%f", load_b))     load_b = 10.0e-3;
    if (!$value$plusargs("iref=%f", iref))         iref = 15.0e-3;
    if (!$value$plusargs("cycles=%d", cycles))     cycles = 300;
    if (!$value$plusargs("window=%d", window))     window = 100;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 0;
    if (!$value$plusargs("step_load_a=%f", step_load_a)) step_load_a = load_a;
    if (!$value$plusargs("va_start=%f", va_start)) va_start = 1.2;
    if (!$value$plusargs("vb_start=%f", vb_start)) vb_start = 3.0;
    if (!$value$plusargs("trace=%d", trace))       trace = 0;
  end

  // --------------------------------------------------------------------------
  // Clock, reset, sequencer and model
  // --------------------------------------------------------------------------
  logic clk = 1'b0, rst_n = 1'b0;
  always #7.8125 clk = ~clk;
  initial #100 rst_n = 1'b1;

  logic en1, en2, en3, en4, en5, p4, arm_pk, arm_a, arm_b, arm_zh, arm_zl, ramp_a, ramp_b;
  logic pk, a_ok, b_ok, zh, zl, shoot_through;
  logic [2:0] phase;
  real il, vouta, voutb, vc, energy_in, energy_a, energy_b, stored, load_now;

  sequencer u_seq (
      .clk, .rst_n, .pk, .a_ok, .b_ok, .zh, .zl,
      .en1, .en2, .en3, .en4, .en5, .p4,
      .arm_pk, .arm_a, .arm_b, .arm_zh, .arm_zl, .ramp_a, .ramp_b, .phase
  );

  tandem_model u_model (
      .rst_n, .en1, .en2, .en3, .en4, .en5, .p4,
      .arm_pk, .arm_a, .arm_b, .arm_zh, .arm_zl, .ramp_a, .ramp_b,
      .vin, .load_a(load_now), .load_b, .iref, .va_start, .vb_start,
      .pk, .a_ok, .b_ok, .zh, .zl,
      .il, .vouta, .voutb, .vc, .energy_in, .energy_a, .energy_b, .stored, .shoot_through
  );

  // --------------------------------------------------------------------------
  // Cycle records
  // --------------------------------------------------------------------------
  localparam integer MAX_CYCLES = 2000;
  real    peak [0:MAX_CYCLES-1];
  real    mean_b [0:MAX_CYCLES-1];
  logic   saw_p21 [0:MAX_CYCLES-1];
  logic   saw_p22 [0:MAX_CYCLES-1];
  integer cycle = -1;
  real    cycle_peak, sum_b, samples, il_least;
  real    err_a, err_b, e_in0, e_a0, e_b0, stored0, t0;
  real    conduction0, dcr0, diode0, gate0, sw1_gate0, sw1_edges0, lx2_edges0, controller0, voa0;
  logic   in_window;

  assign load_now = (step_cycle > 0 && cycle >= step_cycle) ? step_load_a : load_a;
  assign in_window = cycle >= cycles - window;

  always @(phase) begin
    if (cycle >= 0 && phase == 3'd2) saw_p21[cycle] = 1'b1;
    if (cycle >= 0 && phase == 3'd3) saw_p22[cycle] = 1'b1;
  end

  always @(posedge clk) begin
    #0.001;
    if (u_seq.count == 5'd0 && u_seq.phase_q == 3'd1) begin
      if (cycle >= 0) begin
        peak[cycle]   = cycle_peak;
        mean_b[cycle] = sum_b / samples;
        if (trace != 0)
          $display("cycle %0d peak_ma %.2f va %.4f vb %.4f vc %.4f p21 %0d p22 %0d",
                   cycle, 1e3 * cycle_peak, vouta, voutb, u_model.vc, saw_p21[cycle], saw_p22[cycle]);
      end
      cycle = cycle + 1;
      if (cycle < MAX_CYCLES) begin
        saw_p21[cycle] = 1'b0;
        saw_p22[cycle] = 1'b0;
      end
      cycle_peak = il;
      sum_b = 0.0;
      samples = 0.0;
      if (cycle == cycles - window) begin
        e_in0 = energy_in;
        e_a0 = energy_a;
        e_b0 = energy_b;
        stored0 = stored;
        t0 = $realtime;
        conduction0 = u_model.loss_conduction;
        dcr0 = u_model.loss_dcr;
        diode0 = u_model.loss_diode;
        gate0 = u_model.loss_gate;
        sw1_gate0 = u_model.loss_sw1_gate;
        sw1_edges0 = u_model.loss_sw1_edges;
        lx2_edges0 = u_model.loss_lx2_edges;
        controller0 = u_model.loss_controller;
        voa0 = u_model.loss_voa;
        err_a = 0.0;
        err_b = 0.0;
        il_least = il;
      end
      if (cycle == cycles) report();
    end
  end

  always #0.25 begin
    if (cycle >= 0) begin
      if (il > cycle_peak) cycle_peak = il;
      sum_b = sum_b + voutb;
      samples = samples + 1.0;
      if (in_window) begin
        if ($abs(vouta - 1.2) / 1.2 > err_a) err_a = $abs(vouta - 1.2) / 1.2;
        if ($abs(voutb - 3.0) / 3.0 > err_b) err_b = $abs(voutb - 3.0) / 3.0;
        if (il < il_least) il_least = il;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Figures over the window
  // --------------------------------------------------------------------------
  task automatic report();
    integer k, n21, n22;
    real jump, worst_step, mean_peak, efficiency, shift, settled_b, span, loss;
    n21 = 0;
    n22 = 0;
    worst_step = 0.0;
    mean_peak = 0.0;
    for (k = cycles - window; k < cycles; k++) begin
      n21 += saw_p21[k];
      n22 += saw_p22[k];
      mean_peak += peak[k] / window;
    end
    for (k = cycles - window + 1; k < cycles; k++) begin
      jump = $abs(peak[k] - peak[k-1]);
      if (jump > worst_step) worst_step = jump;
    end
    efficiency = (energy_a - e_a0 + energy_b - e_b0) / (energy_in - e_in0 - (stored - stored0));
    $display("buck_error_pct = %.4f", 100.0 * err_a);
    $display("boost_error_pct = %.4f", 100.0 * err_b);
    $display("efficiency_pct = %.3f", 100.0 * efficiency);
    $display("peak_step_pct = %.3f", 100.0 * worst_step / mean_peak);
    $display("peak_mean_ma = %.2f", 1e3 * mean_peak);
    $display("il_least_ma = %.2f", 1e3 * il_least);
    $display("cycles_p21 = %0d", n21);
    $display("cycles_p22 = %0d", n22);
    $display("shoot_through = %0d", shoot_through);

    // losses over the window, mW
    span = ($realtime - t0) * 1.0e-9;
    loss = energy_in - e_in0 - (stored - stored0) - (energy_a - e_a0) - (energy_b - e_b0);
    $display("loss_total_mw = %.4f", 1e3 * loss / span);
    $display("loss_switches_mw = %.4f", 1e3 * (u_model.loss_conduction - conduction0) / span);
    $display("loss_dcr_mw = %.4f", 1e3 * (u_model.loss_dcr - dcr0) / span);
    $display("loss_diode_mw = %.4f", 1e3 * (u_model.loss_diode - diode0) / span);
    $display("loss_gate_mw = %.4f", 1e3 * (u_model.loss_gate - gate0) / span);
    $display("loss_controller_mw = %.4f", 1e3 * (u_model.loss_controller - controller0) / span);
    $display("loss_output_side_mw = %.4f", 1e3 * (u_model.loss_voa - voa0) / span);
    $display("loss_edges_mw = %.4f",
             1e3 * (u_model.loss_sw1_edges - sw1_edges0 + u_model.loss_lx2_edges - lx2_edges0) / span);
    $display("sw1_gate_uw = %.3f", 1e6 * (u_model.loss_sw1_gate - sw1_gate0) / span);
    $display("sw1_edge_uw = %.3f", 1e6 * (u_model.loss_sw1_edges - sw1_edges0) / span);
    $display("sw1_switching_uw = %.3f",
             1e6 * (u_model.loss_sw1_gate - sw1_gate0 + u_model.loss_sw1_edges - sw1_edges0) / span);
    if (step_cycle > 0) begin
      settled_b = 0.0;
      for (k = step_cycle - 10; k < step_cycle; k++) settled_b += mean_b[k] / 10.0;
      shift = 0.0;
      for (k = step_cycle; k < cycles; k++)
        if ($abs(mean_b[k] - settled_b) > shift) shift = $abs(mean_b[k] - settled_b);
      $display("boost_shift_mv = %.2f", 1e3 * shift);
    end
    $finish;
  endtask

endmodule
