// Self-checking testbench of the sequencer against a model of its operating rules.
`timescale 1ns / 1ps

module stim_ctrl_tb;

  localparam realtime CLOCK = 100.0;
  localparam realtime US = 1000.0;
  localparam realtime MS = 1000.0 * US;
  localparam realtime EDGE = 1.0;  // tolerance of a registered edge

  // OPERATING RULES
  localparam int CYCLES = 16;
  localparam int REFRESH_CYCLES = 4;
  localparam realtime PHI1_WIDTH = 2.0 * US;
  localparam realtime PHI2_WIDTH = 1.0 * US;
  localparam realtime TRACK_TAIL = 2.0 * US;
  localparam realtime CYCLE_TIME = PHI1_WIDTH + PHI2_WIDTH + 2 * CLOCK;
  localparam realtime SAMPLE_LENGTH = (CYCLES - 1) * CYCLE_TIME + PHI1_WIDTH + TRACK_TAIL;
  localparam realtime REFRESH_LENGTH = (REFRESH_CYCLES - 1) * CYCLE_TIME + PHI1_WIDTH + TRACK_TAIL;
  localparam realtime REFRESH_AGE = 0.8 * MS;
  localparam realtime LATENCY = 5.0 * US;
  localparam realtime RESUME = 6.0 * US;
  localparam realtime WIDTH_LIMIT = 100.0 * US;
  localparam realtime AGE_LIMIT = 1.0 * MS;
  localparam int DISCHARGE_CLOCKS = 5000;
  localparam realtime DISCHARGE_LENGTH = DISCHARGE_CLOCKS * CLOCK;
  localparam logic [7:0] STIM_DEFAULT = 8'h01;  // E0
  localparam logic [8:0] RET_DEFAULT = 9'h100;  // the case
  localparam realtime BLANK_TIME = 2.0 * US;  // detector flags ignored after the steer

  // An asynchronous edge passes two flip-flops and an edge detector before it acts, so the
  // model allows two to six clocks for it. Stimulus within GUARD of a decision fails unjudged.
  localparam realtime SYNC_MIN = 2 * CLOCK;
  localparam realtime SYNC_MAX = 6 * CLOCK;
  localparam realtime SAMPLE_SYNC_MIN = SYNC_MIN + 2 * CLOCK;  // SAMPLE passes two more flip-flops
  localparam realtime SAMPLE_SYNC_MAX = SYNC_MAX + 2 * CLOCK;
  localparam realtime CODE_SETUP = CLOCK;  // CODE may change this long after SAMPLE rises
  localparam realtime CUT_WAIT = PHI1_WIDTH + 3 * CLOCK;  // longest wait of a phase that cuts a refresh
  localparam realtime LEAD_MAX = 2 * CLOCK;  // trk ahead of the first phi1
  localparam realtime GUARD = 4 * CLOCK;

  localparam realtime PHASE_WIDTH = 90.0 * US;
  localparam realtime SAMPLE_END = 0.35 * US + SAMPLE_LENGTH + 3 * CLOCK;  // SAMPLE to the hold opening, nominal

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic supply_ok;  // unknown until the guard's supply comes up
  logic [4:0] code = 5'd31;
  logic sample = 1'b0;
  logic phase = 1'b0;
  logic enable = 1'b0;
  logic [7:0] stim = STIM_DEFAULT;
  logic [8:0] ret = RET_DEFAULT;
  logic busy_in = 1'b0;
  logic comp_snk = 1'b0;
  logic comp_src = 1'b0;
  wire [4:0] dac_code;
  wire trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready;
  wire [7:0] stim_on;
  wire [8:0] ret_on;
  wire dis, busy_out, error, compliance;

  stim_ctrl dut (.*);

  always #(CLOCK / 2) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / US, what);
    end
  endtask

  function automatic bit near(input realtime value, input realtime target, input realtime tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  function automatic realtime later(input realtime first, input realtime second);
    return first > second ? first : second;
  endfunction

  function automatic string polarity_name(input bit polarity);
    return polarity ? "anodic" : "cathodic";
  endfunction

  // REFERENCE MODEL
  bit model_on = 1'b1;

  // expected phases and hold sequences
  bit ep_polarity[$], ep_waited[$], ep_reset[$];
  realtime ep_rise[$], ep_fall[$], ep_start_low[$], ep_start_high[$], ep_width[$];
  logic [4:0] ep_code[$];
  realtime es_start_low[$], es_start_high[$];
  logic [4:0] es_code[$];
  bit es_refresh[$], es_cut[$];

  // pulse and refusal state
  bit m_pulse_open, m_open_polarity;
  bit m_drop, m_drop_polarity;
  bit m_in_pulse;  // from an accepted opening phase to the release after its closing phase

  // phase whose ENABLE is high
  bit m_active, m_active_polarity, m_active_closing, m_active_waited;
  realtime m_active_rise, m_active_low, m_active_high;
  logic [4:0] m_active_code;

  // contact end of the last phase, and loop off of the last closing phase
  bit m_any_phase;
  realtime m_end_low, m_end_high;
  bit m_closing_high, m_close_known;
  realtime m_close_low, m_close_high;

  // hold sequences: the latest one, the end of the last whole one (the age
  // runs from it), and the refresh due after a pulse, not yet under way
  bit m_request_waiting;
  realtime m_request_time;
  logic [4:0] m_request_code;
  bit m_valid, m_started;
  realtime m_first_low, m_first_high;
  logic [4:0] m_code;
  bit m_seq_known, m_seq_refresh, m_seq_cut, m_seq_counted;
  realtime m_seq_low, m_seq_high;
  bit m_basis_known;
  realtime m_basis_low, m_basis_high;
  bit m_refresh_due;
  realtime m_due_low, m_due_high;

  realtime m_last_enable = -1.0 * MS;
  realtime m_last_sample = -1.0 * MS;
  realtime m_last_release = -1.0 * MS;

  // contact masks: the program masks last latched and those before them, the masks of
  // the open pulse and of a waiting SAMPLE, and ERROR
  logic [7:0] m_stim = '0, m_stim_before = '0, m_pulse_stim, m_request_stim;
  logic [8:0] m_ret = '0, m_ret_before = '0, m_pulse_ret, m_request_ret;
  realtime m_masks_low = 0.0, m_masks_high = 0.0;
  bit m_error;  // opening phases refused from a refused SAMPLE to an accepted one
  bit m_error_out = 1'b0, m_error_before = 1'b0;
  realtime m_error_low = 0.0, m_error_high = 0.0;
  realtime m_refusal_high = -1.0 * MS;

  // discharge windows of the released pulses, and the latest one while it may still run
  logic [8:0] ed_set[$];
  realtime ed_low[$], ed_high[$], ed_cut_low[$], ed_cut_high[$];
  int ed_cut[$];  // 0 runs out, 1 ended by an opening phase, 2 by reset
  bit m_dis_running;
  realtime m_dis_low, m_dis_high;

  // COMPLIANCE at the start of the case, and the accepted opening phases and resets that clear it
  bit m_compliance = 1'b0;
  realtime mc_clear[$], mc_reset[$];

  // Stimulus the rules leave undefined fails, so that no case passes unjudged.
  task automatic model_fault(input string what);
    check(1'b0, $sformatf("%s: stimulus the model cannot judge, %s", case_name, what));
  endtask

  function automatic bit masks_valid(input logic [7:0] stim_mask, input logic [8:0] ret_mask);
    return stim_mask != 8'd0 && ret_mask != 9'd0 && (stim_mask & ret_mask[7:0]) == 8'd0;
  endfunction

  function automatic logic [8:0] discharge_of(input logic [7:0] stim_mask, input logic [8:0] ret_mask);
    return {ret_mask[8], stim_mask | ret_mask[7:0]};
  endfunction

  function automatic realtime seq_length(input bit refresh);
    return refresh ? REFRESH_LENGTH : SAMPLE_LENGTH;
  endfunction

  function automatic realtime seq_end_low();
    return m_seq_low + seq_length(m_seq_refresh);
  endfunction

  function automatic realtime seq_end_high();
    return m_seq_high + seq_length(m_seq_refresh) + LEAD_MAX;
  endfunction

  // true if [low, high] may meet the decision window [edge_low, edge_high]
  function automatic bit overlaps(input realtime low, input realtime high,
                                  input realtime edge_low, input realtime edge_high);
    return low < edge_high + GUARD && high > edge_low - GUARD;
  endfunction

  task automatic schedule_sequence(input realtime low, input realtime high, input logic [4:0] value,
                                   input bit refresh);
    if (!refresh) begin
      if (!m_started) begin
        m_started = 1'b1;
        m_first_low = low;
        m_first_high = high;
      end
      m_valid = 1'b1;
      m_code = value;
    end
    m_seq_known = 1'b1;
    m_seq_refresh = refresh;
    m_seq_cut = 1'b0;
    m_seq_counted = 1'b0;
    m_seq_low = low;
    m_seq_high = high;
    es_start_low.push_back(low);
    es_start_high.push_back(high);
    es_code.push_back(m_code);
    es_refresh.push_back(refresh);
    es_cut.push_back(1'b0);
  endtask

  // A SAMPLE with valid masks starts its sequence. Any other is refused when its
  // sequence would start, which raises ERROR one clock before TRK would rise.
  task automatic start_or_refuse(input realtime low, input realtime high, input logic [4:0] value,
                                 input logic [7:0] stim_mask, input logic [8:0] ret_mask);
    m_error_before = m_error_out;
    m_error_low = low - CLOCK;
    m_error_high = high;
    if (masks_valid(stim_mask, ret_mask)) begin
      schedule_sequence(low, high, value, 1'b0);
      m_stim_before = m_stim;
      m_ret_before = m_ret;
      m_stim = stim_mask;
      m_ret = ret_mask;
      m_masks_low = low;
      m_masks_high = high;
      m_error_out = 1'b0;
    end else begin
      m_error_out = 1'b1;
      m_refusal_high = high;
    end
  endtask

  // DIS rises with the TRK of the refresh that a released pulse would start.
  task automatic push_discharge(input realtime low, input realtime high);
    ed_set.push_back(discharge_of(m_pulse_stim, m_pulse_ret));
    ed_low.push_back(low);
    ed_high.push_back(high);
    ed_cut.push_back(0);
    ed_cut_low.push_back(0.0);
    ed_cut_high.push_back(0.0);
    m_dis_running = 1'b1;
    m_dis_low = low;
    m_dis_high = high;
  endtask

  task automatic cut_discharge(input int kind, input realtime low, input realtime high, input string what);
    if (m_dis_running && high < m_dis_low + DISCHARGE_LENGTH - GUARD) begin
      ed_cut[ed_cut.size() - 1] = kind;
      ed_cut_low[ed_cut_low.size() - 1] = low;
      ed_cut_high[ed_cut_high.size() - 1] = high;
    end else if (m_dis_running && low < m_dis_high + DISCHARGE_LENGTH + GUARD && model_on) begin
      model_fault({what, " at the end of a discharge window"});
    end
    m_dis_running = 1'b0;
  endtask

  // Brings the model up to the time of an event: the refresh due after a
  // pulse, the end of the latest sequence as the start of the age, and the
  // refreshes of an idle driver at 0.8 ms of age.
  task automatic settle_model(input realtime now);
    if (m_refresh_due && now > m_due_high + GUARD) begin
      m_refresh_due = 1'b0;
      m_in_pulse = 1'b0;
      push_discharge(m_due_low, m_due_high);
      schedule_sequence(m_due_low, m_due_high, m_code, 1'b1);
    end
    forever begin
      if (m_seq_known && !m_seq_counted && !m_seq_cut && now > seq_end_high() + GUARD) begin
        m_seq_counted = 1'b1;
        m_basis_known = 1'b1;
        m_basis_low = seq_end_low();
        m_basis_high = seq_end_high();
      end
      if (!(m_valid && m_basis_known && m_seq_counted && !m_in_pulse && !m_refresh_due && !m_request_waiting
            && !m_active && !m_closing_high && now > m_basis_high + REFRESH_AGE + 2 * CLOCK + GUARD))
        break;
      schedule_sequence(m_basis_low + REFRESH_AGE, m_basis_high + REFRESH_AGE + 2 * CLOCK, m_code, 1'b1);
    end
  endtask

  // true if an edge at now, seen by the sequencer after sync_low to sync_high,
  // falls where the model cannot tell the sequencer's decision
  function automatic bit model_unsure(input realtime now, input realtime sync_low, input realtime sync_high);
    realtime low = now + sync_low;
    realtime high = now + sync_high;
    if (m_refresh_due && overlaps(low, high, m_due_low - CLOCK, m_due_high)) return 1'b1;
    if (m_seq_known && overlaps(low, high, seq_end_low(), seq_end_high())) return 1'b1;
    if (m_valid && m_basis_known && !m_in_pulse
        && overlaps(low, high, m_basis_low + REFRESH_AGE, m_basis_high + REFRESH_AGE + 2 * CLOCK)) return 1'b1;
    if (m_valid && m_basis_known && overlaps(low, high, m_basis_low + AGE_LIMIT, m_basis_high + AGE_LIMIT))
      return 1'b1;
    if (m_dis_running
        && overlaps(low, high, m_dis_low + DISCHARGE_LENGTH, m_dis_high + DISCHARGE_LENGTH)) return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit refresh_running(input realtime now);
    return m_seq_known && m_seq_refresh && !m_seq_cut && now > m_seq_low - GUARD && now < seq_end_high() + GUARD;
  endfunction

  // 1 served, 0 refused, -1 too near the end of a sequence or the age limit
  function automatic int opening_verdict(input realtime now);
    if (m_request_waiting || !m_valid || m_error) return 0;
    if (!m_seq_refresh) begin
      if (now < seq_end_low() - GUARD) return 0;
      if (now < seq_end_high() + GUARD) return -1;
    end
    if (!m_basis_known) return -1;
    if (now - m_basis_low < AGE_LIMIT - GUARD) return 1;
    if (now - m_basis_high > AGE_LIMIT + GUARD) return 0;
    return -1;
  endfunction

  // An edge seen before the release of the last pulse stops its refresh (returns 1), and
  // one seen after it finds the refresh under way. An edge at the start of an age refresh
  // has no defined result either.
  task automatic meet_refresh(input realtime now, input realtime sync_low, input realtime sync_high,
                              input string what, output bit stopped);
    stopped = 1'b0;
    if (m_refresh_due) begin
      if (now + sync_high < m_due_low - CLOCK - GUARD) begin
        m_refresh_due = 1'b0;
        stopped = 1'b1;
      end else if (now + sync_low > m_due_high - CLOCK + GUARD) begin
        settle_model(m_due_high + 2 * GUARD);
      end else begin
        model_fault({what, " at the release of a pulse"});
      end
    end
    if (m_valid && m_basis_known && !m_in_pulse && !m_refresh_due
        && overlaps(now + sync_low, now + sync_high, m_basis_low + REFRESH_AGE, m_basis_high + REFRESH_AGE + 2 * CLOCK))
      model_fault({what, " at the start of an age refresh"});
  endtask

  task automatic model_sample_request(input realtime now);
    bit after_close;
    settle_model(now);
    if (now - m_last_release < GUARD) model_fault("SAMPLE right after reset");
    if (now - m_last_enable < GUARD) model_fault("SAMPLE right after an ENABLE rise");
    m_last_sample = now;
    m_error = !masks_valid(stim, ret);
    if (m_request_waiting || (m_seq_known && !m_seq_refresh && now < seq_end_high() + GUARD))
      model_fault("SAMPLE while a sample sequence runs or waits");
    else if (m_pulse_open || m_closing_high) begin
      m_request_waiting = 1'b1;
      m_request_time = now;
      m_request_code = code;
      m_request_stim = stim;
      m_request_ret = ret;
    end else begin
      // A SAMPLE either stops the refresh due after a pulse or waits for its end. The
      // pulse is released either way, so its discharge follows.
      meet_refresh(now, SAMPLE_SYNC_MIN, SAMPLE_SYNC_MAX, "SAMPLE", after_close);
      if (after_close) begin
        m_in_pulse = 1'b0;
        push_discharge(m_due_low, m_due_high);
        start_or_refuse(later(now + SAMPLE_SYNC_MIN, m_close_low + 2 * CLOCK),
                        later(now + SAMPLE_SYNC_MAX, m_close_high + 4 * CLOCK), code, stim, ret);
      end else if (m_seq_known && m_seq_refresh && now < seq_end_high() + GUARD)
        start_or_refuse(later(now + SAMPLE_SYNC_MIN, seq_end_low() + CLOCK),
                        later(now + SAMPLE_SYNC_MAX, seq_end_high() + 2 * CLOCK), code, stim, ret);
      else
        start_or_refuse(now + SAMPLE_SYNC_MIN, now + SAMPLE_SYNC_MAX, code, stim, ret);
    end
  endtask

  task automatic model_enable_rise(input realtime now);
    bit polarity = phase;
    bit served = 1'b0;
    bit closing = 1'b0;
    bit cuts = 1'b0;
    bit stopped;
    bit ready_seen = ready;
    int verdict = 1;
    realtime low, high;

    settle_model(now);
    if (now - m_last_release < GUARD) model_fault("ENABLE right after reset");
    if (now - m_last_sample < GUARD) model_fault("ENABLE right after a SAMPLE rise");
    m_last_enable = now;

    // acceptance
    if (m_pulse_open) begin
      served = polarity != m_open_polarity;
      closing = served;
      if (served) m_pulse_open = 1'b0;
    end else if (m_drop && polarity != m_drop_polarity) begin
      m_drop = 1'b0;
    end else begin
      m_drop = 1'b0;

      meet_refresh(now, SYNC_MIN, SYNC_MAX, "opening ENABLE", stopped);

      verdict = opening_verdict(now);
      if (verdict < 0) model_fault("opening ENABLE at the end of a sequence or at the age limit");
      served = verdict > 0;
      if (stopped && !served) model_fault("refused opening ENABLE before the release of a pulse");
      if (served) begin
        m_pulse_open = 1'b1;
        m_open_polarity = polarity;
        m_in_pulse = 1'b1;
        mc_clear.push_back(now);
        m_pulse_stim = m_stim;
        m_pulse_ret = m_ret;
        cut_discharge(1, now + SYNC_MIN, now + SYNC_MIN + CLOCK, "opening ENABLE");
        if (refresh_running(now + SYNC_MIN)) begin
          if (overlaps(now + SYNC_MIN, now + SYNC_MAX, seq_end_low(), seq_end_high()))
            model_fault("opening ENABLE at the end of a refresh");
          cuts = 1'b1;
          m_seq_cut = 1'b1;
          es_cut[es_cut.size() - 1] = 1'b1;
        end
      end else begin
        m_drop = 1'b1;
        m_drop_polarity = polarity;
      end
    end

    // Contact start. The wait runs from the end of the last contact, which is the last fall
    // plus the latency, so a phase cut at the width limit does not hold up the next one. A
    // refresh ends with its current phi phase.
    if (served) begin
      low = now + LATENCY + SYNC_MIN;
      high = now + LATENCY + SYNC_MAX;
      m_active_waited = 1'b0;
      if (cuts) begin
        high = high + CUT_WAIT;
        m_active_waited = 1'b1;
      end
      if (m_any_phase && m_end_high + RESUME + 3 * CLOCK > high) begin
        low = later(low, m_end_low + RESUME - CLOCK);
        high = m_end_high + RESUME + 3 * CLOCK;
        m_active_waited = 1'b1;
      end
      m_active = 1'b1;
      m_active_polarity = polarity;
      m_active_closing = closing;
      m_active_rise = now;
      m_active_code = m_code;
      m_active_low = low;
      m_active_high = high;
      if (closing) begin
        m_closing_high = 1'b1;
        m_close_known = 1'b0;
      end
    end

    // READY high promises an opening phase that starts at once.
    if (ready_seen === 1'b1)
      check(served && !closing && !m_active_waited,
            $sformatf("%s: READY was high, but the %s ENABLE was %s", case_name, polarity_name(polarity),
                      !served ? "refused" : closing ? "taken as a closing phase" : "held up"));
  endtask

  task automatic push_phase(input realtime fall, input realtime width, input bit by_reset);
    ep_polarity.push_back(m_active_polarity);
    ep_waited.push_back(m_active_waited);
    ep_reset.push_back(by_reset);
    ep_rise.push_back(m_active_rise);
    ep_fall.push_back(fall);
    ep_start_low.push_back(m_active_low);
    ep_start_high.push_back(m_active_high);
    ep_width.push_back(width);
    ep_code.push_back(m_active_code);
  endtask

  task automatic model_enable_fall(input realtime now);
    realtime width;
    if (m_active) begin
      m_active = 1'b0;
      width = now - m_active_rise;
      if (width > WIDTH_LIMIT) width = WIDTH_LIMIT;
      push_phase(now, width, 1'b0);
      m_any_phase = 1'b1;
      m_end_low = m_active_low + width - CLOCK;
      m_end_high = m_active_high + width + CLOCK;
      if (m_active_closing) begin
        m_closing_high = 1'b0;
        m_close_known = 1'b1;
        m_close_low = m_end_low + CLOCK;
        m_close_high = m_end_high + CLOCK;

        // After the pulse, a waiting SAMPLE runs, or else both holds are refreshed.
        if (m_request_waiting) begin
          m_request_waiting = 1'b0;
          m_in_pulse = 1'b0;
          push_discharge(m_close_low + CLOCK, m_close_high + 3 * CLOCK);
          start_or_refuse(later(m_request_time + SAMPLE_SYNC_MIN, m_close_low + 2 * CLOCK),
                          later(m_request_time + SAMPLE_SYNC_MAX, m_close_high + 4 * CLOCK),
                          m_request_code, m_request_stim, m_request_ret);
        end else if (!m_pulse_open) begin
          m_refresh_due = 1'b1;
          m_due_low = m_close_low + CLOCK;
          m_due_high = m_close_high + 3 * CLOCK;
        end
      end
    end
  endtask

  task automatic model_reset(input realtime now);
    if (model_on) begin
      if (m_active && now > m_active_high + WIDTH_LIMIT + GUARD)
        push_phase(now, WIDTH_LIMIT, 1'b0);
      else if (m_active && now > m_active_high + GUARD)
        push_phase(now, now - m_active_high, 1'b1);
      else if (m_active && now > m_active_low - LATENCY - GUARD)
        model_fault("reset while a loop starts");
      if (m_any_phase && now < m_end_high + CLOCK + GUARD)
        model_fault("reset while a phase ends");
      if (m_refresh_due || (m_seq_known && now > m_seq_low - GUARD && now < seq_end_high() + GUARD))
        model_fault("reset inside a sample or refresh sequence");
    end
    cut_discharge(2, now, now, "reset");
    mc_reset.push_back(now);
    m_stim = '0;
    m_ret = '0;
    m_stim_before = '0;
    m_ret_before = '0;
    m_masks_low = now;
    m_masks_high = now;
    m_error = 1'b0;
    m_error_out = 1'b0;
    m_error_before = 1'b0;
    m_error_low = now;
    m_error_high = now;
    m_refusal_high = -1.0 * MS;
    m_pulse_open = 1'b0;
    m_drop = 1'b0;
    m_in_pulse = 1'b0;
    m_active = 1'b0;
    m_any_phase = 1'b0;
    m_closing_high = 1'b0;
    m_close_known = 1'b0;
    m_request_waiting = 1'b0;
    m_valid = 1'b0;
    m_started = 1'b0;
    m_seq_known = 1'b0;
    m_basis_known = 1'b0;
    m_refresh_due = 1'b0;
  endtask

  // The supply guard resets the sequencer as RST_N does.
  wire reset_request_n = rst_n & supply_ok;

  always @(posedge sample) if (model_on && reset_request_n === 1'b1) model_sample_request($realtime);
  always @(posedge enable) if (model_on && reset_request_n === 1'b1) model_enable_rise($realtime);
  always @(negedge enable) if (model_on && reset_request_n === 1'b1) model_enable_fall($realtime);
  always @(negedge reset_request_n) if (reset_request_n === 1'b0) model_reset($realtime);
  always @(posedge reset_request_n) m_last_release = $realtime;

  // CODE is taken two clocks after SAMPLE is seen, so it may follow the SAMPLE
  // rise by up to CODE_SETUP and must then hold until its sequence has started.
  always @(code) begin
    if (model_on && $realtime - m_last_sample <= CODE_SETUP) begin
      if (m_request_waiting) m_request_code = code;
      else if (m_seq_known && !m_seq_refresh && m_seq_low > $realtime) begin
        m_code = code;
        es_code[es_code.size() - 1] = code;
      end
    end else if (model_on && (m_request_waiting || (m_seq_known && !m_seq_refresh && $realtime < m_seq_high + CLOCK)))
      model_fault("CODE changed before its sample sequence started");
  end

  // STIM and RET are taken with CODE when the sequence starts, so they must hold from
  // SAMPLE until then, or until the SAMPLE is refused.
  always @(stim or ret)
    if (model_on && (m_request_waiting || $realtime < m_refusal_high + CLOCK
                     || (m_seq_known && !m_seq_refresh && $realtime < m_seq_high + CLOCK)))
      model_fault("STIM or RET changed before its SAMPLE was taken");

  // OBSERVED PHASES
  bit op_polarity[$], op_reset[$];
  realtime op_loop_rise[$], op_steer_rise[$], op_steer_fall[$], op_loop_fall[$];
  int op_steers[$];
  logic [4:0] op_code_on[$], op_code_off[$];

  wire [1:0] loop_on = {en_src, en_snk};
  wire [1:0] steer = {sa, sc};
  bit loop_open[2];
  realtime loop_rise_time[2], loop_fall_time[2], steer_rise_time[2], steer_fall_time[2];
  int steer_count[2];
  logic [4:0] steer_code_on[2], steer_code_off[2];
  int steers_since_return = 0;

  // observed discharge windows, kept with the phases because a loop enable is judged against them
  realtime return_fall_time = -1.0 * MS;
  bit od_open = 1'b0, od_set_known;
  realtime od_open_rise, od_open_release, od_last_fall = -1.0 * MS;
  logic [8:0] od_open_set, od_last_set;
  realtime od_rise[$], od_fall[$], od_release[$];
  logic [8:0] od_set[$];
  bit od_reset[$], od_hidden[$];

  for (genvar side = 0; side < 2; side++) begin : side_monitor
    always @(posedge loop_on[side]) begin
      if (loop_on[side] === 1'b1) begin
        // DIS must fall at least one clock before a loop is enabled.
        if (dis !== 1'b0 || od_open || $realtime - od_last_fall < CLOCK - EDGE) flag(17);
        loop_open[side] = 1'b1;
        loop_rise_time[side] = $realtime;
        steer_count[side] = 0;
        steer_rise_time[side] = 0.0;
        steer_fall_time[side] = 0.0;
      end
    end

    always @(posedge steer[side]) begin
      if (steer[side] === 1'b1) begin
        steer_count[side]++;
        steers_since_return++;
        steer_rise_time[side] = $realtime;
        steer_code_on[side] = dac_code;
      end
    end

    always @(negedge steer[side]) begin
      if (steer[side] === 1'b0 && loop_open[side]) begin
        steer_fall_time[side] = $realtime;
        steer_code_off[side] = dac_code;
      end
    end

    // Wait one step so that a steer opening at the same instant, as at reset, is recorded first.
    always @(negedge loop_on[side]) begin
      if (loop_on[side] === 1'b0 && loop_open[side]) begin
        loop_fall_time[side] = $realtime;
        #(EDGE);
        loop_open[side] = 1'b0;
        op_polarity.push_back(side);
        op_reset.push_back(reset_request_n === 1'b0);
        op_loop_rise.push_back(loop_rise_time[side]);
        op_steer_rise.push_back(steer_rise_time[side]);
        op_steer_fall.push_back(steer_fall_time[side]);
        op_loop_fall.push_back(loop_fall_time[side]);
        op_steers.push_back(steer_count[side]);
        op_code_on.push_back(steer_code_on[side]);
        op_code_off.push_back(steer_code_off[side]);
      end
    end
  end

  // OBSERVED SAMPLE SEQUENCES
  bit trk_open = 1'b0;
  realtime trk_rise_time;
  logic [4:0] trk_code;
  realtime phi1_rises[$], phi1_falls[$], phi2_rises[$], phi2_falls[$];
  int stray_cycles = 0;

  always @(posedge trk) begin
    if (trk === 1'b1) begin
      trk_open = 1'b1;
      trk_rise_time = $realtime;
      trk_code = dac_code;
      phi1_rises.delete();
      phi1_falls.delete();
      phi2_rises.delete();
      phi2_falls.delete();
    end
  end

  always @(posedge phi1) if (phi1 === 1'b1) begin
    if (trk_open) phi1_rises.push_back($realtime);
    else stray_cycles++;
  end
  always @(negedge phi1) if (phi1 === 1'b0 && trk_open) phi1_falls.push_back($realtime);
  always @(posedge phi2) if (phi2 === 1'b1) begin
    if (trk_open) phi2_rises.push_back($realtime);
    else stray_cycles++;
  end
  always @(negedge phi2) if (phi2 === 1'b0 && trk_open) phi2_falls.push_back($realtime);

  always @(negedge trk) begin
    if (trk === 1'b0 && trk_open) begin
      trk_open = 1'b0;
      record_sequence($realtime);
    end
  end

  // intervals of one cycle: 0 phi1, 1 phi2, 2 phi1 to phi2, 3 phi2 to the next phi1; -1.0 if missing
  function automatic realtime interval(input int kind, input int index);
    case (kind)
      0: if (index < phi1_falls.size() && index < phi1_rises.size()) return phi1_falls[index] - phi1_rises[index];
      1: if (index < phi2_falls.size() && index < phi2_rises.size()) return phi2_falls[index] - phi2_rises[index];
      2: if (index < phi2_rises.size() && index < phi1_falls.size()) return phi2_rises[index] - phi1_falls[index];
      default: if (index + 1 < phi1_rises.size() && index < phi2_falls.size())
        return phi1_rises[index + 1] - phi2_falls[index];
    endcase
    return -1.0;
  endfunction

  // first of the observed intervals of one kind that is off its target, -1 if none
  function automatic int first_off(input int kind, input realtime target);
    int count = kind == 0 ? phi1_rises.size() : phi2_rises.size();
    if (kind == 3) count = phi1_rises.size() - 1;
    for (int index = 0; index < count; index++)
      if (!near(interval(kind, index), target, EDGE)) return index;
    return -1;
  endfunction

  // OBSERVED SEQUENCES
  // Shape of each sequence at the flying hold, compared with the model's at the end of the case.
  realtime os_rise[$], os_fall[$], os_tail[$], os_last[$];
  int os_phi1[$], os_phi2[$], os_off[$];
  logic [4:0] os_code[$];
  bit os_lead[$], os_code_held[$];

  task automatic record_sequence(input realtime fall);
    int off = -1;
    int bad;
    realtime last_phi;
    for (int kind = 0; kind < 4 && off < 0; kind++) begin
      bad = first_off(kind, kind == 0 ? PHI1_WIDTH : kind == 1 ? PHI2_WIDTH : CLOCK);
      if (bad >= 0) off = 10 * bad + kind;
    end
    if (phi1_falls.size() != phi1_rises.size() || phi2_falls.size() != phi2_rises.size()) off = 9999;
    os_rise.push_back(trk_rise_time);
    os_fall.push_back(fall);
    os_code.push_back(trk_code);
    os_code_held.push_back(dac_code === trk_code);
    os_phi1.push_back(phi1_rises.size());
    os_phi2.push_back(phi2_rises.size());
    os_off.push_back(off);
    os_lead.push_back(phi1_rises.size() == 0
                      || (phi1_rises[0] >= trk_rise_time && phi1_rises[0] - trk_rise_time <= LEAD_MAX));
    os_tail.push_back(phi1_falls.size() > 0 ? fall - phi1_falls[phi1_falls.size() - 1] : -1.0);
    last_phi = trk_rise_time;
    if (phi1_falls.size() > 0) last_phi = later(last_phi, phi1_falls[phi1_falls.size() - 1]);
    if (phi2_falls.size() > 0) last_phi = later(last_phi, phi2_falls[phi2_falls.size() - 1]);
    os_last.push_back(fall - last_phi);
  endtask

  // A whole sequence has its count of cycles and the 2 us tail after the last phi1. A refresh
  // that a phase cut ends one clock to one tail after its last phi phase, with whole phi phases.
  task automatic compare_sequence(input int index);
    string name = $sformatf("%s, %s %0d from %0.3f us", case_name, es_refresh[index] ? "refresh" : "sample",
                            index + 1, os_rise[index] / US);
    int cycles = es_refresh[index] ? REFRESH_CYCLES : CYCLES;
    bit whole = os_phi1[index] == cycles && os_phi2[index] == cycles && near(os_tail[index], TRACK_TAIL, EDGE);
    bit cut = es_cut[index] && os_phi1[index] <= cycles && os_phi2[index] <= os_phi1[index]
              && os_phi2[index] >= os_phi1[index] - 1
              && os_last[index] >= CLOCK - EDGE && os_last[index] <= TRACK_TAIL + EDGE;

    check(os_rise[index] >= es_start_low[index] && os_rise[index] <= es_start_high[index],
          $sformatf("%s: sink hold tracks from %0.3f us, the model expects %0.3f to %0.3f us",
                    name, os_rise[index] / US, es_start_low[index] / US, es_start_high[index] / US));
    check(os_code[index] === es_code[index] && os_code_held[index],
          $sformatf("%s: DAC code %0d, the model expects %0d held through the sequence",
                    name, os_code[index], es_code[index]));
    check(whole || cut,
          $sformatf("%s: %0d phi1 and %0d phi2 pulses, the sink hold open %0.3f us after the last phi1 and %0.3f us after the last phi phase, %0d whole cycles expected%s",
                    name, os_phi1[index], os_phi2[index], os_tail[index] / US, os_last[index] / US, cycles,
                    es_cut[index] ? " or a cut at a phi phase end" : ""));
    check(os_off[index] < 0,
          $sformatf("%s: interval %0d of the phi phases is off (kind %0d: phi1 2 us, phi2 1 us, gaps one clock)",
                    name, os_off[index] / 10 + 1, os_off[index] % 10));
    check(os_lead[index], $sformatf("%s: first phi1 more than two clocks after the sink hold starts to track", name));
  endtask

  // CLOCKED MONITORS
  // Outputs are registered, so they are sampled at the falling clock edge.
  localparam int MONITORS = 23;
  int monitor_clocks[MONITORS];
  realtime monitor_first[MONITORS];
  bit return_armed = 1'b0;
  bit dac_step_open = 1'b0;
  logic [4:0] dac_last;

  function automatic string monitor_name(input int monitor);
    case (monitor)
      0: return "SA closed with SC";
      1: return "SRH closed with SRL";
      2: return "PHI1 closed with PHI2";
      3: return "both loops enabled";
      4: return "SA closed without the source loop";
      5: return "SC closed without the sink loop";
      6: return "DA closed without the source loop";
      7: return "DC closed without the sink loop";
      8: return "dump switch not the complement of its steer within the loop";
      9: return "return not set for the phase, or open between phases";
      10: return "sample sequence with a loop enabled";
      11: return "PRE_N other than the model's CH preset";
      12: return "DAC code moved outside the start of a sample sequence";
      13: return "output not at 0 during reset";
      14: return "READY with a sequence or a loop running";
      15: return "READY before the first sample";
      16: return "READY with ERROR high";
      17: return "DIS with a switch closed or a loop enabled, or a loop enabled within a clock of DIS";
      18: return "contact masks other than the model's program masks";
      19: return "contact masks other than the discharge set in its window";
      20: return "BUSY_OUT other than the loop enables";
      21: return "ERROR other than the model's";
      default: return "returns opened other than one clock after the loop of a closing phase is disabled";
    endcase
  endfunction

  task automatic flag(input int monitor);
    if (monitor_clocks[monitor] == 0) monitor_first[monitor] = $realtime;
    monitor_clocks[monitor]++;
  endtask

  always @(negedge clk) begin
    if (sa && sc) flag(0);
    if (srh && srl) flag(1);
    if (phi1 && phi2) flag(2);
    if (en_snk && en_src) flag(3);
    if (sa && !en_src) flag(4);
    if (sc && !en_snk) flag(5);
    if (da && !en_src) flag(6);
    if (dc && !en_snk) flag(7);
    if (dc !== (en_snk && !sc) || da !== (en_src && !sa)) flag(8);

    if (reset_request_n === 1'b0) return_armed = 1'b0;
    else if (sc || sa) return_armed = 1'b1;
    if ((sc && !(srh && !srl)) || (sa && !(srl && !srh)) || (return_armed && (srh ^ srl) !== 1'b1)) flag(9);

    if (trk && (en_snk || en_src)) flag(10);

    if (model_on && reset_request_n === 1'b1) begin
      if ((!m_started || $realtime < m_first_low) && pre_n !== 1'b0) flag(11);
      if (m_started && $realtime > m_first_high + CLOCK && pre_n !== 1'b1) flag(11);
    end

    if (reset_request_n === 1'b1) begin
      if (dac_step_open && trk !== 1'b1) flag(12);
      dac_step_open = 1'b0;
      if (dac_code !== dac_last) begin
        if (trk) flag(12);
        else dac_step_open = 1'b1;
      end
    end
    dac_last = dac_code;

    if (reset_request_n === 1'b0 && {trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
                                     stim_on, ret_on, dis, busy_out, error, compliance} !== 34'b0)
      flag(13);
    if (ready && (trk || en_snk || en_src)) flag(14);
    if (model_on && reset_request_n === 1'b1 && !m_started && ready) flag(15);
  end

  // OBSERVED RETURNS AND DISCHARGES
  // The returns open when a pulse is over, and DIS follows one clock later. BUSY_IN
  // drops DIS inside its window, so the window ends on a DIS fall with BUSY_IN low, or,
  // hidden by BUSY_IN, one clock before the masks return.

  always @(negedge srh or negedge srl) begin : return_release
    realtime fall;
    fall = $realtime;
    #(EDGE);
    if (reset_request_n === 1'b1 && srh === 1'b0 && srl === 1'b0 && return_armed) begin
      return_armed = 1'b0;
      return_fall_time = fall;
      if (loop_open[0] || loop_open[1] || steers_since_return == 0 || steers_since_return % 2 != 0
          || !near(fall - later(loop_fall_time[0], loop_fall_time[1]), CLOCK, EDGE))
        flag(22);
      steers_since_return = 0;
    end
  end

  always @(negedge reset_request_n) steers_since_return = 0;

  task automatic close_window(input realtime fall, input bit by_reset, input bit hidden);
    od_open = 1'b0;
    od_last_fall = by_reset ? -1.0 * MS : fall;
    od_last_set = od_open_set;
    od_rise.push_back(od_open_rise);
    od_fall.push_back(fall);
    od_release.push_back(od_open_release);
    od_set.push_back(od_set_known ? od_open_set : 9'bx);
    od_reset.push_back(by_reset);
    od_hidden.push_back(hidden);
  endtask

  always @(posedge dis) begin
    if (dis === 1'b1 && !od_open) begin
      od_open = 1'b1;
      od_open_rise = $realtime;
      od_open_release = return_fall_time;
      od_set_known = 1'b0;
      if (sa || sc || srh || srl || en_snk || en_src) flag(17);
    end
  end

  always @(negedge dis)
    if (dis === 1'b0 && od_open && busy_in !== 1'b1) close_window($realtime, reset_request_n === 1'b0, 1'b0);

  function automatic bit masks_as_model();
    bit as_new = {stim_on, ret_on} === {m_stim, m_ret};
    bit as_before = {stim_on, ret_on} === {m_stim_before, m_ret_before};
    if ($realtime > m_masks_high + EDGE) return as_new;
    if ($realtime < m_masks_low - EDGE) return as_before;
    return as_new || as_before;
  endfunction

  function automatic bit error_as_model();
    if ($realtime > m_error_high + EDGE) return error === m_error_out;
    if ($realtime < m_error_low - EDGE) return error === m_error_before;
    return error === m_error_out || error === m_error_before;
  endfunction

  // The masks show the discharge set from the clock DIS rises to one clock after it falls.
  always @(negedge clk) begin
    if (ready && error) flag(16);
    if (dis && (sa || sc || srh || srl || en_snk || en_src)) flag(17);
    if (reset_request_n === 1'b1 && busy_out !== (en_snk || en_src)) flag(20);
    if (model_on && reset_request_n === 1'b1 && !error_as_model()) flag(21);

    if (od_open && dis === 1'b0 && busy_in === 1'b1 && stim_on !== 8'd0) close_window($realtime - 1.5 * CLOCK, 1'b0, 1'b1);
    if (reset_request_n === 1'b1) begin
      if (od_open) begin
        if (!od_set_known) begin
          od_open_set = ret_on;
          od_set_known = 1'b1;
        end
        if (stim_on !== 8'd0 || ret_on !== od_open_set) flag(19);
      end else if ($realtime - od_last_fall < CLOCK) begin
        if (stim_on !== 8'd0 || ret_on !== od_last_set) flag(19);
      end else if (model_on && !masks_as_model()) begin
        flag(18);
      end
    end
  end

  // OBSERVED DETECTOR FLAGS AND COMPLIANCE
  // Every interval in which a detector flag was high, kept with the phases against which it is judged
  wire [1:0] detector = {comp_src, comp_snk};
  realtime flag_rise_time[2], flag_fall_time[2];
  bit cf_side[$];
  realtime cf_rise[$], cf_fall[$];
  realtime oc_time[$];
  bit oc_value[$];
  logic oc_last = 1'bx;

  for (genvar side = 0; side < 2; side++) begin : flag_monitor
    always @(posedge detector[side]) if (detector[side] === 1'b1) flag_rise_time[side] = $realtime;

    always @(negedge detector[side]) begin
      if (detector[side] === 1'b0) begin
        flag_fall_time[side] = $realtime;
        cf_side.push_back(side);
        cf_rise.push_back(flag_rise_time[side]);
        cf_fall.push_back($realtime);
      end
    end
  end

  always @(compliance) begin
    if (!$isunknown(compliance) && !$isunknown(oc_last) && compliance !== oc_last) begin
      oc_time.push_back($realtime);
      oc_value.push_back(compliance);
    end
    oc_last = compliance;
  end

  // RESET STATE
  // Unknown outputs are counted per output at every clock edge once reset has first been applied.
  bit reset_applied = 1'b0;

  task automatic count_unknown();
    if (^{dac_code, trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
          stim_on, ret_on, dis, busy_out, error, compliance} === 1'bx)
      unknown_outputs += int'($isunknown(dac_code)) + int'($isunknown(trk)) + int'($isunknown(phi1))
                         + int'($isunknown(phi2)) + int'($isunknown(pre_n)) + int'($isunknown(en_snk))
                         + int'($isunknown(en_src)) + int'($isunknown(sa)) + int'($isunknown(sc))
                         + int'($isunknown(srh)) + int'($isunknown(srl)) + int'($isunknown(da))
                         + int'($isunknown(dc)) + int'($isunknown(ready)) + int'($isunknown(stim_on))
                         + int'($isunknown(ret_on)) + int'($isunknown(dis)) + int'($isunknown(busy_out))
                         + int'($isunknown(error)) + int'($isunknown(compliance));
  endtask

  always @(negedge reset_request_n) begin
    reset_applied = 1'b1;
    #(EDGE) count_unknown();
  end
  always @(negedge clk) if (reset_applied) count_unknown();
  always @(posedge clk) if (reset_applied) begin
    #(EDGE);
    count_unknown();
  end

  // MODEL AGAINST DUT
  function automatic bit discharge_running(input int index);
    return ed_cut[index] == 0 && $realtime < ed_low[index] + DISCHARGE_LENGTH;
  endfunction

  task automatic clear_records();
    ep_polarity.delete();
    ep_waited.delete();
    ep_reset.delete();
    ep_rise.delete();
    ep_fall.delete();
    ep_start_low.delete();
    ep_start_high.delete();
    ep_width.delete();
    ep_code.delete();
    es_start_low.delete();
    es_start_high.delete();
    es_code.delete();
    es_refresh.delete();
    es_cut.delete();
    op_polarity.delete();
    op_reset.delete();
    op_loop_rise.delete();
    op_steer_rise.delete();
    op_steer_fall.delete();
    op_loop_fall.delete();
    op_steers.delete();
    op_code_on.delete();
    op_code_off.delete();
    os_rise.delete();
    os_fall.delete();
    os_tail.delete();
    os_last.delete();
    os_phi1.delete();
    os_phi2.delete();
    os_off.delete();
    os_code.delete();
    os_lead.delete();
    os_code_held.delete();
    od_rise.delete();
    od_fall.delete();
    od_release.delete();
    od_set.delete();
    od_reset.delete();
    od_hidden.delete();
    cf_side.delete();
    cf_rise.delete();
    cf_fall.delete();
    oc_time.delete();
    oc_value.delete();
    mc_clear.delete();
    mc_reset.delete();

    // A window still running is compared again at the end of the next case.
    if (ed_set.size() > 0 && discharge_running(ed_set.size() - 1)) begin
      while (ed_set.size() > 1) begin
        void'(ed_set.pop_front());
        void'(ed_low.pop_front());
        void'(ed_high.pop_front());
        void'(ed_cut.pop_front());
        void'(ed_cut_low.pop_front());
        void'(ed_cut_high.pop_front());
      end
    end else begin
      ed_set.delete();
      ed_low.delete();
      ed_high.delete();
      ed_cut.delete();
      ed_cut_low.delete();
      ed_cut_high.delete();
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
  endtask

  task automatic compare_phase(input int index);
    string name = $sformatf("%s, phase %0d", case_name, index + 1);
    realtime width = op_steer_fall[index] - op_steer_rise[index];
    string wait_text = "";

    if (ep_waited[index]) wait_text = ", after the wait for the other loop";

    check(op_polarity[index] == ep_polarity[index],
          $sformatf("%s: %s on the contact, the model expects %s",
                    name, polarity_name(op_polarity[index]), polarity_name(ep_polarity[index])));
    check(op_steers[index] == 1, $sformatf("%s: the loop was steered %0d times, once expected", name, op_steers[index]));
    check(op_steer_rise[index] >= ep_start_low[index] && op_steer_rise[index] <= ep_start_high[index],
          $sformatf("%s: contact from %0.3f us, ENABLE at %0.3f us, the model expects %0.3f to %0.3f us%s",
                    name, op_steer_rise[index] / US, ep_rise[index] / US,
                    ep_start_low[index] / US, ep_start_high[index] / US, wait_text));
    check(near(op_steer_rise[index] - op_loop_rise[index], LATENCY, EDGE),
          $sformatf("%s: loop in its dump for %0.3f us before the steer, 5 us expected",
                    name, (op_steer_rise[index] - op_loop_rise[index]) / US));
    if (ep_reset[index]) begin
      check(near(op_steer_fall[index], ep_fall[index], EDGE) && near(op_loop_fall[index], ep_fall[index], EDGE),
            $sformatf("%s: contact open at %0.3f us and loop off at %0.3f us, reset at %0.3f us",
                      name, op_steer_fall[index] / US, op_loop_fall[index] / US, ep_fall[index] / US));
    end else begin
      check(near(width, ep_width[index], CLOCK),
            $sformatf("%s: %0.3f us on the contact for an ENABLE of %0.3f us, the model expects %0.3f us",
                      name, width / US, (ep_fall[index] - ep_rise[index]) / US, ep_width[index] / US));
      check(near(op_loop_fall[index] - op_steer_fall[index], CLOCK, EDGE),
            $sformatf("%s: loop disabled %0.3f us after the contact opens, one clock expected",
                      name, (op_loop_fall[index] - op_steer_fall[index]) / US));
    end
    check(op_code_on[index] === ep_code[index] && (ep_reset[index] || op_code_off[index] === ep_code[index]),
          $sformatf("%s: DAC code %0d at the steer and %0d at its end, the model expects %0d",
                    name, op_code_on[index], op_code_off[index], ep_code[index]));
  endtask

  // Waits until the model has no sequence under way or due, so that a case ends idle.
  task automatic wait_idle();
    realtime idle_time;
    settle_model($realtime);
    idle_time = $realtime;
    if (m_refresh_due) idle_time = later(idle_time, m_due_high + REFRESH_LENGTH + LEAD_MAX + 2 * GUARD);
    if (m_seq_known) idle_time = later(idle_time, seq_end_high() + GUARD);
    if (idle_time > $realtime) #(idle_time - $realtime);
    settle_model($realtime);

    // A case does not end at the end of a discharge window.
    if (m_dis_running && $realtime > m_dis_low + DISCHARGE_LENGTH - GUARD
        && $realtime < m_dis_high + DISCHARGE_LENGTH + GUARD)
      #(m_dis_high + DISCHARGE_LENGTH + GUARD - $realtime);
  endtask

  task automatic compare_discharge(input int index, input bit ended);
    string name = $sformatf("%s, discharge %0d", case_name, index + 1);
    realtime rise = ended ? od_rise[index] : od_open_rise;
    realtime release_time = ended ? od_release[index] : od_open_release;
    logic [8:0] set = ended ? od_set[index] : od_open_set;
    realtime fall, length;
    string ending = "";

    check(rise >= ed_low[index] - EDGE && rise <= ed_high[index] + EDGE,
          $sformatf("%s: DIS from %0.3f us, the model expects %0.3f to %0.3f us",
                    name, rise / US, ed_low[index] / US, ed_high[index] / US));
    check(near(rise - release_time, CLOCK, EDGE),
          $sformatf("%s: DIS %0.3f us after the returns open, one clock expected", name, (rise - release_time) / US));
    check(set === ed_set[index],
          $sformatf("%s: RET_ON %03h in the window, the model expects %03h", name, set, ed_set[index]));
    if (!ended) return;

    fall = od_fall[index];
    length = fall - rise;
    if (od_reset[index]) ending = " ended by reset";
    else if (od_hidden[index]) ending = " ended under BUSY_IN";
    case (ed_cut[index])
      0: check(near(length, DISCHARGE_LENGTH, CLOCK) && !od_reset[index],
               $sformatf("%s: window of %0.3f us%s, 500 us expected", name, length / US, ending));
      1: check(fall >= ed_cut_low[index] - EDGE && fall <= ed_cut_high[index] + EDGE && !od_reset[index],
               $sformatf("%s: window ended at %0.3f us, the opening ENABLE ends it at %0.3f to %0.3f us",
                         name, fall / US, ed_cut_low[index] / US, ed_cut_high[index] / US));
      default: check(od_reset[index] && near(fall, ed_cut_low[index], EDGE),
                     $sformatf("%s: window ended at %0.3f us, reset at %0.3f us", name, fall / US, ed_cut_low[index] / US));
    endcase
  endtask

  // A flag counts while its own loop is steered, from BLANK_TIME after the steer to its end,
  // and sets COMPLIANCE two to six clocks later. An accepted opening phase clears it as late,
  // unless a flag is counting then, and reset clears it at once. A flag within GUARD of the
  // end of the blanking or of the steer, or a clear within GUARD of a flag's count, fails
  // unjudged. A flag that rises after the steer has ended never counts.
  // Icarus cannot size a queue that is local to an automatic task, so these are static.
  bit flag_side[$];
  realtime flag_rise[$], flag_fall[$];
  realtime hold_start[$], hold_end[$];
  realtime event_time[$];
  int event_kind[$];  // 0 start of a hold, 1 accepted opening phase, 2 reset
  realtime expect_time_low[$], expect_time_high[$];
  bit expect_value[$];

  task automatic compare_compliance();
    bit value;
    bit pinned;
    realtime first, last, blank_end, low, high, swap_time;
    int swap_kind, count;

    value = m_compliance;
    flag_side.delete();
    flag_rise.delete();
    flag_fall.delete();
    hold_start.delete();
    hold_end.delete();
    event_time.delete();
    event_kind.delete();
    expect_time_low.delete();
    expect_time_high.delete();
    expect_value.delete();
    foreach (cf_side[index]) begin
      flag_side.push_back(cf_side[index]);
      flag_rise.push_back(cf_rise[index]);
      flag_fall.push_back(cf_fall[index]);
    end
    for (int side = 0; side < 2; side++)
      if (detector[side] === 1'b1) begin
        flag_side.push_back(side);
        flag_rise.push_back(flag_rise_time[side]);
        flag_fall.push_back(1.0e9 * MS);
      end

    // holds of each steered phase
    foreach (op_polarity[phase_index]) begin
      if (op_steers[phase_index] > 0) begin
        blank_end = op_steer_rise[phase_index] + BLANK_TIME;
        foreach (flag_side[index]) begin
          if (flag_side[index] == op_polarity[phase_index]) begin
            first = later(flag_rise[index], blank_end);
            last = flag_fall[index] < op_steer_fall[phase_index] ? flag_fall[index] : op_steer_fall[phase_index];
            if (last - first >= GUARD) begin
              hold_start.push_back(first);
              hold_end.push_back(last);
              event_time.push_back(first);
              event_kind.push_back(0);
            end else if (last - first > -GUARD && flag_rise[index] < op_steer_fall[phase_index]) begin
              model_fault($sformatf("%s flag from %0.3f to %0.3f us at the end of the blanking or of the steer from %0.3f to %0.3f us",
                                    polarity_name(op_polarity[phase_index]), flag_rise[index] / US, flag_fall[index] / US,
                                    op_steer_rise[phase_index] / US, op_steer_fall[phase_index] / US));
            end
          end
        end
      end
    end

    foreach (mc_clear[index]) begin
      event_time.push_back(mc_clear[index]);
      event_kind.push_back(1);
    end
    foreach (mc_reset[index]) begin
      event_time.push_back(mc_reset[index]);
      event_kind.push_back(2);
    end
    for (int index = 1; index < event_time.size(); index++)
      for (int slot = index; slot > 0 && event_time[slot] < event_time[slot - 1]; slot--) begin
        swap_time = event_time[slot];
        swap_kind = event_kind[slot];
        event_time[slot] = event_time[slot - 1];
        event_kind[slot] = event_kind[slot - 1];
        event_time[slot - 1] = swap_time;
        event_kind[slot - 1] = swap_kind;
      end

    // expected edges
    foreach (event_time[index]) begin
      case (event_kind[index])
        0: begin
          if (!value) begin
            expect_value.push_back(1'b1);
            expect_time_low.push_back(event_time[index] + SYNC_MIN - EDGE);
            expect_time_high.push_back(event_time[index] + SYNC_MAX + EDGE);
          end
          value = 1'b1;
        end
        1: begin
          low = event_time[index] + SYNC_MIN - EDGE;
          high = event_time[index] + SYNC_MAX + EDGE;
          pinned = 1'b0;
          foreach (hold_start[hold]) begin
            if (low >= hold_start[hold] + SYNC_MAX + EDGE && high <= hold_end[hold] + SYNC_MIN - EDGE)
              pinned = 1'b1;
            else if (overlaps(low, high, hold_start[hold] + SYNC_MIN - EDGE, hold_end[hold] + SYNC_MAX + EDGE))
              model_fault($sformatf("opening phase accepted at %0.3f us, at the start or end of a flag counted from %0.3f to %0.3f us",
                                    event_time[index] / US, hold_start[hold] / US, hold_end[hold] / US));
          end
          if (value && !pinned) begin
            expect_value.push_back(1'b0);
            expect_time_low.push_back(low);
            expect_time_high.push_back(high);
            value = 1'b0;
          end
        end
        default: begin
          foreach (hold_start[hold])
            if (hold_start[hold] <= event_time[index] && hold_start[hold] + SYNC_MAX + EDGE > event_time[index])
              model_fault($sformatf("reset at %0.3f us as a flag starts to count", event_time[index] / US));
          if (value) begin
            expect_value.push_back(1'b0);
            expect_time_low.push_back(event_time[index] - EDGE);
            expect_time_high.push_back(event_time[index] + EDGE);
          end
          value = 1'b0;
        end
      endcase
    end

    check(oc_time.size() == expect_value.size(),
          $sformatf("%s: COMPLIANCE changed %0d times, the model expects %0d", case_name, oc_time.size(), expect_value.size()));
    count = oc_time.size() < expect_value.size() ? oc_time.size() : expect_value.size();
    for (int index = 0; index < count; index++)
      check(oc_value[index] == expect_value[index] && oc_time[index] >= expect_time_low[index]
            && oc_time[index] <= expect_time_high[index],
            $sformatf("%s: COMPLIANCE to %b at %0.3f us, the model expects %b from %0.3f to %0.3f us",
                      case_name, oc_value[index], oc_time[index] / US, expect_value[index],
                      expect_time_low[index] / US, expect_time_high[index] / US));
    check(compliance === value,
          $sformatf("%s: COMPLIANCE %b at the end of the case, the model expects %b", case_name, compliance, value));
    m_compliance = value;
  endtask

  task automatic expect_case();
    int phases = op_polarity.size() < ep_polarity.size() ? op_polarity.size() : ep_polarity.size();
    int samples = os_rise.size() < es_start_low.size() ? os_rise.size() : es_start_low.size();
    int count, ended;
    bit running;
    realtime observed, expected;

    if (model_on) wait_idle();
    check(op_polarity.size() == ep_polarity.size(),
          $sformatf("%s: %0d phases reached the contact, the model expects %0d",
                    case_name, op_polarity.size(), ep_polarity.size()));
    for (int index = 0; index < phases; index++) compare_phase(index);

    // contact time of each polarity, phases cut by reset left out
    for (int side = 0; side < 2; side++) begin
      count = 0;
      observed = 0.0;
      expected = 0.0;
      foreach (op_polarity[index])
        if (op_polarity[index] == side && !op_reset[index]) observed += op_steer_fall[index] - op_steer_rise[index];
      foreach (ep_polarity[index])
        if (ep_polarity[index] == side && !ep_reset[index]) begin
          expected += ep_width[index];
          count++;
        end
      check(near(observed, expected, count * CLOCK + EDGE),
            $sformatf("%s: %s current on the contact for %0.3f us in all, the model expects %0.3f us",
                      case_name, polarity_name(side), observed / US, expected / US));
    end

    check(os_rise.size() == es_start_low.size(),
          $sformatf("%s: %0d sample and refresh sequences ran, the model expects %0d",
                    case_name, os_rise.size(), es_start_low.size()));
    for (int index = 0; index < samples; index++) compare_sequence(index);

    running = ed_set.size() > 0 && discharge_running(ed_set.size() - 1);
    ended = ed_set.size() - int'(running);
    check(od_rise.size() == ended && od_open == running,
          $sformatf("%s: %0d discharge windows ended and %0d runs, the model expects %0d and %0d",
                    case_name, od_rise.size(), od_open, ended, running));
    for (int index = 0; index < od_rise.size() && index < ended; index++) compare_discharge(index, 1'b1);
    if (running && od_open) compare_discharge(ed_set.size() - 1, 1'b0);
    if (model_on) compare_compliance();
    if (model_on && !m_pulse_open)
      check({srh, srl} === 2'b0, $sformatf("%s: returns still set when the case ends", case_name));

    check({trk, en_snk, en_src} === 3'b0 && !m_active && !m_request_waiting,
          $sformatf("%s: a sequence is still running when the case ends", case_name));
    clear_records();
  endtask

  // STIMULUS
  realtime last_request = -1.0 * MS;

  task automatic request_masks(input logic [4:0] value, input logic [7:0] stim_mask, input logic [8:0] ret_mask);
    code = value;
    stim = stim_mask;
    ret = ret_mask;
    #(0.5 * US) sample = 1'b1;
    last_request = $realtime;
    #(1.0 * US) sample = 1'b0;
  endtask

  task automatic request_sample(input logic [4:0] value);
    request_masks(value, STIM_DEFAULT, RET_DEFAULT);
  endtask

  task automatic phase_pulse(input logic polarity, input realtime width);
    phase = polarity;
    #(1.0 * US) enable = 1'b1;
    #(width) enable = 1'b0;
  endtask

  // ENABLEs of alternating polarity, PHASE changed halfway through each gap
  task automatic phase_burst(input logic first, input realtime width, input realtime gap, input int count);
    phase_pulse(first, width);
    for (int index = 1; index < count; index++) begin
      #(gap / 2) phase = first ^ index[0];
      #(gap / 2) enable = 1'b1;
      #(width) enable = 1'b0;
    end
  endtask

  task automatic phase_train(input logic first, input realtime width, input realtime gap, input int count);
    phase_burst(first, width, gap, count);
    #(20.0 * US);
  endtask

  task automatic pulse(input logic first, input realtime width, input realtime gap);
    phase_train(first, width, gap, 2);
  endtask

  // ENABLE rises at the given age of the last sample, counted from the nominal end of its sequence
  task automatic pulse_at_age(input logic first, input realtime age);
    #(last_request + SAMPLE_END + age - 1.0 * US - $realtime);
    pulse(first, 60.0 * US, 2.0 * US);
  endtask

  // SAMPLE after lead, and CODE moved from old_code to new_code at lag behind the SAMPLE rise
  task automatic code_change_case(input string name, input logic [4:0] old_code, input logic [4:0] new_code,
                                  input realtime lead, input realtime lag);
    begin_case(name);
    code = old_code;
    #(lead) sample = 1'b1;
    last_request = $realtime;
    #(lag) code = new_code;
    #(1.0 * US - lag) sample = 1'b0;
    #(55.0 * US);
    expect_case();
  endtask

  task automatic sample_case(input string name, input logic [4:0] value);
    begin_case(name);
    request_sample(value);
    #(56.0 * US);
    expect_case();
  endtask

  task automatic sample_masks_case(input string name, input logic [4:0] value, input logic [7:0] stim_mask,
                                   input logic [8:0] ret_mask);
    begin_case(name);
    request_masks(value, stim_mask, ret_mask);
    #(56.0 * US);
    expect_case();
    check(stim_on === stim_mask && ret_on === ret_mask && error === 1'b0,
          $sformatf("%s: STIM_ON %02h, RET_ON %03h and ERROR %b, %02h, %03h and 0 expected",
                    case_name, stim_on, ret_on, error, stim_mask, ret_mask));
  endtask

  // Switches, loops and DIS closed since the flags were cleared
  logic [8:0] quiet_seen = '0;
  localparam string QUIET_NAMES = "SA SC SRH SRL DA DC DIS EN_SNK EN_SRC";

  always @(sa or sc or srh or srl or da or dc or dis or en_snk or en_src)
    quiet_seen = quiet_seen | {sa, sc, srh, srl, da, dc, dis, en_snk, en_src};

  // A refused SAMPLE raises ERROR, runs no sequence and keeps the code and masks, and
  // the pulse after it is refused.
  task automatic refusal_case(input string name, input logic [4:0] value, input logic [7:0] stim_mask,
                              input logic [8:0] ret_mask);
    logic [4:0] held_code = dac_code;
    logic [7:0] held_stim = stim_on;
    logic [8:0] held_ret = ret_on;
    begin_case(name);
    quiet_seen = '0;
    request_masks(value, stim_mask, ret_mask);
    #(10.0 * US);
    check(error === 1'b1 && trk === 1'b0,
          $sformatf("%s: ERROR %b and TRK %b 10 us after SAMPLE, 1 and 0 expected", case_name, error, trk));
    pulse(1'b0, 60.0 * US, 20.0 * US);
    check(error === 1'b1 && ready === 1'b0 && quiet_seen === 9'b0,
          $sformatf("%s: ERROR %b, READY %b, and %b of %s closed since SAMPLE; 1, 0 and none expected",
                    case_name, error, ready, quiet_seen, QUIET_NAMES));
    check(dac_code === held_code && stim_on === held_stim && ret_on === held_ret,
          $sformatf("%s: DAC code %0d, STIM_ON %02h and RET_ON %03h, the held %0d, %02h and %03h expected",
                    case_name, dac_code, stim_on, ret_on, held_code, held_stim, held_ret));
    expect_case();
  endtask

  // Waits until the discharge window of the last pulse is over.
  task automatic wait_discharge();
    settle_model($realtime);
    if (m_dis_running && $realtime < m_dis_high + DISCHARGE_LENGTH + GUARD)
      #(m_dis_high + DISCHARGE_LENGTH + GUARD - $realtime);
  endtask

  // Reset realigns the model with the sequencer after a case in which they part.
  task automatic resync();
    #(0.37 * US) rst_n = 1'b0;
    #(1.0 * US) rst_n = 1'b1;
    model_on = 1'b1;
    clear_records();
    m_compliance = 1'b0;
    #(1.0 * US);
  endtask

  // MIXED SEQUENCE
  int mix_seed = 20261;
  int mask_mix_seed = 20262;

  // Random masks, of which one draw in three is refused: no STIM, no RET, or the lowest
  // stimulating contact in RET as well.
  task automatic pick_masks(output logic [7:0] stim_mask, output logic [8:0] ret_mask);
    stim_mask = 8'($random(mask_mix_seed));
    ret_mask = 9'($random(mask_mix_seed));
    if (stim_mask == 8'd0) stim_mask = 8'h10;
    ret_mask[7:0] = ret_mask[7:0] & ~stim_mask;
    if (ret_mask == 9'd0) ret_mask = 9'h100;
    case ({$random(mask_mix_seed)} % 9)
      0: stim_mask = 8'd0;
      1: ret_mask = 9'd0;
      2: ret_mask[7:0] = ret_mask[7:0] | (stim_mask & -stim_mask);
      default: ;
    endcase
  endtask

  function automatic int pick(input int low, input int high);
    return low + int'({$random(mix_seed)} % (high - low + 1));
  endfunction

  // Waits in steps of 1 us until an edge that comes after lead, and is seen by the
  // sequencer after sync_low to sync_high, meets no decision of the model.
  task automatic stay_clear(input realtime lead, input realtime sync_low, input realtime sync_high);
    settle_model($realtime);
    while (model_unsure($realtime + lead, sync_low, sync_high)) begin
      #(1.0 * US);
      settle_model($realtime);
    end
  endtask

  // RANDOM DETECTOR FLAGS
  // In the mixed sequences each detector raises flags of its own draw: short ones while its
  // loop is off or in its dump and in the blanking, and long ones after the blanking or across
  // its end. A flag is raised only where the model can judge it, and none from the wait before
  // an opening ENABLE until 2 us after that ENABLE, so that no clear meets a flag's count.
  bit flag_mix_on = 1'b0;
  bit flag_hold_off = 1'b0;
  realtime flag_quiet_until = 0.0;

  // earliest end of the phase on the contact of one side, -1 ms if none is known to be there
  function automatic realtime steer_end_low(input int side, input realtime now);
    if (!(model_on && m_active && m_active_polarity == side && now > m_active_high + GUARD)) return -1.0 * MS;
    return m_active_low + (now - m_active_rise < WIDTH_LIMIT ? now - m_active_rise : WIDTH_LIMIT) - CLOCK;
  endfunction

  task automatic drive_flag(input int side, input bit value);
    if (side == 0) comp_snk = value;
    else comp_src = value;
  endtask

  for (genvar side = 0; side < 2; side++) begin : flag_source
    int seed = 20263 + side;

    initial forever begin : draw
      realtime now, blank_end, end_low, length, rise, left, step;
      wait (flag_mix_on);
      #(300.0 + {$random(seed)} % 7700);
      now = $realtime;
      blank_end = steer_rise_time[side] + BLANK_TIME;
      end_low = steer_end_low(side, now);
      length = 0.0;
      if (flag_mix_on && !flag_hold_off && now >= flag_quiet_until) begin
        if (steer[side] === 1'b1 && loop_open[side]) begin
          if (now < blank_end - GUARD - CLOCK) begin
            if ({$random(seed)} % 3 == 0 && end_low > blank_end + 3 * GUARD)
              length = blank_end - now + GUARD + CLOCK * (1 + {$random(seed)} % 100);
            else
              length = 20.0 + (blank_end - GUARD - CLOCK - now - 20.0) * ({$random(seed)} % 1000) / 1000.0;
          end else if (now > blank_end + GUARD && end_low > now + 2 * GUARD) begin
            length = GUARD + CLOCK * (1 + {$random(seed)} % 200);
          end
        end else begin
          length = 20.0 + {$random(seed)} % 1980;
          if (loop_open[side] && steer_count[side] == 0
              && now + length > loop_rise_time[side] + LATENCY + BLANK_TIME - 2 * GUARD)
            length = 0.0;
        end
      end

      // A flag that meets a new loop of its side falls within 1 us of it, long before its blanking ends.
      if (length > 0.0) begin
        rise = now;
        drive_flag(side, 1'b1);
        left = length;
        while (left > 0.0) begin
          if (loop_rise_time[side] > rise && $realtime + left > loop_rise_time[side] + 1.0 * US)
            left = later(loop_rise_time[side] + 1.0 * US - $realtime, 1.0);
          step = left < 250.0 ? left : 250.0;
          #(step);
          left = left - step;
        end
        drive_flag(side, 1'b0);
      end
    end
  end

  // Holds off new flags until both have been low for 2 us.
  task automatic quiet_flags();
    flag_hold_off = 1'b1;
    while (comp_snk || comp_src || $realtime - flag_fall_time[0] < 2.0 * US || $realtime - flag_fall_time[1] < 2.0 * US)
      #(1.0 * US);
  endtask

  task automatic mixed_pulse(input logic first, input int action, input bit sample_inside);
    realtime width, second, gap;
    width = pick(2, 130) * US + pick(0, 99);
    second = pick(0, 1) ? width : pick(2, 130) * US + pick(0, 99);
    gap = pick(5, 100) * 0.1 * US + pick(0, 99);

    // first phase, with PHASE toggled or a SAMPLE in its middle
    phase = first;
    #(1.0 * US) enable = 1'b1;
    flag_quiet_until = $realtime + 2.0 * US;
    flag_hold_off = 1'b0;
    if (action < 2) begin
      #(width / 2) phase = !first;
      #(width / 2) enable = 1'b0;
    end else if (action == 2 && sample_inside && width > 6.0 * US) begin
      #(width / 2 - 1.5 * US) request_masks(pick(1, 31), stim, ret);
      #(width / 2) enable = 1'b0;
    end else begin
      #(width) enable = 1'b0;
    end

    // second phase
    #(gap / 2) phase = !first;
    #(gap / 2) enable = 1'b1;
    #(second) enable = 1'b0;
  endtask

  task automatic mixed_sequence(input int pulses, input bit random_masks);
    int kind;
    logic [4:0] value;
    logic [7:0] stim_mask;
    logic [8:0] ret_mask;
    string title = random_masks ? "mixed sequence with random masks" : "mixed sequence";

    flag_mix_on = 1'b1;
    for (int index = 0; index < pulses; index++) begin
      begin_case($sformatf("%s, pulse %0d", title, index + 1));
      kind = pick(0, 9);
      value = pick(1, 31);

      // fresh sample, with the pulse inside or after its sequence
      if (kind < 7) begin
        stay_clear(0.5 * US, SAMPLE_SYNC_MIN, SAMPLE_SYNC_MAX);
        if (random_masks) begin
          pick_masks(stim_mask, ret_mask);
          request_masks(value, stim_mask, ret_mask);
        end else begin
          request_sample(value);
        end
        if (kind < 2) #(pick(3, 40) * US + pick(0, 99));
        else #(pick(55, 300) * US + pick(0, 99));
      end
      quiet_flags();
      stay_clear(1.0 * US, SYNC_MIN, SYNC_MAX);
      mixed_pulse(pick(0, 1), pick(0, 5), kind >= 2 && kind < 7);

      // A second pulse from 1 to 30 us after the first one, which meets its rest time,
      // its refresh or neither.
      if (kind >= 8) begin
        #(pick(0, 29) * US + pick(0, 99));
        quiet_flags();
        stay_clear(1.0 * US, SYNC_MIN, SYNC_MAX);
        mixed_pulse(pick(0, 1), 5, 1'b0);
      end

      if (kind < 2 && $realtime < last_request + 55.0 * US) #(last_request + 55.0 * US - $realtime);
      #(pick(15, 60) * US + pick(0, 99));
      expect_case();
    end
    flag_mix_on = 1'b0;
    wait (!comp_snk && !comp_src);
  endtask

  // DIRECTED CASES
  realtime pulse_start, pulse_end, sample_start;

  initial begin
    // power-up with RST_N high, the supply guard holding the reset
    #(EDGE) supply_ok = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
                   stim_on, ret_on, dis, busy_out, error, compliance} === 34'b0,
                  "power-up with RST_N high: every switch open, both loops off, CH preset, READY, masks, DIS, BUSY_OUT, ERROR and COMPLIANCE low 1 ns after the supply guard resets");
    #(1.0 * US) supply_ok = 1'b1;
    #(1.0 * US);
    begin_case("pulse after power-up with RST_N high");
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_case();

    #10 rst_n = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
                   stim_on, ret_on, dis, busy_out, error, compliance} === 34'b0,
                  "reset: every switch open, both loops off, CH preset, READY, masks, DIS, BUSY_OUT, ERROR and COMPLIANCE low 1 ns after RST_N falls");
    #(1.0 * US - 11.0) rst_n = 1'b1;
    #(1.0 * US);

    begin_case("before the first sample");
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_case();

    sample_case("first sample", 5'd31);
    check(ready === 1'b1, "first sample: READY high once the sample sequence has ended");

    // both orders, ENABLE edges off the clock grid
    begin_case("cathodic first");
    #37;
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_case();
    begin_case("anodic first");
    #24;
    pulse(1'b1, PHASE_WIDTH, 20.0 * US);
    expect_case();

    // second phase inside the wait for the other loop
    sample_case("sample at code 17", 5'd17);
    begin_case("gap of 0.5 us");
    pulse(1'b0, PHASE_WIDTH, 0.5 * US);
    expect_case();
    begin_case("gap of 1 us");
    #61;
    pulse(1'b0, PHASE_WIDTH, 1.0 * US);
    expect_case();
    begin_case("gap of 5 us");
    pulse(1'b0, PHASE_WIDTH, 5.0 * US);
    expect_case();
    begin_case("anodic first, gap of 0.5 us");
    #13;
    pulse(1'b1, PHASE_WIDTH, 0.5 * US);
    expect_case();

    // PHASE is taken at the rising ENABLE only
    sample_case("sample at code 9", 5'd9);
    begin_case("PHASE toggled while ENABLE is high");
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(30.0 * US) phase = 1'b1;
    #(20.0 * US) phase = 1'b0;
    #(10.037 * US) phase = 1'b1;
    #(29.963 * US) enable = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(0.5 * US) phase = 1'b0;
    #(89.5 * US) enable = 1'b0;
    #(20.0 * US);
    expect_case();

    // SAMPLE between the phases waits until the pulse is closed
    begin_case("SAMPLE inside an open pulse");
    phase_pulse(1'b0, PHASE_WIDTH);
    request_sample(5'd30);
    #(18.5 * US) phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    check(!trk_open && os_rise.size() == 0, "SAMPLE inside an open pulse: no flying-capacitor cycle yet");
    check(dac_code === 5'd9, "SAMPLE inside an open pulse: the DAC keeps the code of the first phase");
    #(PHASE_WIDTH) enable = 1'b0;
    #(70.0 * US);
    expect_case();

    begin_case("150 us ENABLE");
    pulse(1'b0, 150.0 * US, 20.0 * US);
    expect_case();

    // an opening phase during a sample sequence is refused with its partner
    begin_case("ENABLE 10 us after SAMPLE");
    request_sample(5'd8);
    #(10.0 * US);
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_case();
    begin_case("anodic ENABLE 45 us after SAMPLE");
    request_sample(5'd21);
    #(43.0 * US) pulse(1'b1, 40.0 * US, 20.0 * US);
    #(20.0 * US);
    expect_case();
    begin_case("pulse after the refused one");
    pulse(1'b1, 40.0 * US, 3.0 * US);
    expect_case();

    // sample age, with the closing phase of the second pulse past the limit
    begin_case("sample for the age limit");
    request_sample(5'd31);
    #(56.0 * US);
    expect_case();
    begin_case("pulse 0.5 ms after its sample");
    pulse_at_age(1'b0, 500.0 * US);
    expect_case();
    begin_case("pulse 0.999 ms after its sample, 0.4 ms after the refresh of the last pulse");
    pulse_at_age(1'b1, 999.0 * US);
    expect_case();
    sample_case("second sample for the age limit", 5'd31);
    begin_case("pulse 1.001 ms after its sample, after the age refresh");
    pulse_at_age(1'b0, 1001.0 * US);
    expect_case();

    // A pulse held open past the age limit leaves no room for the age refresh, so the
    // opening phase that meets the refresh after that pulse is refused.
    sample_case("sample before a pulse held open", 5'd31);
    begin_case("pulse held open past the age limit, then an opening phase inside its refresh");
    #(last_request + SAMPLE_END + 300.0 * US - 1.0 * US - $realtime);
    phase_pulse(1'b0, 60.0 * US);
    #(last_request + SAMPLE_END + 1100.0 * US - 1.0 * US - $realtime);
    phase_pulse(1'b1, 60.0 * US);
    #(7.0 * US) phase_pulse(1'b0, 30.0 * US);
    #(1.0 * US) phase_pulse(1'b1, 30.0 * US);
    #(20.0 * US);
    expect_case();
    check(ready === 1'b1, "pulse held open past the age limit: READY high after the refresh that follows it");
    begin_case("pulse after the refresh of an old sample");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    expect_case();

    // HOLD REFRESH
    sample_case("sample before the refresh cases", 5'd23);
    begin_case("refresh on age");
    #(900.0 * US);
    expect_case();
    check(ready === 1'b1, "refresh on age: READY high after the refresh");
    begin_case("opening ENABLE 1 us into the refresh after a pulse");
    phase_burst(1'b0, 60.0 * US, 20.0 * US, 2);
    phase = 1'b1;
    @(posedge trk);
    pulse(1'b0, 60.0 * US, 20.0 * US);
    expect_case();
    begin_case("5 us pulse with 2 us interphase");
    pulse(1'b1, 5.0 * US, 2.0 * US);
    expect_case();
    begin_case("5 us pulse with 2 us interphase 1.5 us into the refresh after a pulse");
    phase_burst(1'b0, 60.0 * US, 20.0 * US, 2);
    phase = 1'b1;
    @(posedge trk);
    #(1.5 * US) enable = 1'b1;
    #(5.0 * US) enable = 1'b0;
    #(1.0 * US) phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(5.0 * US) enable = 1'b0;
    #(20.0 * US);
    expect_case();
    // The next pulse 0.5 us after a closing ENABLE falls waits for the rest time.
    begin_case("closing ENABLE while its opening phase waits for the rest time");
    phase_pulse(1'b0, 40.0 * US);
    #(1.0 * US) phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    #(40.0 * US) enable = 1'b0;
    #(0.25 * US) phase = 1'b0;
    #(0.25 * US) enable = 1'b1;
    #(2.0 * US) enable = 1'b0;
    #(0.5 * US) phase = 1'b1;
    #(0.5 * US) enable = 1'b1;
    #(2.0 * US) enable = 1'b0;
    #(20.0 * US);
    expect_case();
    begin_case("SAMPLE while a phase waits for the rest time");
    phase_pulse(1'b1, 40.0 * US);
    #(1.0 * US) phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(40.0 * US) enable = 1'b0;
    #(0.25 * US) phase = 1'b1;
    #(0.25 * US) enable = 1'b1;
    code = 5'd11;
    #(1.0 * US) sample = 1'b1;
    last_request = $realtime;
    #(1.0 * US) sample = 1'b0;
    #(18.0 * US) enable = 1'b0;
    #(0.5 * US) phase = 1'b0;
    #(0.5 * US) enable = 1'b1;
    #(20.0 * US) enable = 1'b0;
    #(80.0 * US);
    expect_case();
    begin_case("30 us pulse with 10 us interphase 1 us after a SAMPLE");
    request_sample(5'd19);
    pulse(1'b0, 30.0 * US, 10.0 * US);
    #(40.0 * US);
    expect_case();

    // CODE taken two clocks after SAMPLE is seen, at three clock phases
    code_change_case("CODE changed with SAMPLE", 5'd15, 5'd16, 5.013 * US, 0.0);
    code_change_case("CODE changed 47 ns after SAMPLE", 5'd15, 5'd16, 5.0 * US, 47.0);
    code_change_case("CODE changed 88 ns after SAMPLE", 5'd16, 5'd15, 5.053 * US, 88.0);

    // reset inside a phase, then refusal until a new sample
    sample_case("sample before the reset", 5'd27);
    begin_case("reset inside a phase");
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(30.0 * US) rst_n = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
                   stim_on, ret_on, dis, busy_out, error, compliance} === 34'b0,
                  "reset inside a phase: every switch open, both loops off, READY, masks, DIS, BUSY_OUT, ERROR and COMPLIANCE low 1 ns after RST_N falls");
    #(0.5 * US) enable = 1'b0;
    #(0.5 * US) rst_n = 1'b1;
    #(1.0 * US);
    expect_case();
    begin_case("pulse after reset without a new sample");
    pulse(1'b1, PHASE_WIDTH, 20.0 * US);
    expect_case();
    sample_case("first sample after reset", 5'd20);
    begin_case("pulse after the sample that follows reset");
    pulse(1'b0, 60.0 * US, 2.0 * US);
    expect_case();

    mixed_sequence(24, 1'b0);

`ifdef RTL_COUNTERS
    // Counters forced beyond their limits, as a power-up could leave them, must still end
    // their sequence on the next clocks. The gates have no such names, so this is RTL only.
    sample_case("sample before the counter cases", 5'd31);
    begin_case("contact timer beyond the 100 us cut");
    model_on = 1'b0;
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(20.0 * US);
    @(negedge clk) force dut.active_timer = 11'd1500;
    @(negedge clk) release dut.active_timer;
    #(3 * CLOCK);
    check(sc === 1'b0 && sa === 1'b0, $sformatf("%s: contact still closed three clocks after the timer passed its limit", case_name));
    #(1.0 * US) enable = 1'b0;
    #(20.0 * US);
    resync();
    begin_case("sample step beyond its last step");
    model_on = 1'b0;
    request_sample(5'd12);
    #(10.0 * US);
    @(negedge clk) force dut.sample_step = 10'd900;
    @(negedge clk) release dut.sample_step;
    #(3 * CLOCK);
    check(trk === 1'b0, $sformatf("%s: sink hold still tracking three clocks after the step passed its last", case_name));
    #(20.0 * US);
    begin_case("sample age beyond both of its limits");
    @(negedge clk) force dut.sample_age = 14'd12000;
    @(negedge clk) release dut.sample_age;
    #(3 * CLOCK);
    check(trk === 1'b1 && ready === 1'b0,
          $sformatf("%s: no refresh under way three clocks after the age passed 0.8 ms, or READY high", case_name));
    #(20.0 * US);
    resync();
    sample_case("sample before the discharge counter case", 5'd31);
    begin_case("discharge count beyond its limit");
    model_on = 1'b0;
    pulse(1'b0, 60.0 * US, 20.0 * US);
    check(dis === 1'b1, $sformatf("%s: no discharge window after the pulse", case_name));
    @(negedge clk) force dut.discharge_count = 13'd8000;
    @(negedge clk) release dut.discharge_count;
    #(3 * CLOCK);
    check(dis === 1'b0 && stim_on === STIM_DEFAULT && ret_on === RET_DEFAULT,
          $sformatf("%s: DIS still high or the discharge set still shown three clocks after the count passed its limit",
                    case_name));
    #(20.0 * US);
    resync();
`endif

    // next pulse less than 6 us after the closing ENABLE falls
    sample_case("sample before back-to-back pulses", 5'd31);
    begin_case("opening phase 1 us after a closing phase");
    phase_train(1'b0, 60.0 * US, 1.0 * US, 4);
    #(20.0 * US);
    expect_case();
    resync();

    sample_case("sample before a repeated anodic phase", 5'd31);
    begin_case("anodic phase 1 us after a closing anodic phase, then SAMPLE and the partner");
    phase_pulse(1'b0, 60.0 * US);
    #(0.5 * US) phase = 1'b1;
    #(0.5 * US) enable = 1'b1;
    #(60.0 * US) enable = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(20.0 * US) enable = 1'b0;
    #(1.0 * US) request_sample(5'd12);
    #(10.0 * US) phase_pulse(1'b0, 20.0 * US);
    #(80.0 * US);
    expect_case();
    resync();

    // SAMPLE and ENABLE on the same clock have no order, so either one may win, but not both
    sample_case("sample before SAMPLE and ENABLE together", 5'd31);
    begin_case("SAMPLE and ENABLE together");
    model_on = 1'b0;
    code = 5'd12;
    phase = 1'b0;
    #(1.037 * US) sample = 1'b1;
    enable = 1'b1;
    #(1.0 * US) sample = 1'b0;
    #(59.0 * US) enable = 1'b0;
    #(0.5 * US) phase = 1'b1;
    #(0.5 * US) enable = 1'b1;
    #(60.0 * US) enable = 1'b0;
    #(80.0 * US);
    check(op_polarity.size() == 0 || op_polarity.size() == 2,
          $sformatf("%s: %0d phases reached the contact, both or neither expected", case_name, op_polarity.size()));
    check(os_rise.size() == 1, $sformatf("%s: %0d sample sequences ran, one expected", case_name, os_rise.size()));
    pulse_start = 0.0;
    pulse_end = 0.0;
    sample_start = -1.0 * MS;
    if (op_polarity.size() > 0) begin
      pulse_start = op_loop_rise[0];
      pulse_end = op_loop_fall[op_loop_fall.size() - 1];
    end
    if (os_rise.size() > 0) sample_start = os_rise[0];
    check(sample_start > pulse_end || sample_start + SAMPLE_LENGTH < pulse_start,
          $sformatf("%s: sample sequence from %0.3f us inside the pulse from %0.3f to %0.3f us",
                    case_name, sample_start / US, pulse_start / US, pulse_end / US));
    resync();

    // CONTACT MASKS AND DISCHARGE
    sample_masks_case("sample on E1 and E2 with E3, E4 and the case as returns", 5'd13, 8'h06, 9'h118);
    begin_case("discharge after a cathodic-first pulse, the case in RET");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    check(dis === 1'b1 && stim_on === 8'h00 && ret_on === 9'h11e,
          $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h 20 us after the pulse, 1, 00 and 11e expected",
                    case_name, dis, stim_on, ret_on));
    #(DISCHARGE_LENGTH);
    check(dis === 1'b0 && stim_on === 8'h06 && ret_on === 9'h118,
          $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h after the window, 0, 06 and 118 expected",
                    case_name, dis, stim_on, ret_on));
    expect_case();

    sample_masks_case("sample on E5 with E6 and E7 as returns", 5'd13, 8'h20, 9'h0c0);
    begin_case("discharge after an anodic-first pulse, the case not in RET");
    pulse(1'b1, 60.0 * US, 20.0 * US);
    check(dis === 1'b1 && stim_on === 8'h00 && ret_on === 9'h0e0,
          $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h 20 us after the pulse, 1, 00 and 0e0 expected",
                    case_name, dis, stim_on, ret_on));
    #(DISCHARGE_LENGTH);
    expect_case();

    // The opening phase ends the window at once, before its loop is enabled.
    begin_case("opening phase 100 us into the discharge window");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    #(79.0 * US) phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    #(SYNC_MAX) check(dis === 1'b0, $sformatf("%s: DIS still high six clocks after the opening ENABLE", case_name));
    wait (en_src === 1'b1);
    check(!od_open && loop_rise_time[1] - od_last_fall >= 2 * CLOCK - EDGE && stim_on === 8'h20 && ret_on === 9'h0c0,
          $sformatf("%s: source loop enabled %0.3f us after DIS fell with STIM_ON %02h and RET_ON %03h, two clocks, 20 and 0c0 expected",
                    case_name, (loop_rise_time[1] - od_last_fall) / US, stim_on, ret_on));
    #(59.0 * US) enable = 1'b0;
    #(10.0 * US) phase = 1'b0;
    #(10.0 * US) enable = 1'b1;
    #(60.0 * US) enable = 1'b0;
    #(20.0 * US + DISCHARGE_LENGTH);
    expect_case();

    sample_masks_case("sample on E2 with E3 as return", 5'd13, 8'h04, 9'h008);
    begin_case("SAMPLE with new masks inside the discharge window");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    request_masks(5'd21, 8'h10, 9'h120);
    #(56.0 * US);
    check(dis === 1'b1 && stim_on === 8'h00 && ret_on === 9'h00c && dac_code === 5'd21,
          $sformatf("%s: DIS %b, STIM_ON %02h, RET_ON %03h and DAC code %0d after the sample, 1, 00, 00c and 21 expected",
                    case_name, dis, stim_on, ret_on, dac_code));
    #(DISCHARGE_LENGTH - 56.0 * US);
    check(dis === 1'b0 && stim_on === 8'h10 && ret_on === 9'h120,
          $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h after the window, 0, 10 and 120 expected",
                    case_name, dis, stim_on, ret_on));
    expect_case();

    // BUSY_IN drops DIS without a clock, and the window runs on.
    begin_case("BUSY_IN inside the discharge window");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    #(100.0 * US) busy_in = 1'b1;
    #(EDGE) check(dis === 1'b0 && stim_on === 8'h00 && ret_on === 9'h130,
                  $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h 1 ns after BUSY_IN rises, 0, 00 and 130 expected",
                            case_name, dis, stim_on, ret_on));
    #(50.0 * US) busy_in = 1'b0;
    #(EDGE) check(dis === 1'b1, $sformatf("%s: DIS not back 1 ns after BUSY_IN falls inside the window", case_name));
    #(DISCHARGE_LENGTH);
    expect_case();
    begin_case("BUSY_IN over the end of the discharge window");
    pulse(1'b1, 60.0 * US, 20.0 * US);
    #(450.0 * US) busy_in = 1'b1;
    #(EDGE) check(dis === 1'b0, $sformatf("%s: DIS still high 1 ns after BUSY_IN rises", case_name));
    #(100.0 * US) busy_in = 1'b0;
    #(EDGE) check(dis === 1'b0 && stim_on === 8'h10 && ret_on === 9'h120,
                  $sformatf("%s: DIS %b, STIM_ON %02h and RET_ON %03h after BUSY_IN falls past the window, 0, 10 and 120 expected",
                            case_name, dis, stim_on, ret_on));
    expect_case();

    begin_case("BUSY_OUT with the loop enables");
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(2.0 * US) check(busy_out === 1'b1 && en_snk === 1'b1,
                      $sformatf("%s: BUSY_OUT %b and EN_SNK %b in the dump, 1 and 1 expected", case_name, busy_out, en_snk));
    #(58.0 * US) enable = 1'b0;
    #(1.0 * US) phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    #(60.0 * US) enable = 1'b0;
    #(20.0 * US) check(busy_out === 1'b0 && dis === 1'b1,
                       $sformatf("%s: BUSY_OUT %b and DIS %b after the pulse, 0 and 1 expected", case_name, busy_out, dis));
    wait_discharge();
    expect_case();

    // REFUSED MASKS
    refusal_case("SAMPLE with an empty STIM", 5'd7, 8'h00, 9'h118);
    refusal_case("SAMPLE with an empty RET", 5'd7, 8'h06, 9'h000);
    refusal_case("SAMPLE with E2 in both STIM and RET", 5'd7, 8'h06, 9'h104);
    begin_case("accepted SAMPLE after the refused ones");
    request_masks(5'd9, 8'h80, 9'h001);
    #(56.0 * US);
    check(error === 1'b0 && ready === 1'b1 && dac_code === 5'd9 && stim_on === 8'h80 && ret_on === 9'h001,
          $sformatf("%s: ERROR %b, READY %b, DAC code %0d, STIM_ON %02h and RET_ON %03h, 0, 1, 9, 80 and 001 expected",
                    case_name, error, ready, dac_code, stim_on, ret_on));
    expect_case();
    begin_case("pulse after the accepted SAMPLE");
    pulse(1'b1, 60.0 * US, 20.0 * US);
    check(op_polarity.size() == 2 && dis === 1'b1 && ret_on === 9'h081,
          $sformatf("%s: %0d phases on the contact, DIS %b and RET_ON %03h, 2, 1 and 081 expected",
                    case_name, op_polarity.size(), dis, ret_on));
    wait_idle();
    expect_case();

    begin_case("reset inside the discharge window");
    #10 rst_n = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc, ready,
                   stim_on, ret_on, dis, busy_out, error, compliance} === 34'b0,
                  "reset inside the discharge window: every output low 1 ns after RST_N falls");
    #(1.0 * US - 11.0) rst_n = 1'b1;
    #(1.0 * US);
    expect_case();
    begin_case("ENABLE before the first accepted SAMPLE");
    quiet_seen = '0;
    pulse(1'b0, 60.0 * US, 20.0 * US);
    check(error === 1'b0 && quiet_seen === 9'b0 && {stim_on, ret_on, dac_code} === 22'b0,
          $sformatf("%s: ERROR %b, STIM_ON %02h, RET_ON %03h, DAC code %0d and %b of %s closed; 0, 00, 000, 0 and none expected",
                    case_name, error, stim_on, ret_on, dac_code, quiet_seen, QUIET_NAMES));
    expect_case();
    refusal_case("SAMPLE with E0 in both STIM and RET after reset", 5'd5, 8'h01, 9'h101);
    sample_case("sample with the default masks after the refusal", 5'd31);
    begin_case("pulse after the sample with the default masks");
    pulse(1'b0, 60.0 * US, 20.0 * US);
    expect_case();

    // COMPLIANCE
    // Flags are placed against the observed steer. Those in the dump, in the blanking, from the
    // other detector or after the steer leave COMPLIANCE low.
    begin_case("sink flags in the dump, the blanking and the refresh, source flag in a cathodic phase");
    fork
      pulse(1'b0, 60.0 * US, 20.0 * US);
      begin
        @(posedge dc) #(1.0 * US) comp_snk = 1'b1;
        #(3.0 * US) comp_snk = 1'b0;
        @(posedge sc) #(30.0) comp_snk = 1'b1;
        #(40.0) comp_snk = 1'b0;
        #(0.4 * US) comp_snk = 1'b1;
        #(1.0 * US) comp_snk = 1'b0;
        #(8.0 * US) comp_src = 1'b1;
        #(30.0 * US) comp_src = 1'b0;
        @(negedge sc) #(20.0) comp_snk = 1'b1;
        #(60.0) comp_snk = 1'b0;
        @(posedge trk) #(1.0 * US) {comp_src, comp_snk} = 2'b11;
        #(5.0 * US) {comp_src, comp_snk} = 2'b00;
      end
    join
    check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high after the pulse", case_name));
    expect_case();

    begin_case("sink flag in an anodic phase");
    fork
      pulse(1'b1, 60.0 * US, 20.0 * US);
      begin
        @(posedge sa) #(5.0 * US) comp_snk = 1'b1;
        #(40.0 * US) comp_snk = 1'b0;
      end
    join
    check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high after the pulse", case_name));
    expect_case();

    begin_case("sink flag 10 us into a cathodic phase");
    fork
      pulse(1'b0, 60.0 * US, 20.0 * US);
      begin
        @(posedge sc) #(10.0 * US) comp_snk = 1'b1;
        #(1.0 * US) check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low 1 us after the flag", case_name));
        #(2.0 * US) comp_snk = 1'b0;
        @(posedge sa) check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low as the closing phase starts", case_name));
      end
    join
    check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low after the closing phase", case_name));
    expect_case();
    begin_case("COMPLIANCE through the refresh, the discharge and idle");
    wait_discharge();
    #(100.0 * US);
    check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low after the discharge", case_name));
    expect_case();

    // refused opening phases leave it set
    begin_case("opening ENABLE 10 us into a sample sequence with COMPLIANCE set");
    request_sample(5'd25);
    #(10.0 * US);
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    check(compliance === 1'b1 && op_polarity.size() == 0,
          $sformatf("%s: COMPLIANCE %b and %0d phases on the contact, 1 and none expected", case_name, compliance,
                    op_polarity.size()));
    expect_case();
    refusal_case("SAMPLE with an empty RET and COMPLIANCE set", 5'd25, 8'h01, 9'h000);
    check(compliance === 1'b1, "SAMPLE with an empty RET and COMPLIANCE set: COMPLIANCE cleared by a refused phase");
    sample_case("sample after the refusal with COMPLIANCE set", 5'd31);
    check(compliance === 1'b1, "sample after the refusal with COMPLIANCE set: COMPLIANCE cleared by the sample");

    begin_case("accepted opening phase with COMPLIANCE set");
    phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    #(1.0 * US) check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high 1 us after the opening ENABLE", case_name));
    #(59.0 * US) enable = 1'b0;
    #(10.0 * US) phase = 1'b0;
    #(10.0 * US) enable = 1'b1;
    #(60.0 * US) enable = 1'b0;
    #(20.0 * US);
    expect_case();

    // A flag raised in the blanking counts from the end of the blanking.
    begin_case("source flag from the blanking into an anodic phase");
    fork
      pulse(1'b1, 60.0 * US, 20.0 * US);
      begin
        @(posedge sa) #(1.0 * US) comp_src = 1'b1;
        #(0.9 * US) check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high inside the blanking", case_name));
        #(0.8 * US) check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low 0.7 us after the blanking", case_name));
        #(2.3 * US) comp_src = 1'b0;
      end
    join
    expect_case();

    // The flag of a closing phase that is still on the contact wins over the opening phase
    // accepted behind it, so COMPLIANCE stays set through the next pulse.
    begin_case("source flag over the opening ENABLE of the next pulse");
    fork
      begin
        phase_burst(1'b0, 60.0 * US, 20.0 * US, 2);
        #(0.5 * US) phase = 1'b0;
        #(0.5 * US) enable = 1'b1;
        #(60.0 * US) enable = 1'b0;
        #(10.0 * US) phase = 1'b1;
        #(10.0 * US) enable = 1'b1;
        #(60.0 * US) enable = 1'b0;
        #(20.0 * US);
      end
      begin
        @(posedge sc);
        @(posedge sa) #(10.0 * US) comp_src = 1'b1;
        @(negedge sa) #(1.0 * US) comp_src = 1'b0;
      end
    join
    check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low after the second pulse", case_name));
    expect_case();

    // reset clears it
    begin_case("RST_N with COMPLIANCE set");
    #10 rst_n = 1'b0;
    #(EDGE) check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high 1 ns after RST_N falls", case_name));
    #(1.0 * US - 11.0) rst_n = 1'b1;
    #(1.0 * US);
    expect_case();
    sample_case("sample after RST_N", 5'd31);
    begin_case("sink flag 5 us into a cathodic phase after RST_N");
    fork
      pulse(1'b0, 60.0 * US, 20.0 * US);
      begin
        @(posedge sc) #(5.0 * US) comp_snk = 1'b1;
        #(1.0 * US) comp_snk = 1'b0;
      end
    join
    expect_case();
    begin_case("SUPPLY_OK with COMPLIANCE set");
    check(compliance === 1'b1, $sformatf("%s: COMPLIANCE low before the supply guard resets", case_name));
    #10 supply_ok = 1'b0;
    #(EDGE) check(compliance === 1'b0, $sformatf("%s: COMPLIANCE high 1 ns after SUPPLY_OK falls", case_name));
    #(1.0 * US - 11.0) supply_ok = 1'b1;
    #(1.0 * US);
    expect_case();
    sample_case("sample after SUPPLY_OK", 5'd31);

    mixed_sequence(24, 1'b1);

    // WHOLE RUN
    for (int monitor = 0; monitor < MONITORS; monitor++)
      check(monitor_clocks[monitor] == 0,
            $sformatf("%s on %0d clocks, first at %0.3f us",
                      monitor_name(monitor), monitor_clocks[monitor], monitor_first[monitor] / US));
    check(stray_cycles == 0, $sformatf("%0d phi pulses outside a sample sequence", stray_cycles));

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
