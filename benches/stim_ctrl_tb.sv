// Self-checking testbench of the sequencer against a model of its operating rules.
`timescale 1ns / 1ps

module stim_ctrl_tb;

  localparam realtime CLOCK = 100.0;
  localparam realtime US = 1000.0;
  localparam realtime MS = 1000.0 * US;
  localparam realtime EDGE = 1.0;  // tolerance of a registered edge

  // OPERATING RULES
  localparam int CYCLES = 16;
  localparam realtime PHI1_WIDTH = 2.0 * US;
  localparam realtime PHI2_WIDTH = 1.0 * US;
  localparam realtime TRACK_TAIL = 2.0 * US;
  localparam realtime SAMPLE_LENGTH = (CYCLES - 1) * (PHI1_WIDTH + PHI2_WIDTH + 2 * CLOCK)
                                      + PHI1_WIDTH + TRACK_TAIL;
  localparam realtime LATENCY = 5.0 * US;
  localparam realtime RESUME = 6.0 * US;
  localparam realtime WIDTH_LIMIT = 100.0 * US;
  localparam realtime AGE_LIMIT = 1.0 * MS;

  // An asynchronous edge passes two flip-flops and an edge detector before it acts, so the
  // model allows two to six clocks for it. Stimulus within GUARD of a decision fails unjudged.
  localparam realtime SYNC_MIN = 2 * CLOCK;
  localparam realtime SYNC_MAX = 6 * CLOCK;
  localparam realtime LEAD_MAX = 2 * CLOCK;  // trk ahead of the first phi1
  localparam realtime GUARD = 4 * CLOCK;

  localparam realtime PHASE_WIDTH = 90.0 * US;
  localparam realtime SAMPLE_END = 0.35 * US + SAMPLE_LENGTH + CLOCK;  // SAMPLE to the hold opening, nominal

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] code = 5'd31;
  logic sample = 1'b0;
  logic phase = 1'b0;
  logic enable = 1'b0;
  wire [4:0] dac_code;
  wire trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc;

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

  // expected phases and sample sequences
  bit ep_polarity[$], ep_waited[$], ep_reset[$];
  realtime ep_rise[$], ep_fall[$], ep_start_low[$], ep_start_high[$], ep_width[$];
  logic [4:0] ep_code[$];
  realtime es_start_low[$], es_start_high[$];
  logic [4:0] es_code[$];

  // pulse and refusal state
  bit m_pulse_open, m_open_polarity;
  bit m_drop, m_drop_polarity;

  // phase whose ENABLE is high
  bit m_active, m_active_polarity, m_active_closing, m_active_waited;
  realtime m_active_rise, m_active_low, m_active_high;
  logic [4:0] m_active_code;

  // contact end of the last phase, and loop off of the last closing phase
  bit m_any_phase;
  realtime m_end_low, m_end_high;
  bit m_closing_high, m_close_known;
  realtime m_close_low, m_close_high;

  // sample sequences
  bit m_request_waiting;
  realtime m_request_time;
  logic [4:0] m_request_code;
  bit m_sample_known, m_started;
  realtime m_sample_low, m_sample_high, m_first_low, m_first_high;
  logic [4:0] m_code;

  realtime m_last_enable = -1.0 * MS;
  realtime m_last_sample = -1.0 * MS;
  realtime m_last_code = -1.0 * MS;
  realtime m_last_release = -1.0 * MS;

  // Stimulus the rules leave undefined fails, so that no case passes unjudged.
  task automatic model_fault(input string what);
    check(1'b0, $sformatf("%s: stimulus the model cannot judge, %s", case_name, what));
  endtask

  function automatic realtime sample_end_low();
    return m_sample_low + SAMPLE_LENGTH;
  endfunction

  function automatic realtime sample_end_high();
    return m_sample_high + SAMPLE_LENGTH + LEAD_MAX;
  endfunction

  task automatic schedule_sample(input realtime low, input realtime high, input logic [4:0] value);
    if (!m_started) begin
      m_started = 1'b1;
      m_first_low = low;
      m_first_high = high;
    end
    m_sample_known = 1'b1;
    m_sample_low = low;
    m_sample_high = high;
    m_code = value;
    es_start_low.push_back(low);
    es_start_high.push_back(high);
    es_code.push_back(value);
  endtask

  // 1 served, 0 refused, -1 too near the end of a sample or its age limit
  function automatic int opening_verdict(input realtime now);
    if (m_request_waiting || !m_sample_known) return 0;
    if (now < sample_end_low() - GUARD) return 0;
    if (now < sample_end_high() + GUARD) return -1;
    if (now - sample_end_low() < AGE_LIMIT - GUARD) return 1;
    if (now - sample_end_high() > AGE_LIMIT + GUARD) return 0;
    return -1;
  endfunction

  task automatic model_sample_request(input realtime now);
    if (now - m_last_release < GUARD) model_fault("SAMPLE right after reset");
    if (now - m_last_enable < GUARD) model_fault("SAMPLE right after an ENABLE rise");
    if (now - m_last_code < GUARD) model_fault("SAMPLE right after a CODE change");
    m_last_sample = now;
    if (m_request_waiting || (m_sample_known && now < sample_end_high() + GUARD))
      model_fault("SAMPLE while a sample sequence runs or waits");
    else if (m_pulse_open || m_closing_high) begin
      m_request_waiting = 1'b1;
      m_request_time = now;
      m_request_code = code;
    end else if (m_close_known)
      schedule_sample(later(now + SYNC_MIN, m_close_low - CLOCK),
                      later(now + SYNC_MAX, m_close_high + 2 * CLOCK), code);
    else
      schedule_sample(now + SYNC_MIN, now + SYNC_MAX, code);
  endtask

  task automatic model_enable_rise(input realtime now);
    bit polarity = phase;
    bit served = 1'b0;
    bit closing = 1'b0;
    int verdict;
    realtime low, high;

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
      verdict = opening_verdict(now);
      if (verdict < 0) model_fault("opening ENABLE at the end of a sample sequence or at its age limit");
      served = verdict > 0;
      if (served) begin
        m_pulse_open = 1'b1;
        m_open_polarity = polarity;
      end else begin
        m_drop = 1'b1;
        m_drop_polarity = polarity;
      end
    end

    // Contact start. The wait runs from the end of the last contact, which is the last fall
    // plus the latency, so a phase cut at the width limit does not hold up the next one.
    if (served) begin
      low = now + LATENCY + SYNC_MIN;
      high = now + LATENCY + SYNC_MAX;
      m_active_waited = 1'b0;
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
        if (m_request_waiting) begin
          m_request_waiting = 1'b0;
          schedule_sample(later(m_request_time + SYNC_MIN, m_close_low - CLOCK),
                          later(m_request_time + SYNC_MAX, m_close_high + 2 * CLOCK), m_request_code);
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
      if (m_sample_known && now > m_sample_low - GUARD && now < sample_end_high() + GUARD)
        model_fault("reset inside a sample sequence");
    end
    m_pulse_open = 1'b0;
    m_drop = 1'b0;
    m_active = 1'b0;
    m_any_phase = 1'b0;
    m_closing_high = 1'b0;
    m_close_known = 1'b0;
    m_request_waiting = 1'b0;
    m_sample_known = 1'b0;
    m_started = 1'b0;
  endtask

  always @(posedge sample) if (model_on && rst_n === 1'b1) model_sample_request($realtime);
  always @(posedge enable) if (model_on && rst_n === 1'b1) model_enable_rise($realtime);
  always @(negedge enable) if (model_on && rst_n === 1'b1) model_enable_fall($realtime);
  always @(negedge rst_n) if (rst_n === 1'b0) model_reset($realtime);
  always @(posedge rst_n) m_last_release = $realtime;

  always @(code) begin
    if (model_on && (m_request_waiting || (m_sample_known && $realtime < m_sample_high + CLOCK)))
      model_fault("CODE changed before its sample sequence started");
    m_last_code = $realtime;
  end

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

  for (genvar side = 0; side < 2; side++) begin : side_monitor
    always @(posedge loop_on[side]) begin
      if (loop_on[side] === 1'b1) begin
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
        op_reset.push_back(rst_n === 1'b0);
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
  realtime os_rise[$];
  logic [4:0] os_code[$];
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
      check_sample_shape($realtime);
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

  // first cycle whose interval is off its target, -1 if none
  function automatic int first_off(input int kind, input realtime target);
    for (int index = 0; index < (kind == 3 ? CYCLES - 1 : CYCLES); index++)
      if (!near(interval(kind, index), target, EDGE)) return index;
    return -1;
  endfunction

  function automatic string interval_text(input int kind, input int index);
    realtime value = interval(kind, index);
    if (value < 0.0) return "missing";
    return $sformatf("%0.3f us", value / US);
  endfunction

  task automatic check_sample_shape(input realtime fall);
    string name = $sformatf("%s, sample sequence from %0.3f us", case_name, trk_rise_time / US);
    int last = phi1_falls.size() - 1;
    int bad;

    os_rise.push_back(trk_rise_time);
    os_code.push_back(trk_code);

    check(phi1_rises.size() == CYCLES && phi1_falls.size() == CYCLES
          && phi2_rises.size() == CYCLES && phi2_falls.size() == CYCLES,
          $sformatf("%s: %0d phi1 and %0d phi2 pulses, %0d of each expected",
                    name, phi1_rises.size(), phi2_rises.size(), CYCLES));
    bad = first_off(0, PHI1_WIDTH);
    check(bad < 0, $sformatf("%s: phi1 of cycle %0d lasts %s, 2 us expected",
                             name, bad + 1, interval_text(0, bad)));
    bad = first_off(1, PHI2_WIDTH);
    check(bad < 0, $sformatf("%s: phi2 of cycle %0d lasts %s, 1 us expected",
                             name, bad + 1, interval_text(1, bad)));
    bad = first_off(2, CLOCK);
    check(bad < 0, $sformatf("%s: phi1 to phi2 gap of cycle %0d is %s, one clock expected",
                             name, bad + 1, interval_text(2, bad)));
    bad = first_off(3, CLOCK);
    check(bad < 0, $sformatf("%s: phi2 to phi1 gap after cycle %0d is %s, one clock expected",
                             name, bad + 1, interval_text(3, bad)));
    check(phi1_rises.size() > 0 && phi1_rises[0] >= trk_rise_time && phi1_rises[0] - trk_rise_time <= LEAD_MAX,
          $sformatf("%s: first phi1 %0.3f us after the sink hold starts to track, at most two clocks expected",
                    name, phi1_rises.size() > 0 ? (phi1_rises[0] - trk_rise_time) / US : -1.0));
    check(last >= 0 && near(fall - phi1_falls[last], TRACK_TAIL, EDGE),
          $sformatf("%s: sink hold opens %0.3f us after the last phi1, 2 us expected",
                    name, last >= 0 ? (fall - phi1_falls[last]) / US : -1.0));
    check(dac_code === trk_code,
          $sformatf("%s: DAC code moved from %0d to %0d during the sequence", name, trk_code, dac_code));
  endtask

  // CLOCKED MONITORS
  // Outputs are registered, so they are sampled at the falling clock edge.
  localparam int MONITORS = 14;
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
      default: return "output not at 0 during reset";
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

    if (rst_n === 1'b0) return_armed = 1'b0;
    else if (sc || sa) return_armed = 1'b1;
    if ((sc && !(srh && !srl)) || (sa && !(srl && !srh)) || (return_armed && (srh ^ srl) !== 1'b1)) flag(9);

    if (trk && (en_snk || en_src)) flag(10);

    if (model_on && rst_n === 1'b1) begin
      if ((!m_started || $realtime < m_first_low) && pre_n !== 1'b0) flag(11);
      if (m_started && $realtime > m_first_high + CLOCK && pre_n !== 1'b1) flag(11);
    end

    if (rst_n === 1'b1) begin
      if (dac_step_open && trk !== 1'b1) flag(12);
      dac_step_open = 1'b0;
      if (dac_code !== dac_last) begin
        if (trk) flag(12);
        else dac_step_open = 1'b1;
      end
    end
    dac_last = dac_code;

    if (rst_n === 1'b0 && {trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc} !== 12'b0) flag(13);
  end

  // RESET STATE
  // Unknown outputs are counted per output at every clock edge once reset has first been applied.
  bit reset_applied = 1'b0;

  task automatic count_unknown();
    if (^{dac_code, trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc} === 1'bx)
      unknown_outputs += int'($isunknown(dac_code)) + int'($isunknown(trk)) + int'($isunknown(phi1))
                         + int'($isunknown(phi2)) + int'($isunknown(pre_n)) + int'($isunknown(en_snk))
                         + int'($isunknown(en_src)) + int'($isunknown(sa)) + int'($isunknown(sc))
                         + int'($isunknown(srh)) + int'($isunknown(srl)) + int'($isunknown(da))
                         + int'($isunknown(dc));
  endtask

  always @(negedge rst_n) begin
    reset_applied = 1'b1;
    #(EDGE) count_unknown();
  end
  always @(negedge clk) if (reset_applied) count_unknown();
  always @(posedge clk) if (reset_applied) begin
    #(EDGE);
    count_unknown();
  end

  // MODEL AGAINST DUT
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
    os_code.delete();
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

  task automatic expect_case();
    int phases = op_polarity.size() < ep_polarity.size() ? op_polarity.size() : ep_polarity.size();
    int samples = os_rise.size() < es_start_low.size() ? os_rise.size() : es_start_low.size();
    int count;
    realtime observed, expected;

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
          $sformatf("%s: %0d sample sequences ran, the model expects %0d",
                    case_name, os_rise.size(), es_start_low.size()));
    for (int index = 0; index < samples; index++) begin
      check(os_rise[index] >= es_start_low[index] && os_rise[index] <= es_start_high[index],
            $sformatf("%s, sample %0d: sink hold tracks from %0.3f us, the model expects %0.3f to %0.3f us",
                      case_name, index + 1, os_rise[index] / US, es_start_low[index] / US, es_start_high[index] / US));
      check(os_code[index] === es_code[index],
            $sformatf("%s, sample %0d: DAC code %0d, CODE was %0d", case_name, index + 1, os_code[index], es_code[index]));
    end

    check({trk, en_snk, en_src} === 3'b0 && !m_active && !m_request_waiting,
          $sformatf("%s: a sequence is still running when the case ends", case_name));
    clear_records();
  endtask

  // STIMULUS
  realtime last_request = -1.0 * MS;

  task automatic request_sample(input logic [4:0] value);
    code = value;
    #(0.5 * US) sample = 1'b1;
    last_request = $realtime;
    #(1.0 * US) sample = 1'b0;
  endtask

  task automatic phase_pulse(input logic polarity, input realtime width);
    phase = polarity;
    #(1.0 * US) enable = 1'b1;
    #(width) enable = 1'b0;
  endtask

  // ENABLEs of alternating polarity, PHASE changed halfway through each gap
  task automatic phase_train(input logic first, input realtime width, input realtime gap, input int count);
    phase_pulse(first, width);
    for (int index = 1; index < count; index++) begin
      #(gap / 2) phase = first ^ index[0];
      #(gap / 2) enable = 1'b1;
      #(width) enable = 1'b0;
    end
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

  task automatic sample_case(input string name, input logic [4:0] value);
    begin_case(name);
    request_sample(value);
    #(56.0 * US);
    expect_case();
  endtask

  // Reset realigns the model with the sequencer after a case in which they part.
  task automatic resync();
    #(0.37 * US) rst_n = 1'b0;
    #(1.0 * US) rst_n = 1'b1;
    model_on = 1'b1;
    clear_records();
    #(1.0 * US);
  endtask

  // MIXED SEQUENCE
  int mix_seed = 20261;

  function automatic int pick(input int low, input int high);
    return low + int'({$random(mix_seed)} % (high - low + 1));
  endfunction

  task automatic mixed_sequence(input int pulses);
    int kind, action;
    logic first;
    logic [4:0] value;
    realtime width, second, gap, age, sample_end;

    sample_end = last_request + SAMPLE_END;
    for (int index = 0; index < pulses; index++) begin
      begin_case($sformatf("mixed sequence, pulse %0d", index + 1));
      kind = pick(0, 9);
      first = pick(0, 1);
      width = pick(2, 130) * US + pick(0, 99);
      second = pick(0, 1) ? width : pick(2, 130) * US + pick(0, 99);
      gap = pick(5, 100) * 0.1 * US + pick(0, 99);
      action = pick(0, 5);
      value = pick(1, 31);

      // fresh sample, with the pulse inside or after its sequence
      if (kind < 7) begin
        request_sample(value);
        sample_end = last_request + SAMPLE_END;
        if (kind < 2) #(pick(3, 40) * US + pick(0, 99));
        else #(pick(55, 300) * US + pick(0, 99));
      end
      age = $realtime + 1.0 * US - sample_end;
      if (age > AGE_LIMIT - 10.0 * US && age < AGE_LIMIT + 10.0 * US) #(25.0 * US);

      // first phase, with PHASE toggled or a SAMPLE in its middle
      phase = first;
      #(1.0 * US) enable = 1'b1;
      if (action < 2) begin
        #(width / 2) phase = !first;
        #(width / 2) enable = 1'b0;
      end else if (action == 2 && kind >= 2 && kind < 7 && width > 6.0 * US) begin
        #(width / 2 - 1.5 * US) request_sample(pick(1, 31));
        #(width / 2) enable = 1'b0;
      end else begin
        action = 5;
        #(width) enable = 1'b0;
      end

      // second phase
      #(gap / 2) phase = !first;
      #(gap / 2) enable = 1'b1;
      #(second) enable = 1'b0;

      // deferred sample, nominal end
      if (action == 2) begin
        sample_end = $realtime + 8.0 * US + SAMPLE_END;
        #(70.0 * US);
      end
      if (kind < 2 && $realtime < last_request + 55.0 * US) #(last_request + 55.0 * US - $realtime);
      #(pick(15, 60) * US + pick(0, 99));
      expect_case();
    end
  endtask

  // DIRECTED CASES
  realtime pulse_start, pulse_end, sample_start;

  initial begin
    #10 rst_n = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc} === 12'b0,
                  "reset: every switch open, both loops off and CH preset 1 ns after RST_N falls");
    #(1.0 * US - 11.0) rst_n = 1'b1;
    #(1.0 * US);

    begin_case("before the first sample");
    pulse(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_case();

    sample_case("first sample", 5'd31);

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
    begin_case("pulse 0.999 ms after its sample");
    pulse_at_age(1'b1, 999.0 * US);
    expect_case();
    sample_case("second sample for the age limit", 5'd31);
    begin_case("pulse 1.001 ms after its sample");
    pulse_at_age(1'b0, 1001.0 * US);
    expect_case();

    // reset inside a phase, then refusal until a new sample
    sample_case("sample before the reset", 5'd27);
    begin_case("reset inside a phase");
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(30.0 * US) rst_n = 1'b0;
    #(EDGE) check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc} === 12'b0,
                  "reset inside a phase: every switch open and both loops off 1 ns after RST_N falls");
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

    mixed_sequence(24);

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
