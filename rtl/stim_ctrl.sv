// Sequencer of the biphasic current driver: sampling, phases and their interlocks.
`timescale 1ns / 1ps

module stim_ctrl #(
    parameter int CYCLES = 16,               // flying-capacitor cycles a sample
    parameter int PHI1_CLOCKS = 20,          // 2 us at 10 MHz
    parameter int PHI2_CLOCKS = 10,          // 1 us
    parameter int TRACK_TAIL_CLOCKS = 20,    // sink hold opens 2 us after the last phi1
    parameter int DUMP_CLOCKS = 50,          // 5 us in the dump before the steer
    parameter int REST_CLOCKS = 9,           // loop off this long before the next loop starts
    parameter int MAX_CONTACT_CLOCKS = 1000, // 100 us at most on the contact
    parameter int MAX_AGE_CLOCKS = 10000     // 1 ms from the end of a sample to an opening phase
) (
    input  logic       clk,
    input  logic       rst_n,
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
    output logic       dc
);

  localparam int CYCLE_CLOCKS = PHI1_CLOCKS + PHI2_CLOCKS + 2;
  localparam int SAMPLE_CLOCKS = 1 + (CYCLES - 1) * CYCLE_CLOCKS + PHI1_CLOCKS + TRACK_TAIL_CLOCKS;

  typedef enum logic [1:0] {
    IDLE,
    DUMP,
    STEER,
    UNSTEER
  } phase_state_t;

  // SYNCHRONISERS
  logic [1:0] sample_sync, phase_sync, enable_sync;
  logic [4:0] code_meta, code_sync;
  logic sample_prev, enable_prev;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_sync <= '0;
      phase_sync  <= '0;
      enable_sync <= '0;
      code_meta   <= '0;
      code_sync   <= '0;
      sample_prev <= 1'b0;
      enable_prev <= 1'b0;
    end else begin
      sample_sync <= {sample_sync[0], sample};
      phase_sync  <= {phase_sync[0], phase};
      enable_sync <= {enable_sync[0], enable};
      code_meta   <= code;
      code_sync   <= code_meta;
      sample_prev <= sample_sync[1];
      enable_prev <= enable_sync[1];
    end
  end

  wire sample_rise = sample_sync[1] & ~sample_prev;
  wire enable_rise = enable_sync[1] & ~enable_prev;
  wire enable_fall = ~enable_sync[1] & enable_prev;
  wire polarity = phase_sync[1];  // 0 cathodic (sink), 1 anodic (source)

  // STATE
  logic sampling, sample_pending, sample_valid, sampled_once;
  logic [9:0] sample_step;
  logic [13:0] sample_age;

  phase_state_t state;
  logic active_polarity, active_fall_seen;
  logic [10:0] active_timer, active_since_fall;
  logic [10:0] active_defer;

  logic pending, pending_polarity, pending_fall_seen;
  logic [10:0] pending_defer, pending_since_fall;

  logic pulse_open, open_polarity;
  logic drop_pending, drop_polarity;
  logic [3:0] rest_count;

  wire sample_age_ok = sample_age < MAX_AGE_CLOCKS[13:0];

  // PHASE ACCEPTANCE
  // A closing phase is always served, so that the charge of an opened pulse
  // is returned. An opening phase needs a fresh, finished sample, and the
  // partner of a refused opening phase is refused too.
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
      accept = sample_valid && sample_age_ok && !sampling && !sample_pending;
      refuse_sets_drop = !accept;
    end
  end

  wire can_start = pending && state == IDLE && rest_count >= REST_CLOCKS[3:0];
  wire phase_busy = pending || state != IDLE;
  wire enable_taken = enable_rise && !pending && (state == IDLE || active_fall_seen);

  // A phase accepted on the same clock as a SAMPLE edge wins, and the sample
  // waits until the pulse is closed.
  wire start_sample = (sample_rise || sample_pending) && !sampling && !pulse_open && !phase_busy
                      && !(enable_taken && accept);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampling <= 1'b0;
      sample_pending <= 1'b0;
      sample_valid <= 1'b0;
      sampled_once <= 1'b0;
      sample_step <= '0;
      sample_age <= '0;
      dac_code <= '0;
      state <= IDLE;
      active_polarity <= 1'b0;
      active_fall_seen <= 1'b0;
      active_timer <= '0;
      active_since_fall <= '0;
      active_defer <= '0;
      pending <= 1'b0;
      pending_polarity <= 1'b0;
      pending_fall_seen <= 1'b0;
      pending_defer <= '0;
      pending_since_fall <= '0;
      pulse_open <= 1'b0;
      open_polarity <= 1'b0;
      drop_pending <= 1'b0;
      drop_polarity <= 1'b0;
      rest_count <= REST_CLOCKS[3:0];
    end else begin

      // SAMPLE SEQUENCE
      if (start_sample) begin
        sampling <= 1'b1;
        sample_pending <= 1'b0;
        sampled_once <= 1'b1;
        sample_step <= '0;
        dac_code <= code_sync;
      end else begin
        if (sample_rise) sample_pending <= 1'b1;
        if (sampling) begin
          if (sample_step == SAMPLE_CLOCKS[9:0] - 10'd1) begin
            sampling <= 1'b0;
            sample_valid <= 1'b1;
            sample_age <= '0;
          end else begin
            sample_step <= sample_step + 10'd1;
          end
        end
      end
      if (!sampling && sample_valid && sample_age_ok) sample_age <= sample_age + 14'd1;

      // ENABLE EDGES
      // The pulse is closed when its closing phase is accepted, not when that
      // phase leaves the contact, so that an ENABLE in its tail is judged as
      // the opening phase of the next pulse.
      if (enable_taken) begin
        if (drop_consumed) drop_pending <= 1'b0;
        if (accept) begin
          pending <= 1'b1;
          pending_polarity <= polarity;
          pending_fall_seen <= 1'b0;
          pending_defer <= '0;
          pending_since_fall <= '0;
          pulse_open <= !pulse_open;
          open_polarity <= polarity;
        end else if (refuse_sets_drop) begin
          drop_pending <= 1'b1;
          drop_polarity <= polarity;
        end
      end else if (enable_fall) begin
        if (pending && !pending_fall_seen) begin
          pending_fall_seen <= 1'b1;
          pending_since_fall <= '0;
        end else if (state != IDLE && !active_fall_seen) begin
          active_fall_seen <= 1'b1;
          active_since_fall <= '0;
        end
      end

      // WAITING PHASE
      // The wait is counted and added to the phase end, so a phase that had to
      // wait for the previous loop keeps the width of its ENABLE.
      if (pending && !can_start) begin
        pending_defer <= pending_defer + 11'd1;
        if (pending_fall_seen) pending_since_fall <= pending_since_fall + 11'd1;
      end
      if (active_fall_seen && state != IDLE) active_since_fall <= active_since_fall + 11'd1;

      // PHASE SEQUENCE
      case (state)
        IDLE: begin
          if (rest_count < REST_CLOCKS[3:0]) rest_count <= rest_count + 4'd1;
          if (can_start) begin
            state <= DUMP;
            pending <= 1'b0;
            active_polarity <= pending_polarity;
            active_fall_seen <= pending_fall_seen;
            active_since_fall <= pending_since_fall + (pending_fall_seen ? 11'd1 : 11'd0);
            active_defer <= pending_defer;
            active_timer <= '0;
          end
        end
        DUMP: begin
          if (active_timer == DUMP_CLOCKS[10:0] - 11'd1) begin
            state <= STEER;
            active_timer <= '0;
          end else begin
            active_timer <= active_timer + 11'd1;
          end
        end
        STEER: begin
          active_timer <= active_timer + 11'd1;
          if ((active_fall_seen && active_since_fall >= DUMP_CLOCKS[10:0] + active_defer)
              || active_timer == MAX_CONTACT_CLOCKS[10:0] - 11'd1)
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
  wire [4:0] tick_pos = sample_step[4:0] - 5'd1;
  wire in_cycles = sampling && sample_step >= 10'd1 && sample_step <= 10'(CYCLES * CYCLE_CLOCKS);
  wire phi1_next = in_cycles && tick_pos < PHI1_CLOCKS[4:0];
  wire phi2_next = in_cycles && tick_pos > PHI1_CLOCKS[4:0]
                   && tick_pos <= 5'(PHI1_CLOCKS + PHI2_CLOCKS);
  wire loop_on = state != IDLE;
  wire sink_side = loop_on && !active_polarity;
  wire source_side = loop_on && active_polarity;
  wire in_dump = state == DUMP || state == UNSTEER;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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
    end
  end

endmodule
