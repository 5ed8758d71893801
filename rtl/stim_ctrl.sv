// Sequencer of the biphasic current driver: sampling, hold refresh, phases and their interlocks.
`timescale 1ns / 1ps

module stim_ctrl #(
    parameter int CYCLES = 16,                 // flying-capacitor cycles a sample
    parameter int REFRESH_CYCLES = 4,          // flying-capacitor cycles a refresh
    parameter int PHI1_CLOCKS = 20,            // 2 us at 10 MHz
    parameter int PHI2_CLOCKS = 10,            // 1 us
    parameter int TRACK_TAIL_CLOCKS = 20,      // sink hold opens 2 us after the last phi1
    parameter int DUMP_CLOCKS = 50,            // 5 us in the dump before the steer
    parameter int REST_CLOCKS = 9,             // loop off this long before the next loop starts
    parameter int MAX_CONTACT_CLOCKS = 1000,   // 100 us at most on the contact
    parameter int MAX_AGE_CLOCKS = 10000,      // 1 ms from the end of a sample to an opening phase
    parameter int REFRESH_AGE_CLOCKS = 8000,   // refresh of an idle driver's holds
    parameter int DISCHARGE_CLOCKS = 5000,     // 500 us of contacts to VSS after a pulse
    parameter int COMPLIANCE_BLANK_CLOCKS = 20 // 2 us of loop settling on the contact
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       supply_ok,  // supply guard released, VDDL domain
    input  logic [4:0] code,
    input  logic       sample,
    input  logic       phase,
    input  logic       enable,
    output logic [4:0] dac_code,
    output logic       trk,
    output logic       phi1,
    output logic       phi2,
    output logic       pre_n,
    output logic       en_snk,
    output logic       en_src,
    output logic       sa,
    output logic       sc,
    output logic       srh,
    output logic       srl,
    output logic       da,
    output logic       dc,
    output logic       ready,
    input  logic [7:0] stim,       // contacts that carry the programmed current
    input  logic [8:0] ret,        // return contacts, ret[8] is the case
    input  logic       busy_in,    // another driver of the lead has a phase running
    output logic [7:0] stim_on,
    output logic [8:0] ret_on,
    output logic       dis,        // RL switches of the contacts in ret_on closed
    output logic       busy_out,
    output logic       error,      // the last SAMPLE was refused
    input  logic       comp_snk,   // sink detector, asynchronous
    input  logic       comp_src,   // source detector, asynchronous
    output logic       compliance  // the last phase lost compliance
);

  localparam int CYCLE_CLOCKS = PHI1_CLOCKS + PHI2_CLOCKS + 2;
  localparam int SAMPLE_LAST = CYCLES * CYCLE_CLOCKS + PHI1_CLOCKS + TRACK_TAIL_CLOCKS - CYCLE_CLOCKS;
  localparam int REFRESH_LAST = REFRESH_CYCLES * CYCLE_CLOCKS + PHI1_CLOCKS + TRACK_TAIL_CLOCKS - CYCLE_CLOCKS;

  typedef enum logic [1:0] {
    IDLE,
    DUMP,
    STEER,
    UNSTEER
  } phase_state_t;

  // RESET
  // The supply guard holds the sequencer in reset with RST_N, so flops that
  // powered up at random never reach the shifters. Release is synchronous.
  logic [1:0] reset_sync;
  wire reset_request_n = rst_n & supply_ok;

  always_ff @(posedge clk or negedge reset_request_n) begin
    if (!reset_request_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  wire reset_n = reset_sync[1];

  // SYNCHRONISERS
  // SAMPLE passes two more flops than CODE and the masks, so they have settled
  // when they are taken.
  logic [3:0] sample_sync;
  logic [1:0] phase_sync, enable_sync;
  logic [4:0] code_meta, code_sync;
  logic [7:0] stim_meta, stim_sync;
  logic [8:0] ret_meta, ret_sync;
  logic sample_prev, enable_prev;
  logic [1:0] comp_snk_sync, comp_src_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample_sync <= '0;
      phase_sync  <= '0;
      enable_sync <= '0;
      code_meta   <= '0;
      code_sync   <= '0;
      stim_meta   <= '0;
      stim_sync   <= '0;
      ret_meta    <= '0;
      ret_sync    <= '0;
      sample_prev <= 1'b0;
      enable_prev <= 1'b0;
      comp_snk_sync <= '0;
      comp_src_sync <= '0;
    end else begin
      sample_sync <= {sample_sync[2:0], sample};
      phase_sync  <= {phase_sync[0], phase};
      enable_sync <= {enable_sync[0], enable};
      code_meta   <= code;
      code_sync   <= code_meta;
      stim_meta   <= stim;
      stim_sync   <= stim_meta;
      ret_meta    <= ret;
      ret_sync    <= ret_meta;
      sample_prev <= sample_sync[3];
      enable_prev <= enable_sync[1];
      comp_snk_sync <= {comp_snk_sync[0], comp_snk};
      comp_src_sync <= {comp_src_sync[0], comp_src};
    end
  end

  wire sample_rise = sample_sync[3] & ~sample_prev;
  wire enable_rise = enable_sync[1] & ~enable_prev;
  wire enable_fall = ~enable_sync[1] & enable_prev;
  wire polarity = phase_sync[1];  // 0 cathodic (sink), 1 anodic (source)

  // A contact may not both carry the current and return it.
  wire masks_ok = |stim_sync && |ret_sync && !(|(stim_sync & ret_sync[7:0]));

  // STATE
  logic sampling, refreshing, sample_pending, sample_valid, sampled_once;
  logic [9:0] sample_step;
  logic [13:0] sample_age;

  phase_state_t state;
  logic active_polarity, active_closing, active_fall_seen;
  logic [10:0] active_timer, active_since_fall, active_defer;

  // Two waiting phases: a closing ENABLE that rises while its opening phase
  // still waits is kept behind it.
  logic first_valid, first_polarity, first_closing, first_fall_seen;
  logic [10:0] first_defer, first_since_fall;
  logic second_valid, second_polarity, second_closing, second_fall_seen;
  logic [10:0] second_defer, second_since_fall;

  logic pulse_open, open_polarity, in_pulse;
  logic drop_pending, drop_polarity;
  logic [3:0] rest_count;
  logic [1:0] closing_off;

  logic [7:0] stim_mask;
  logic [8:0] ret_mask;
  logic discharge_due, discharge_window;
  logic [12:0] discharge_count;
  logic [8:0] discharge_set;  // contacts of the last pulse, the case in bit 8

  wire sample_age_ok = sample_age < MAX_AGE_CLOCKS[13:0];

  // PHASE ACCEPTANCE
  // A closing phase is always served, so that the charge of an opened pulse
  // is returned. An opening phase needs a finished sample or refresh younger
  // than the age limit, and the partner of a refused opening phase is refused
  // too. A refresh gives way to an opening phase, a sample sequence does not.
  // After a refused SAMPLE, opening phases wait for an accepted one.
  logic accept;
  logic refuse_sets_drop;
  logic drop_consumed;

  always_comb begin
    accept = 1'b0;
    refuse_sets_drop = 1'b0;
    drop_consumed = 1'b0;
    if (pulse_open) begin
      accept = (polarity != open_polarity);
    end else if (drop_pending && polarity != drop_polarity) begin
      drop_consumed = 1'b1;
    end else begin
      drop_consumed = drop_pending;
      accept = sample_valid && sample_age_ok && !(sampling && !refreshing) && !sample_pending && !error;
      refuse_sets_drop = !accept;
    end
  end

  wire rested = rest_count >= REST_CLOCKS[3:0];
  wire can_start = first_valid && state == IDLE && rested && !sampling;
  wire phase_busy = first_valid || state != IDLE;

  // A rise is a new phase only once the ENABLE before it has fallen.
  wire last_fallen = second_valid ? second_fall_seen
                   : first_valid ? first_fall_seen
                   : (state == IDLE || active_fall_seen);
  wire enable_taken = enable_rise && !second_valid && last_fallen;

  // A falling ENABLE belongs to the latest phase whose ENABLE is still high,
  // also on the clock on which that phase moves up or starts.
  wire fall_to_second = enable_fall && second_valid && !second_fall_seen;
  wire fall_to_first = enable_fall && !fall_to_second && first_valid && !first_fall_seen;
  wire fall_to_active = enable_fall && !fall_to_second && !fall_to_first && state != IDLE && !active_fall_seen;
  wire opening_taken = enable_taken && accept && !pulse_open;
  wire phase_taken = enable_taken && accept;

  // The pulse in progress ends on the clock after the loop of its closing
  // phase is disabled, unless the next pulse has already been accepted.
  wire pulse_release = in_pulse && closing_off[1] && !pulse_open && !phase_busy;
  wire pulse_over = pulse_release && !opening_taken;

  // A phase accepted on the same clock as a SAMPLE edge wins, and the sample
  // waits until the pulse is over.
  wire start_sample = (sample_rise || sample_pending) && !sampling && !in_pulse && !phase_taken;
  wire age_due = sample_valid && sample_age >= REFRESH_AGE_CLOCKS[13:0] && !in_pulse && !phase_busy;
  wire start_refresh = (pulse_release || age_due) && sample_valid && !sampling
                       && !sample_pending && !sample_rise && !phase_taken;

  // SEQUENCE STEPS
  wire [4:0] tick_pos = sample_step[4:0] - 5'd1;
  wire [9:0] cycles_end = refreshing ? 10'(REFRESH_CYCLES * CYCLE_CLOCKS) : 10'(CYCLES * CYCLE_CLOCKS);
  wire [9:0] last_step = refreshing ? REFRESH_LAST[9:0] : SAMPLE_LAST[9:0];
  wire in_cycles = sampling && sample_step >= 10'd1 && sample_step <= cycles_end;
  wire phi1_next = in_cycles && tick_pos < PHI1_CLOCKS[4:0];
  wire phi2_next = in_cycles && tick_pos > PHI1_CLOCKS[4:0]
                   && tick_pos <= 5'(PHI1_CLOCKS + PHI2_CLOCKS);

  // A refresh with a phase waiting ends as soon as its current phi phase is
  // over, because the holds already carry the latched code.
  wire refresh_cut = refreshing && first_valid && !phi1_next && !phi2_next;
  wire sequence_done = sampling && (sample_step >= last_step || refresh_cut);

  // The discharge starts one clock after the returns open. An opening phase
  // ends it at once, two clocks before its loop is enabled.
  wire discharge_start = discharge_due && !opening_taken;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sampling <= 1'b0;
      refreshing <= 1'b0;
      sample_pending <= 1'b0;
      sample_valid <= 1'b0;
      sampled_once <= 1'b0;
      sample_step <= '0;
      sample_age <= '0;
      dac_code <= '0;
      stim_mask <= '0;
      ret_mask <= '0;
      error <= 1'b0;
      state <= IDLE;
      active_polarity <= 1'b0;
      active_closing <= 1'b0;
      active_fall_seen <= 1'b0;
      active_timer <= '0;
      active_since_fall <= '0;
      active_defer <= '0;
      first_valid <= 1'b0;
      first_polarity <= 1'b0;
      first_closing <= 1'b0;
      first_fall_seen <= 1'b0;
      first_defer <= '0;
      first_since_fall <= '0;
      second_valid <= 1'b0;
      second_polarity <= 1'b0;
      second_closing <= 1'b0;
      second_fall_seen <= 1'b0;
      second_defer <= '0;
      second_since_fall <= '0;
      pulse_open <= 1'b0;
      open_polarity <= 1'b0;
      in_pulse <= 1'b0;
      drop_pending <= 1'b0;
      drop_polarity <= 1'b0;
      rest_count <= REST_CLOCKS[3:0];
      closing_off <= '0;
      discharge_due <= 1'b0;
      discharge_window <= 1'b0;
      discharge_count <= '0;
      discharge_set <= '0;
    end else begin

      // SAMPLE AND REFRESH SEQUENCES
      // A refused SAMPLE runs no sequence and leaves the code and masks held.
      if (start_sample && !masks_ok) begin
        sample_pending <= 1'b0;
        error <= 1'b1;
      end else if (start_sample) begin
        sampling <= 1'b1;
        refreshing <= 1'b0;
        sample_pending <= 1'b0;
        sampled_once <= 1'b1;
        sample_step <= '0;
        dac_code <= code_sync;
        stim_mask <= stim_sync;
        ret_mask <= ret_sync;
        error <= 1'b0;
      end else begin
        if (sample_rise) sample_pending <= 1'b1;
        if (start_refresh) begin
          sampling <= 1'b1;
          refreshing <= 1'b1;
          sample_step <= '0;
        end else if (sequence_done) begin
          sampling <= 1'b0;
          refreshing <= 1'b0;
          if (!refresh_cut) begin
            sample_valid <= 1'b1;
            sample_age <= '0;
          end
        end else if (sampling) begin
          sample_step <= sample_step + 10'd1;
        end
      end
      if (!sampling && sample_valid && sample_age_ok) sample_age <= sample_age + 14'd1;

      // PULSE IN PROGRESS
      closing_off <= {closing_off[0], state == UNSTEER && active_closing};
      if (pulse_release) in_pulse <= 1'b0;
      if (opening_taken) in_pulse <= 1'b1;

      // DISCHARGE
      // The set is kept apart from the masks, so a SAMPLE inside the window
      // does not move the discharge onto new contacts.
      discharge_due <= pulse_over;
      if (pulse_over) discharge_set <= {ret_mask[8], stim_mask | ret_mask[7:0]};
      if (opening_taken) begin
        discharge_window <= 1'b0;
      end else if (discharge_start) begin
        discharge_window <= 1'b1;
        discharge_count <= '0;
      end else if (discharge_window) begin
        if (discharge_count >= DISCHARGE_CLOCKS[12:0] - 13'd1) discharge_window <= 1'b0;
        else discharge_count <= discharge_count + 13'd1;
      end

      // ENABLE EDGES
      // The pulse is closed when its closing phase is accepted, not when that
      // phase leaves the contact, so that an ENABLE in its tail is judged as
      // the opening phase of the next pulse.
      if (enable_taken) begin
        if (drop_consumed) drop_pending <= 1'b0;
        if (accept) begin
          pulse_open <= !pulse_open;
          open_polarity <= polarity;
        end else if (refuse_sets_drop) begin
          drop_pending <= 1'b1;
          drop_polarity <= polarity;
        end
      end

      // WAITING PHASES
      // The wait is counted and added to the phase end, so a phase that had to
      // wait for the other loop or a refresh keeps the width of its ENABLE.
      if (first_valid && !can_start) begin
        first_defer <= first_defer + 11'd1;
        if (first_fall_seen) first_since_fall <= first_since_fall + 11'd1;
      end
      if (second_valid) begin
        second_defer <= second_defer + 11'd1;
        if (second_fall_seen) second_since_fall <= second_since_fall + 11'd1;
      end
      if (active_fall_seen && state != IDLE) active_since_fall <= active_since_fall + 11'd1;

      if (fall_to_second) begin
        second_fall_seen <= 1'b1;
        second_since_fall <= '0;
      end
      if (fall_to_first) begin
        first_fall_seen <= 1'b1;
        first_since_fall <= '0;
      end
      if (fall_to_active) begin
        active_fall_seen <= 1'b1;
        active_since_fall <= '0;
      end

      if (can_start) begin
        first_valid <= second_valid;
        first_polarity <= second_polarity;
        first_closing <= second_closing;
        first_fall_seen <= second_fall_seen || fall_to_second;
        first_defer <= second_defer + 11'd1;
        first_since_fall <= second_fall_seen ? second_since_fall + 11'd1 : 11'd0;
        second_valid <= 1'b0;
      end

      if (phase_taken) begin
        if (first_valid && !can_start) begin
          second_valid <= 1'b1;
          second_polarity <= polarity;
          second_closing <= pulse_open;
          second_fall_seen <= 1'b0;
          second_defer <= '0;
          second_since_fall <= '0;
        end else begin
          first_valid <= 1'b1;
          first_polarity <= polarity;
          first_closing <= pulse_open;
          first_fall_seen <= 1'b0;
          first_defer <= '0;
          first_since_fall <= '0;
        end
      end

      // PHASE SEQUENCE
      case (state)
        IDLE: begin
          if (!rested) rest_count <= rest_count + 4'd1;
          if (can_start) begin
            state <= DUMP;
            active_polarity <= first_polarity;
            active_closing <= first_closing;
            active_fall_seen <= first_fall_seen || fall_to_first;
            active_since_fall <= first_fall_seen ? first_since_fall + 11'd1 : 11'd0;
            active_defer <= first_defer;
            active_timer <= '0;
          end
        end
        DUMP: begin
          if (active_timer >= DUMP_CLOCKS[10:0] - 11'd1) begin
            state <= STEER;
            active_timer <= '0;
          end else begin
            active_timer <= active_timer + 11'd1;
          end
        end
        STEER: begin
          active_timer <= active_timer + 11'd1;
          if ((active_fall_seen && active_since_fall >= DUMP_CLOCKS[10:0] + active_defer)
              || active_timer >= MAX_CONTACT_CLOCKS[10:0] - 11'd1)
            state <= UNSTEER;
        end
        UNSTEER: begin
          state <= IDLE;
          rest_count <= '0;
          active_fall_seen <= 1'b0;
        end
        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  wire loop_on = state != IDLE;
  wire sink_side = loop_on && !active_polarity;
  wire source_side = loop_on && active_polarity;
  wire in_dump = state == DUMP || state == UNSTEER;
  // READY falls on the clock that a SAMPLE is seen, so it is low by the time a
  // refused SAMPLE raises ERROR.
  wire ready_next = sample_valid && sample_age_ok && !sampling && !sample_rise && !sample_pending
                    && !in_pulse && !drop_pending && !phase_busy && rested && !error;

  // COMPLIANCE
  // A detector counts only while its own loop is steered onto the contacts,
  // and not in the first 2 us, while the loop settles from the dump. The steer
  // timer runs one clock ahead of SC and SA, and a flag is judged against the
  // state one clock after the edge that sampled it, so the limit is two clocks
  // higher.
  wire compliance_settled = active_timer >= 11'(COMPLIANCE_BLANK_CLOCKS + 2);
  wire compliance_lost = compliance_settled
                         && ((sc && en_snk && comp_snk_sync[1]) || (sa && en_src && comp_src_sync[1]));

  // BUSY_IN opens the RL switches without a clock, because the other driver's
  // phase may already be on the lead.
  assign dis = discharge_window & ~busy_in;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trk <= 1'b0;
      phi1 <= 1'b0;
      phi2 <= 1'b0;
      pre_n <= 1'b0;
      en_snk <= 1'b0;
      en_src <= 1'b0;
      sa <= 1'b0;
      sc <= 1'b0;
      srh <= 1'b0;
      srl <= 1'b0;
      da <= 1'b0;
      dc <= 1'b0;
      ready <= 1'b0;
      stim_on <= '0;
      ret_on <= '0;
      busy_out <= 1'b0;
      compliance <= 1'b0;
    end else begin
      trk <= sampling;
      phi1 <= phi1_next && !phi2_next;
      phi2 <= phi2_next && !phi1_next;
      pre_n <= sampled_once;
      en_snk <= sink_side;
      en_src <= source_side && !sink_side;
      dc <= sink_side && in_dump;
      da <= source_side && in_dump;
      sc <= sink_side && state == STEER;
      sa <= source_side && state == STEER;
      if (state == STEER) begin
        srh <= !active_polarity;
        srl <= active_polarity;
      end
      if (pulse_over) begin
        srh <= 1'b0;
        srl <= 1'b0;
      end
      ready <= ready_next;
      busy_out <= loop_on;

      // A flag of the phase still on the contact wins over the opening phase
      // accepted behind it.
      if (compliance_lost) compliance <= 1'b1;
      else if (opening_taken) compliance <= 1'b0;

      // CONTACT MASKS
      if (discharge_start || discharge_window) begin
        stim_on <= '0;
        ret_on <= discharge_set;
      end else begin
        stim_on <= stim_mask;
        ret_on <= ret_mask;
      end
    end
  end

endmodule
