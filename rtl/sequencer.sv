// ============================================================================
// sequencer.sv : phase sequencer of the SICMO-TANDEM converter
// ============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pk,
    input  logic       a_ok,
    input  logic       b_ok,
    input  logic       zh,
    input  logic       zl,
    output logic       en1,
    output logic       en2,
    output logic       en3,
    output logic       en4,
    output logic       en5,
    output logic       p4,
    output logic       arm_pk,
    output logic       arm_a,
    output logic       arm_b,
    output logic       arm_zh,
    output logic       arm_zl,
    output logic       ramp_a,
    output logic       ramp_b,
    output logic [2:0] phase
);

  // --------------------------------------------------------------------------
  // Phase codes and limits
  // --------------------------------------------------------------------------
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] P1   = 3'd1;
  localparam logic [2:0] P21  = 3'd2;
  localparam logic [2:0] P22  = 3'd3;
  localparam logic [2:0] P3   = 3'd4;
  localparam logic [2:0] P4   = 3'd5;

  localparam logic [4:0] LAST_CLOCK    = 5'd31;
  localparam logic [4:0] P1_LIMIT      = 5'd20;
  localparam logic [4:0] P2_LIMIT      = 5'd26;
  localparam logic [4:0] P3_LIMIT      = 5'd30;
  localparam logic [1:0] ZERO_BLANKING = 2'd3;
  localparam logic [4:0] PEAK_BLANKING = 5'd4;

  // Arm bits. Each zero-current detector has one arm for each phase that it
  // ends, so a detector armed in one phase never acts in the next while the
  // phase register and the arms change together.
  localparam int PK = 6, A = 5, B = 4, ZH1 = 3, ZH3 = 2, ZL22 = 1, ZL4 = 0;

  // --------------------------------------------------------------------------
  // Phase walk
  // --------------------------------------------------------------------------
  // Several latched events can end several phases before the phase register
  // moves, so the walk passes on from phase to phase in one evaluation.
  typedef struct packed {
    logic [2:0] phase;
    logic       passed_p22;
  } walk_t;

  function automatic walk_t walk(input logic [2:0] start, input logic last_p22,
                                 input logic [6:0] e,
                                 input logic t1, input logic t2, input logic t2_p22,
                                 input logic t3);
    walk_t w;
    w.phase      = start;
    w.passed_p22 = (start == P22);

    if (w.phase == P1 && (e[A] || e[PK] || e[ZH1] || t1)) begin
      if (e[PK] && !e[A] && !e[ZH1] && !t1) begin
        w.phase      = last_p22 ? P3 : P22;
        w.passed_p22 = !last_p22;
      end else begin
        w.phase = P21;
      end
    end

    if (w.phase == P21 && (e[PK] || t2))
      w.phase = P3;

    // A 2-2 phase that has drained the inductor has nothing left for the
    // boost output, and phase 3 would only drive the current negative.
    if (w.phase == P22 && e[ZL22])
      w.phase = P4;
    else if (w.phase == P22 && (e[A] || t2_p22))
      w.phase = P3;

    if (w.phase == P3 && (e[B] || e[ZH3] || t3))
      w.phase = P4;

    return w;
  endfunction

  // --------------------------------------------------------------------------
  // Reset release and event synchronisers
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign running = reset_sync[1];

  logic [4:0] event_meta, event_sync;   // {pk, a_ok, b_ok, zh, zl}

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      event_meta <= '0;
      event_sync <= '0;
    end else begin
      event_meta <= {pk, a_ok, b_ok, zh, zl};
      event_sync <= event_meta;
    end
  end

  // --------------------------------------------------------------------------
  // Cycle counter, phase register, live phase and arms
  // --------------------------------------------------------------------------
  logic [4:0] count, count_next;
  logic [2:0] phase_q, phase_next;
  logic       last_p22, last_p22_next, had_p22, had_p22_next;
  logic [6:0] arm_q, arm_next, arm_d1, arm_d2;

  logic t1, t2, t2_late, t3;
  assign t1      = (count >= P1_LIMIT);
  assign t2      = (count >= P2_LIMIT);
  assign t2_late = (count >= P2_LIMIT + 5'd2);
  assign t3      = (count >= P3_LIMIT);

  // Synchronised events count only once their arm has been high for the two
  // clocks that flush the synchroniser, so a value from before a re-arm is
  // never taken as new.
  logic [6:0] event_seen, event_valid;
  assign event_seen  = {event_sync[4], event_sync[3], event_sync[2],
                        event_sync[1], event_sync[1], event_sync[0], event_sync[0]};
  assign event_valid = event_seen & arm_d2 & arm_q;

  // The register leaves 2-2 on its time-out two clocks late, so that a zl
  // which ended 2-2 just before the time-out has passed the synchroniser and
  // takes the register to phase 4 as it took the enables.
  walk_t registered_walk;
  assign registered_walk = walk(phase_q, last_p22, event_valid, t1, t2, t2_late, t3);

  // The zero-current blanking counts from the live phase, which the latched
  // events move ahead of the register. live_after is the live phase just
  // after this edge: a change since the last edge, or one that this edge
  // makes on a time-out or at the cycle start, restarts the count. An arm so
  // comes three clocks after a clocked entry and three to four clocks after
  // an event, where the register alone gave five to six. zh's phase 3 arm
  // is the exception below.
  logic [2:0] live, live_q, live_after;
  logic [1:0] live_dwell, live_dwell_next;
  logic [6:0] event_after;
  walk_t      after_walk;
  logic       blanked;

  always_comb begin
    count_next    = count + 5'd1;
    phase_next    = registered_walk.phase;
    last_p22_next = last_p22;
    had_p22_next  = had_p22 | registered_walk.passed_p22;

    if (!running) begin
      count_next    = '0;
      phase_next    = IDLE;
      last_p22_next = 1'b0;
      had_p22_next  = 1'b0;
    end else if (phase_q == IDLE || count == LAST_CLOCK) begin
      count_next    = '0;
      phase_next    = P1;
      last_p22_next = had_p22 | registered_walk.passed_p22;
      had_p22_next  = 1'b0;
    end

    // Arms are decoded from the next state and registered with it, so they
    // move on the same edge as the phase register and never glitch.
    arm_next[PK] = (phase_next == P1 && count_next >= PEAK_BLANKING) || phase_next == P21;
    arm_next[A]  = (phase_next == P1 || phase_next == P22);
    arm_next[B]  = (phase_next == P1 || phase_next == P21 || phase_next == P22 || phase_next == P3);

    // A latch whose arm falls on this edge is reset by it. The zero-current
    // latches only end their own phase, so their arms need no such mask.
    event_after = {pk, a_ok, b_ok, zh, zh, zl, zl} & arm_q
                  & {arm_next[PK], arm_next[A], arm_next[B], 4'b1111};
    after_walk  = walk(phase_next, last_p22_next, event_after,
                       count_next >= P1_LIMIT, count_next >= P2_LIMIT,
                       count_next >= P2_LIMIT, count_next >= P3_LIMIT);
    live_after  = running ? after_walk.phase : IDLE;

    if (live_after != live_q)
      live_dwell_next = '0;
    else if (live_dwell == ZERO_BLANKING)
      live_dwell_next = live_dwell;
    else
      live_dwell_next = live_dwell + 2'd1;

    // An arm rises only once the register has held its phase for a clock,
    // which the synchroniser reaches three clocks after the event at the
    // earliest, and then holds while the register stays in that phase, so
    // that a latched event keeps the live phase until the register follows.
    // A zl that ended 2-2 passes straight to the phase 4 arm, so its latch
    // is not reset and SW2 stays open at zero current.
    blanked = live_dwell_next != ZERO_BLANKING;
    arm_next[ZH1]  = phase_next == P1  && (arm_q[ZH1]  || (phase_q == P1  && live_after == P1  && !blanked));

    // zh's phase 3 arm does not wait out that blanking, because a phase 3
    // entered late in a 2-2 drain crosses zero within about two clocks. From
    // 2-1 LX1 does not move, so the arm rises with the entry. From 2-2 only
    // the dead time and the detector's recovery need covering, so it rises
    // on the first edge at which the live phase is already phase 3. It may
    // rise while the register still holds 2-1 or 2-2, and holds through them.
    // zh's phase 1 arm must have been down for a whole clock first, because
    // a zh latched on it is reset only then, and while the register holds
    // phase 1 both walks would read zh as the end of phase 1. After a direct
    // entry from phase 1, where SW1 also stays on, the arm so waits two to
    // four clocks for the register, which costs nothing at the peak.
    arm_next[ZH3]  = (phase_next == P21 || phase_next == P22 || phase_next == P3)
                     && (arm_q[ZH3] || (live_after == P3 && (live == P3 || live == P21) && !arm_q[ZH1]));
    arm_next[ZL22] = phase_next == P22 && (arm_q[ZL22] || (phase_q == P22 && live_after == P22 && !blanked));
    arm_next[ZL4]  = phase_next == P4  && (arm_q[ZL4]  || (phase_q == P4  && live_after == P4  && !blanked)
                                           || (arm_q[ZL22] && zl));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      phase_q    <= IDLE;
      last_p22   <= 1'b0;
      had_p22    <= 1'b0;
      live_q     <= IDLE;
      live_dwell <= '0;
      arm_q      <= '0;
      arm_d1     <= '0;
      arm_d2     <= '0;
    end else begin
      count      <= count_next;
      phase_q    <= phase_next;
      last_p22   <= last_p22_next;
      had_p22    <= had_p22_next;
      live_q     <= live_after;
      live_dwell <= live_dwell_next;
      arm_q      <= arm_next;
      arm_d1     <= arm_next & arm_q;
      arm_d2     <= arm_next & arm_d1;
    end
  end

  // --------------------------------------------------------------------------
  // Effective phase and switch enables
  // --------------------------------------------------------------------------
  // The latched events end a phase at once, ahead of the synchroniser. Each
  // latch is held reset while its arm is low, and masking with the arm keeps a
  // latch that is still resetting from acting.
  logic [6:0] event_live;
  assign event_live = {pk, a_ok, b_ok, zh, zh, zl, zl} & arm_q;

  walk_t live_walk;
  assign live_walk = walk(phase_q, last_p22, event_live, t1, t2, t2, t3);
  assign live = live_walk.phase;

  // The live walks' own records of 2-2 are left unused: the cycle's record
  // comes from the synchronised walk, which cannot go metastable.
  logic unused_live;
  assign unused_live = live_walk.passed_p22 | after_walk.passed_p22;

  // zl opens SW2 in phase 4
  assign en1 = (live == P1) || (live == P21) || (live == P3);
  assign en2 = (live == P22) || (live == P4 && !(event_live[ZL4] || event_live[ZL22]));
  assign en3 = (live == P21) || (live == P4);
  assign en4 = (live == P1) || (live == P22);
  assign en5 = (live == P3);
  assign p4  = (live == P4);

  // zl reads LX1 against PGND. When a_ok or the time-out hands 2-2 over to
  // phase 3 ahead of the register, LX1 rises to VIN and zl would latch and
  // end phase 3 at once, so its arm drops then unless zl has already set.
  logic leaving_p22;
  assign leaving_p22 = (phase_q == P22) && ((a_ok && arm_q[A]) || t2);

  assign arm_pk = arm_q[PK];
  assign arm_a  = arm_q[A];
  assign arm_b  = arm_q[B];
  // zh reads LX1 against VIN across SW1. When pk, a time-out or another
  // event takes the live phase out of the phase that zh ends, SW1 may turn
  // off while the register still holds zh's arm, and the detector then sees
  // LX1 leave VIN with the current still forward. Its arm so drops with the
  // live phase, unless zh has already set and is ending that phase.
  assign arm_zh = (arm_q[ZH1] && (live == P1 || zh)) || (arm_q[ZH3] && (live == P3 || zh));
  assign arm_zl = (arm_q[ZL22] || arm_q[ZL4]) && (zl || !leaving_p22);

  assign ramp_a = en4;
  assign ramp_b = en5;
  assign phase  = live;

endmodule
