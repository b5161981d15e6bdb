// ============================================================================
// logic_tb.sv : self-checking sequencer bench around the model
// ============================================================================
`timescale 1ns/1fs

module logic_tb;

  // --------------------------------------------------------------------------
  // Scenario
  // --------------------------------------------------------------------------
  // directed: events driven by the bench at chosen clocks
  // converter: events from the converter model at one load point
  string  scenario;
  real    vin, load_a, load_b, step_load_a, va_start, vb_start;
  integer cycles, step_cycle, failures = 0, unknowns = 0;
  integer cycle = -1;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario))   scenario = "converter";
    if (!$value$plusargs("vin=%f", vin))             vin = 1.8;
    if (!$value$plusargs("load_a=%f", load_a))       load_a = 10.0e-3;
    if (!$value$plusargs("load_b=%f", load_b))       load_b = 10.0e-3;
    if (!$value$plusargs("cycles=%d", cycles))       cycles = 200;
    if (!$value$plusargs("step_cycle=%d", step_cycle)) step_cycle = 0;
    if (!$value$plusargs("step_load_a=%f", step_load_a)) step_load_a = load_a;
    if (!$value$plusargs("va_start=%f", va_start))   va_start = 1.2;
    if (!$value$plusargs("vb_start=%f", vb_start))   vb_start = 3.0;
  end

  // --------------------------------------------------------------------------
  // Sequencer, model and event sources
  // --------------------------------------------------------------------------
  // Reset is applied at 1 ns, so that the bench sees the edge, and every
  // output must be known from then on.
  logic clk = 1'b0, rst_n, reset_applied = 1'b0;
  always #7.8125 clk = ~clk;
  logic reset_quiet = 1'b1;
  initial begin
    #1 rst_n = 1'b0;
    reset_applied = 1'b1;
    #99 rst_n = 1'b1;
  end

  logic en1, en2, en3, en4, en5, p4, arm_pk, arm_a, arm_b, arm_zh, arm_zl, ramp_a, ramp_b;
  logic [2:0] phase;
  logic pk, a_ok, b_ok, zh, zl;
  logic m_pk, m_a, m_b, m_zh, m_zl, shoot_through;
  logic d_pk = 0, d_a = 0, d_b = 0, d_zh = 0, d_zl = 0;
  real  il, vouta, voutb, vc, energy_in, energy_a, energy_b, stored, load_now;
  logic directed = 1'b0;

  initial begin
    #0.1;
    directed = (scenario == "directed");
  end
  // directed events set latches that hold until their arm falls, as the
  // comparators' own latches do
  logic l_pk = 0, l_a = 0, l_b = 0, l_zh = 0, l_zl = 0;
  always @* begin
    if (!arm_pk) l_pk = 1'b0; else if (d_pk) l_pk = 1'b1;
    if (!arm_a)  l_a  = 1'b0; else if (d_a)  l_a  = 1'b1;
    if (!arm_b)  l_b  = 1'b0; else if (d_b)  l_b  = 1'b1;
    if (!arm_zh) l_zh = 1'b0; else if (d_zh) l_zh = 1'b1;
    if (!arm_zl) l_zl = 1'b0; else if (d_zl) l_zl = 1'b1;
  end
  logic e3_zh, e3_active = 1'b0;
  assign {pk, a_ok, b_ok, zh, zl} = directed ? {l_pk, l_a, l_b, e3_active ? e3_zh : l_zh, l_zl}
                                             : {m_pk, m_a, m_b, m_zh, m_zl};
  assign load_now = (step_cycle > 0 && cycle >= step_cycle) ? step_load_a : load_a;

  sequencer u_seq (
      .clk, .rst_n, .pk, .a_ok, .b_ok, .zh, .zl,
      .en1, .en2, .en3, .en4, .en5, .p4,
      .arm_pk, .arm_a, .arm_b, .arm_zh, .arm_zl, .ramp_a, .ramp_b, .phase
  );

  tandem_model u_model (
      .rst_n, .en1, .en2, .en3, .en4, .en5, .p4,
      .arm_pk, .arm_a, .arm_b, .arm_zh, .arm_zl, .ramp_a, .ramp_b,
      .vin, .load_a(load_now), .load_b, .iref(15.0e-3), .va_start, .vb_start,
      .pk(m_pk), .a_ok(m_a), .b_ok(m_b), .zh(m_zh), .zl(m_zl),
      .il, .vouta, .voutb, .vc, .energy_in, .energy_a, .energy_b, .stored, .shoot_through
  );

  // A second model sets zh in the directed case of a drained 2-2, at 1.6 V
  // and VOUTB = 2.94 V where phase 3 falls steepest, with zh's slowest delay
  // over the corners and its trip at tt (2.3 mA through SW1's 0.48 Ohm).
  // Each switch stops conducting 4 ns after its enable falls (bridges and
  // turn-off) and starts 3 ns later than that (dead time), and zh's arm
  // passes the bridges' 1 ns, so the model's own dead times are set to 0.
  localparam real E3_DELAY_ZH = 9.5;
  localparam real E3_TRIP_ZH  = 2.3e-3 * 0.481;
  localparam real E3_TURN_ON  = 7.0;
  localparam real E3_TURN_OFF = 4.0;

  real  e3_vin = 1.6, e3_vouta = 1.2, e3_voutb = 2.94, e3_load_a = 20.0e-3, e3_load_b = 2.0e-3;
  real  e3_iref = 15.0e-3, e3_il, e3_va, e3_vb, e3_vc, e3_energy_in, e3_energy_a, e3_energy_b, e3_stored;
  logic e3_en1, e3_en2, e3_en3, e3_en4, e3_en5, e3_p4, e3_arm_zh, e3_shoot_through;

  assign #(E3_TURN_ON, E3_TURN_OFF) e3_en1 = en1;
  assign #(E3_TURN_ON, E3_TURN_OFF) e3_en2 = en2;
  assign #(E3_TURN_ON, E3_TURN_OFF) e3_en3 = en3;
  assign #(E3_TURN_ON, E3_TURN_OFF) e3_en4 = en4;
  assign #(E3_TURN_ON, E3_TURN_OFF) e3_en5 = en5;
  assign #(E3_TURN_ON, E3_TURN_OFF) e3_p4  = p4;
  assign #1.0 e3_arm_zh = arm_zh;

  tandem_model #(.ZH_DELAY_NS(E3_DELAY_ZH), .ZH_TRIP(E3_TRIP_ZH),
                 .DEAD_SW1_NS(0.0), .DEAD_SW2_NS(0.0), .DEAD_SW3_NS(0.0),
                 .DEAD_SW4_NS(0.0), .DEAD_SW5_NS(0.0)) u_e3 (
      .rst_n, .en1(e3_en1), .en2(e3_en2), .en3(e3_en3), .en4(e3_en4), .en5(e3_en5), .p4(e3_p4),
      .arm_pk(1'b0), .arm_a(1'b0), .arm_b(1'b0), .arm_zh(e3_arm_zh), .arm_zl(1'b0),
      .ramp_a(1'b0), .ramp_b(1'b0),
      .vin(e3_vin), .load_a(e3_load_a), .load_b(e3_load_b), .iref(e3_iref),
      .va_start(e3_vouta), .vb_start(e3_voutb),
      .pk(), .a_ok(), .b_ok(), .zh(e3_zh), .zl(),
      .il(e3_il), .vouta(e3_va), .voutb(e3_vb), .vc(e3_vc), .energy_in(e3_energy_in),
      .energy_a(e3_energy_a), .energy_b(e3_energy_b), .stored(e3_stored), .shoot_through(e3_shoot_through)
  );

  always @(en1 or en2 or en3 or en4 or en5)
    if (reset_applied && !rst_n && {en1, en2, en3, en4, en5} != 5'b0) reset_quiet = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns, cycle %0d: %s", $realtime, cycle, what);
  endtask

  // --------------------------------------------------------------------------
  // Cycle tracking
  // --------------------------------------------------------------------------
  logic   cycle_p22, last_cycle_p22;
  real    cycle_peak;
  real    peaks [0:4095];

  always @(posedge clk) begin
    #0.001;
    if (u_seq.count == 5'd0 && u_seq.phase_q == 3'd1) begin
      if (cycle >= 0) begin
        if (cycle_p22 && last_cycle_p22) fail("two 2-2 cycles in a row");
        last_cycle_p22 = cycle_p22;
        peaks[cycle] = cycle_peak;
      end else begin
        last_cycle_p22 = 1'b0;
      end
      cycle = cycle + 1;
      cycle_p22 = 1'b0;
      cycle_peak = il;
    end
  end

  always #0.25 if (il > cycle_peak) cycle_peak = il;

  // --------------------------------------------------------------------------
  // Protocol checks
  // --------------------------------------------------------------------------
  localparam logic [2:0] P1 = 3'd1, P21 = 3'd2, P22 = 3'd3, P3 = 3'd4, P4 = 3'd5;

  function automatic integer rank(input logic [2:0] code);
    case (code)
      P1:       return 1;
      P21, P22: return 2;
      P3:       return 3;
      P4:       return 4;
      default:  return 0;
    endcase
  endfunction

  // A 2-2 phase counts once it has lasted three clocks: one that the phase-1
  // time-out cuts off within two clocks never reaches the phase register.
  logic [2:0] previous_phase = 3'd0, p3_from = 3'd0;
  realtime    p22_since = 0.0, phase_since = 0.0, phase_before = 0.0, p3_since = 0.0;
  always @(phase) begin
    phase_before = phase_since;
    phase_since = $realtime;
    if (phase == P22) p22_since = $realtime;
    if (phase == P3) begin
      p3_since = $realtime;
      p3_from = previous_phase;
    end
    if (previous_phase == P22 && $realtime - p22_since >= 3 * 15.625) cycle_p22 = 1'b1;
    // within a cycle the phases only move forward
    if (u_seq.count != 5'd0 && rank(phase) < rank(previous_phase))
      fail($sformatf("phase %0d after %0d within a cycle", phase, previous_phase));
    previous_phase = phase;
  end

  // switch overlap, settled a delta after any change
  always @(en1 or en2 or en3 or en4 or en5) begin
    #0.001;
    if (en1 && en2) fail("SW1 and SW2 enabled together");
    if (en3 + en4 + en5 > 1) fail("two of SW3, SW4 and SW5 enabled together");
  end

  // The reduction XOR is unknown if any bit is (Icarus's $isunknown misreads
  // a concatenation).
  function automatic logic unknown_outputs();
    return (^{en1, en2, en3, en4, en5, p4, arm_pk, arm_a, arm_b, arm_zh, arm_zl, ramp_a, ramp_b, phase}) === 1'bx;
  endfunction

  // A zero-current detector is armed three clocks after the live phase last
  // moved at the earliest, as LX1 still sits at the old rail before that. A
  // move in the same time step is the armed event acting, and is skipped.
  // zh's phase 3 arm is checked on its own below.
  localparam real CLOCK = 15.625;
  localparam int  ZH1 = 3, ZH3 = 2;
  realtime armed_since;
  task automatic check_blanking();
    armed_since = (phase_since == $realtime) ? phase_before : phase_since;
    if (rst_n && u_seq.running && $realtime - armed_since < 3 * CLOCK - 0.01)
      fail($sformatf("zero-current detector armed %0.1f ns after the phase change",
                     $realtime - armed_since));
  endtask
  always @(posedge arm_zl) begin
    #0;
    check_blanking();
  end
  always @(posedge arm_zh) begin
    #0;
    if (!u_seq.arm_q[ZH3]) check_blanking();
  end

  // zh's phase 3 arm comes a clock after its phase 1 arm fell at the
  // earliest, and after an entry from 2-2 never on the entry's own edge.
  realtime zh1_fell = -1.0e9, zh3_due;
  always @(negedge u_seq.arm_q[ZH1]) zh1_fell = $realtime;
  always @(posedge u_seq.arm_q[ZH3]) begin
    #0.001;
    if ($realtime - zh1_fell < CLOCK - 0.01)
      fail($sformatf("zh's phase 3 arm %0.1f ns after its phase 1 arm", $realtime - zh1_fell));
    if (p3_from == P22 && $realtime - p3_since < 0.01)
      fail("zh armed on the edge that took 2-2 to phase 3");
  end

  // zh's two arms never overlap, and a rise follows a clock low, so that a
  // latch set on the phase 1 arm is reset before the phase 3 arm
  realtime arm_zh_fell = -1.0e9;
  always @(negedge arm_zh) arm_zh_fell = $realtime;
  always @(posedge arm_zh)
    if (rst_n && u_seq.running && $realtime - arm_zh_fell < CLOCK - 0.01)
      fail($sformatf("arm_zh rose %0.1f ns after it fell", $realtime - arm_zh_fell));
  always @(u_seq.arm_q)
    if (u_seq.arm_q[ZH1] && u_seq.arm_q[ZH3]) fail("both arms of zh set");

  // no arm pulses within one time step
  realtime arm_moved [0:4];
  initial for (int i = 0; i <= 4; i++) arm_moved[i] = -1.0e9;
  task automatic arm_edge(input int index, input string name);
    if (rst_n && u_seq.running && $realtime == arm_moved[index])
      fail($sformatf("%s glitched", name));
    arm_moved[index] = $realtime;
  endtask
  always @(arm_pk) arm_edge(0, "arm_pk");
  always @(arm_a)  arm_edge(1, "arm_a");
  always @(arm_b)  arm_edge(2, "arm_b");
  always @(arm_zh) arm_edge(3, "arm_zh");
  always @(arm_zl) arm_edge(4, "arm_zl");

  // time-outs, blanking and unknown outputs, sampled late in each clock
  always @(posedge clk) begin
    #7.0;
    if (rst_n && u_seq.running) begin
      if (u_seq.count >= 20 && phase == P1) fail("phase 1 past clock 20");
      if (u_seq.count >= 26 && (phase == P21 || phase == P22)) fail("phase 2 past clock 26");
      if (u_seq.count >= 30 && phase == P3) fail("phase 3 past clock 30");
      if (u_seq.phase_q == P1 && u_seq.count < 4 && arm_pk) fail("pk armed inside its blanking");
      // once zh's phase 1 arm has been down for a clock, its phase 3 arm
      // comes within a clock of the entry
      zh3_due = (p3_since > zh1_fell + CLOCK ? p3_since : zh1_fell + CLOCK) + CLOCK + 0.01;
      if (phase == P3 && !u_seq.arm_q[ZH3] && !u_seq.arm_q[ZH1] && $realtime > zh3_due)
        fail($sformatf("zh not armed %0.1f ns into phase 3", $realtime - p3_since));
    end
    if (reset_applied && unknown_outputs()) begin
      unknowns++;
      if (unknowns < 5) $display("UNKNOWN output at %0.1f ns: %b", $realtime,
                                 {en1, en2, en3, en4, en5, p4, arm_pk, arm_a, arm_b, arm_zh, arm_zl, ramp_a, ramp_b, phase});
    end
  end

  // --------------------------------------------------------------------------
  // Directed cases
  // --------------------------------------------------------------------------
  task automatic wait_clock(input integer count_value);
    do begin
      @(posedge clk);
      #0.1;
    end while (u_seq.count != count_value[4:0]);
    #0.9;
  endtask

  realtime entered;
  real     e3_least;

  task automatic directed_cases();
    // reset held every switch open
    if (!reset_quiet) fail("a switch enabled in reset");

    // Phase 3 after a drained 2-2, in the first cycle from zero current:
    // pk gives 2-2 at clock 16, and a_ok ends it once the second model's
    // current has fallen to 5 mA. That model's zh must end phase 3 before
    // the current passes -4 mA, which is 13.5 ns of zh, bridges and SW5's
    // turn-off after a trip at zero current at the steepest phase 3 slope.
    wait_clock(16);
    #6;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    if (phase != P22) fail("pk in the first cycle did not give 2-2");
    e3_active = 1'b1;
    wait (e3_il <= 5.0e-3);
    if (phase != P22) fail("2-2 ended before the current fell to 5 mA");
    d_a = 1;
    #0.1;
    d_a = 0;
    if (phase != P3) fail("a_ok late in 2-2 did not give phase 3");
    e3_least = e3_il;
    while (u_seq.count != 5'd31) begin
      #0.25;
      if (e3_il < e3_least) e3_least = e3_il;
    end
    e3_active = 1'b0;
    $display("e3_least_ma = %.1f", 1e3 * e3_least);
    if (e3_least < -4.0e-3)
      fail($sformatf("phase 3 after a drained 2-2 reached %.1f mA", 1e3 * e3_least));
    if (e3_shoot_through) fail("the second model saw two switches on one node");

    // a_ok already high at clock 0 leaves phase 1 at once
    wait_clock(31);
    d_a = 1;
    wait_clock(0);
    #2;
    if (phase != P21) fail("a_ok at cycle start did not give 2-1");
    d_a = 0;

    // a_ok and pk together in phase 1 give phase 3 before the register moves
    wait_clock(31);
    wait_clock(4);
    d_a = 1;
    d_pk = 1;
    #3;
    if (phase != P3 || !en5) fail("a_ok with pk did not give phase 3 at once");
    // b_ok as well gives phase 4
    d_b = 1;
    #3;
    if (phase != P4) fail("a_ok, pk and b_ok did not give phase 4 at once");
    {d_a, d_pk, d_b} = 3'b000;

    // b_ok is armed from phase 1 on and skips phase 3
    wait_clock(31);
    wait_clock(3);
    d_b = 1;
    wait_clock(8);
    d_a = 1;
    wait_clock(12);
    d_pk = 1;
    #3;
    if (phase != P4) fail("b_ok latched in phase 1 did not skip phase 3");
    {d_a, d_pk, d_b} = 3'b000;

    // pk without a_ok gives 2-2, and never in two cycles running
    wait_clock(31);
    wait_clock(5);
    d_pk = 1;
    #3;
    if (phase != P22) fail("pk without a_ok did not give 2-2");
    d_pk = 0;
    wait_clock(31);
    wait_clock(5);
    d_pk = 1;
    #3;
    if (phase != P3) fail("pk after a 2-2 cycle did not give phase 3");
    d_pk = 0;

    // zl in 2-2 ends it in phase 4, but only after its blanking
    wait_clock(31);
    wait_clock(31);
    wait_clock(5);
    d_pk = 1;
    #3;
    d_pk = 0;
    d_zl = 1;
    #3;
    if (phase != P22) fail("zl acted inside its blanking");
    wait_clock(12);
    if (phase != P4) fail("zl in 2-2 did not give phase 4");
    if (en2 && p4) fail("zl in phase 4 did not open SW2");
    d_zl = 0;

    // zh in phase 1 gives 2-1 once armed
    wait_clock(31);
    wait_clock(31);
    wait_clock(1);
    d_zh = 1;
    #2;
    if (phase != P1) fail("zh acted inside its blanking");
    wait_clock(6);
    if (phase != P21) fail("zh in phase 1 did not give 2-1");
    d_zh = 0;

    // with no event, the time-outs walk the whole cycle
    wait_clock(31);
    wait_clock(19);
    if (phase != P1) fail("phase 1 ended early with no event");
    wait_clock(20);
    if (phase != P21) fail("phase 1 time-out did not give 2-1");
    wait_clock(26);
    if (phase != P3) fail("phase 2 time-out did not give 3");
    wait_clock(30);
    if (phase != P4) fail("phase 3 time-out did not give 4");

    // After an entry that an event makes between two clocks, each detector
    // acts within four clocks and not before three. The register follows the
    // event two to three clocks later, so blanking counted from the register
    // leaves the detector blind for five to six.
    wait_clock(31);
    wait_clock(6);
    #6;
    d_pk = 1;
    entered = $realtime;
    #0.1;
    d_pk = 0;
    if (phase != P22) fail("pk mid-clock did not give 2-2");
    d_zl = 1;
    #(entered + 3 * 15.625 - 1.0 - $realtime);
    if (phase != P22) fail("zl acted within three clocks of an event entry into 2-2");
    #(entered + 4 * 15.625 + 1.0 - $realtime);
    if (phase != P4) fail("zl in 2-2 not acted on within four clocks of the entry");
    d_zl = 0;

    // A 2-2 cycle was just run, so pk gives phase 3 straight from phase 1.
    // zh's phase 3 arm waits a clock after the register has left phase 1,
    // so here it keeps the three to four clocks of the other arms.
    wait_clock(31);
    wait_clock(6);
    #6;
    d_pk = 1;
    entered = $realtime;
    #0.1;
    d_pk = 0;
    if (phase != P3) fail("pk mid-clock after a 2-2 cycle did not give phase 3");
    #(entered + 2.8 * 15.625 - $realtime);
    d_zh = 1;
    #(entered + 3 * 15.625 - 1.0 - $realtime);
    if (phase != P3) fail("zh acted within three clocks of an event entry into phase 3");
    #(entered + 4 * 15.625 + 1.0 - $realtime);
    if (phase != P4) fail("zh in phase 3 not acted on within four clocks of the entry");
    d_zh = 0;

    // b_ok mid-clock gives phase 4, and zl then opens SW2
    wait_clock(31);
    wait_clock(2);
    d_a = 1;
    wait_clock(8);
    #6;
    d_pk = 1;
    wait_clock(14);
    #6;
    d_b = 1;
    entered = $realtime;
    #0.1;
    if (phase != P4) fail("b_ok mid-clock did not give phase 4");
    d_zl = 1;
    #(entered + 3 * 15.625 - 1.0 - $realtime);
    if (!en2) fail("zl opened SW2 within three clocks of an event entry into phase 4");
    #(entered + 4 * 15.625 + 1.0 - $realtime);
    if (en2) fail("zl in phase 4 did not open SW2 within four clocks of the entry");
    {d_a, d_pk, d_b, d_zl} = 4'b0000;

    // pk ends phase 1 into 2-2 while zh's phase 1 arm is up: the arm drops
    // with the live phase, before SW1 turns off, so a zh that LX1's fall
    // would set is never taken as the end of phase 1
    wait_clock(31);
    wait_clock(6);
    if (!arm_zh) fail("zh not armed six clocks into phase 1");
    #6;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    if (phase != P22) fail("pk in phase 1 did not give 2-2");
    if (arm_zh) fail("zh still armed after pk took the live phase to 2-2");
    #2;
    d_zh = 1;
    #(3 * 15.625);
    if (phase != P22) fail("zh after phase 1 had ended on pk moved 2-2 on");
    d_zh = 0;

    // zh's phase 3 arm after an event entry from 2-2 comes on the next edge,
    // before the register has left 2-2, and the register then follows a zh
    // that has already ended phase 3. A cycle on the time-outs comes first,
    // because the one above ran 2-2.
    wait_clock(31);
    wait_clock(31);
    wait_clock(6);
    #6;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    wait_clock(12);
    #6;
    d_a = 1;
    entered = $realtime;
    #0.1;
    d_a = 0;
    if (phase != P3) fail("a_ok mid-clock in 2-2 did not give phase 3");
    d_zh = 1;
    #(entered + CLOCK + 1.0 - $realtime);
    if (phase != P4) fail("zh not acted on within a clock of an event entry into phase 3 from 2-2");
    d_zh = 0;
    #(3 * CLOCK);
    if (phase != P4 || u_seq.phase_q != P4) fail("the register did not follow zh into phase 4");
    wait_clock(31);
    wait_clock(6);
    #6;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    if (phase != P3) fail("a 2-2 cycle ended on zh was not counted as 2-2");

    // after the 2-2 time-out zh acts one clock later, not before
    wait_clock(31);
    wait_clock(6);
    #6;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    if (phase != P22) fail("pk after a cycle without 2-2 did not give 2-2");
    wait_clock(26);
    if (phase != P3) fail("2-2 time-out did not give phase 3");
    d_zh = 1;
    #(CLOCK - 2.0);
    if (phase != P3) fail("zh acted within a clock of the 2-2 time-out");
    #2.0;
    if (phase != P4) fail("zh not acted on a clock after the 2-2 time-out");
    d_zh = 0;

    // after the 2-1 time-out zh acts at once
    wait_clock(31);
    wait_clock(26);
    if (phase != P3) fail("2-1 time-out did not give phase 3");
    d_zh = 1;
    #0.1;
    if (phase != P4) fail("zh not acted on at once after the 2-1 time-out");
    d_zh = 0;

    // after an event entry from 2-1 zh acts within a clock
    wait_clock(31);
    wait_clock(1);
    d_a = 1;
    #0.1;
    d_a = 0;
    if (phase != P21) fail("a_ok at clock 1 did not give 2-1");
    wait_clock(8);
    #6;
    d_pk = 1;
    entered = $realtime;
    #0.1;
    d_pk = 0;
    if (phase != P3) fail("pk mid-clock in 2-1 did not give phase 3");
    d_zh = 1;
    #(entered + CLOCK + 1.0 - $realtime);
    if (phase != P4) fail("zh not acted on within a clock of an event entry into phase 3 from 2-1");
    d_zh = 0;

    // Phase 1 ends on zh and 2-1 at once on pk, before the register has
    // left phase 1. zh stays latched on its phase 1 arm until the register
    // follows, and must not end phase 3 from there.
    wait_clock(31);
    wait_clock(6);
    #6;
    d_zh = 1;
    #0.1;
    d_zh = 0;
    if (phase != P21) fail("zh in phase 1 did not give 2-1");
    #0.5;
    d_pk = 1;
    #0.1;
    d_pk = 0;
    if (phase != P3) fail("pk in 2-1 did not give phase 3");
    if (!zh) fail("zh not held on its phase 1 arm");
    #(6 * CLOCK);
    if (phase != P3) fail("a zh latched on its phase 1 arm ended phase 3");
    if (!arm_zh) fail("zh not armed six clocks into phase 3");
    d_zh = 1;
    #0.1;
    if (phase != P4) fail("zh on its phase 3 arm did not end phase 3");
    d_zh = 0;
  endtask

  // --------------------------------------------------------------------------
  // Run and verdict
  // --------------------------------------------------------------------------
  real err_a, err_b, worst_step, mean_peak;
  integer k;

  initial begin
    #1.5;
    if (unknown_outputs()) begin
      unknowns++;
      $display("UNKNOWN output just after reset");
    end
    wait (rst_n === 1'b1);
    if (directed) begin
      directed_cases();
    end else begin
      err_a = 0.0;
      err_b = 0.0;
      wait (cycle == cycles - 40);
      fork
        begin
          while (cycle < cycles) begin
            #0.5;
            if ($abs(vouta - 1.2) / 1.2 > err_a) err_a = $abs(vouta - 1.2) / 1.2;
            if ($abs(voutb - 3.0) / 3.0 > err_b) err_b = $abs(voutb - 3.0) / 3.0;
            if (il < -5.0e-3) begin
              fail($sformatf("reverse inductor current %.1f mA", 1e3 * il));
              wait (il > 0.0);
            end
          end
        end
      join
      worst_step = 0.0;
      mean_peak = 0.0;
      for (k = cycles - 40; k < cycles; k++) mean_peak += peaks[k] / 40.0;
      for (k = cycles - 39; k < cycles; k++)
        if ($abs(peaks[k] - peaks[k-1]) > worst_step) worst_step = $abs(peaks[k] - peaks[k-1]);
      if (err_a > 0.02) fail($sformatf("buck error %.2f %%", 100.0 * err_a));
      if (err_b > 0.02) fail($sformatf("boost error %.2f %%", 100.0 * err_b));
      if (worst_step / mean_peak > 0.10) fail($sformatf("peak step %.1f %%", 100.0 * worst_step / mean_peak));
      if (shoot_through) fail("the model saw two switches on one node");
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
