// Self-checking testbench of the sequencer: sample and phase sequences, interlocks and refusals.
`timescale 1ns / 1ps

module stim_ctrl_tb;

  localparam realtime CLOCK = 100.0;
  localparam realtime US = 1000.0;
  localparam realtime PHASE_WIDTH = 90.0 * US;
  localparam realtime WIDTH_LIMIT = 100.0 * US;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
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

  // MONITORS
  realtime sink_widths[$], source_widths[$];
  realtime phi1_widths[$], phi2_widths[$];
  realtime sink_rise, source_rise, phi1_rise, phi2_rise, phi1_fall, phi2_fall, last_phi1_fall;
  realtime trk_fall;
  int short_gaps = 0;
  realtime waits[3] = '{0.5 * US, 1.0 * US, 5.0 * US};
  int interlock_faults = 0;

  always @(posedge sc) sink_rise = $realtime;
  always @(negedge sc) sink_widths.push_back($realtime - sink_rise);
  always @(posedge sa) source_rise = $realtime;
  always @(negedge sa) source_widths.push_back($realtime - source_rise);

  always @(posedge phi1) begin
    phi1_rise = $realtime;
    if (phi2_fall > 0 && phi1_rise - phi2_fall < CLOCK) short_gaps++;
  end
  always @(negedge phi1) begin
    phi1_fall = $realtime;
    last_phi1_fall = phi1_fall;
    phi1_widths.push_back(phi1_fall - phi1_rise);
  end
  always @(posedge phi2) begin
    phi2_rise = $realtime;
    if (phi2_rise - phi1_fall < CLOCK) short_gaps++;
  end
  always @(negedge phi2) begin
    phi2_fall = $realtime;
    phi2_widths.push_back(phi2_fall - phi2_rise);
  end
  always @(negedge trk) trk_fall = $realtime;

  // Outputs are registered, so any overlap lasts a whole clock.
  always @(negedge clk) begin
    if ((sa && sc) || (srh && srl) || (phi1 && phi2) || (en_snk && en_src)
        || (sa && !en_src) || (sc && !en_snk))
      interlock_faults++;
  end

  // STIMULUS
  task automatic clear_records();
    sink_widths.delete();
    source_widths.delete();
    phi1_widths.delete();
    phi2_widths.delete();
    short_gaps = 0;
  endtask

  task automatic reset_pulse();
    #(0.37 * US) rst_n = 1'b0;
    #(1.0 * US) rst_n = 1'b1;
    #(1.0 * US);
  endtask

  task automatic request_sample(input logic [4:0] value);
    code = value;
    #(0.5 * US) sample = 1'b1;
    #(1.0 * US) sample = 1'b0;
  endtask

  task automatic wait_sample();
    #(56.0 * US);
  endtask

  // One ENABLE of the given polarity, PHASE set 1 us ahead of the edge.
  task automatic phase_pulse(input logic polarity, input realtime width);
    phase = polarity;
    #(1.0 * US) enable = 1'b1;
    #(width) enable = 1'b0;
  endtask

  // Two phases with a gap between the first fall and the second rise.
  task automatic biphasic(input logic first, input realtime width, input realtime gap);
    phase_pulse(first, width);
    #(gap / 2) phase = !first;
    #(gap / 2) enable = 1'b1;
    #(width) enable = 1'b0;
    #(20.0 * US);
  endtask

  function automatic realtime total(input realtime widths[$]);
    realtime sum = 0;
    foreach (widths[index]) sum += widths[index];
    return sum;
  endfunction

  task automatic expect_pulse(input string name, input realtime width);
    check(sink_widths.size() == 1, $sformatf("%s: one sink phase on the contact, saw %0d",
                                             name, sink_widths.size()));
    check(source_widths.size() == 1, $sformatf("%s: one source phase on the contact, saw %0d",
                                               name, source_widths.size()));
    if (sink_widths.size() == 1)
      check(near(sink_widths[0], width, CLOCK),
            $sformatf("%s: sink phase %0.3f us against %0.3f us", name, sink_widths[0] / US, width / US));
    if (source_widths.size() == 1)
      check(near(source_widths[0], width, CLOCK),
            $sformatf("%s: source phase %0.3f us against %0.3f us", name, source_widths[0] / US, width / US));
  endtask

  task automatic expect_no_pulse(input string name);
    check(sink_widths.size() == 0 && source_widths.size() == 0,
          $sformatf("%s: %0d sink and %0d source phases where none is allowed",
                    name, sink_widths.size(), source_widths.size()));
  endtask

  task automatic expect_sample(input string name, input logic [4:0] value);
    check(phi1_widths.size() == 16, $sformatf("%s: %0d phi1 pulses", name, phi1_widths.size()));
    check(phi2_widths.size() == 16, $sformatf("%s: %0d phi2 pulses", name, phi2_widths.size()));
    foreach (phi1_widths[index])
      check(near(phi1_widths[index], 2.0 * US, 1.0), $sformatf("%s: phi1 of %0.3f us", name, phi1_widths[index] / US));
    foreach (phi2_widths[index])
      check(near(phi2_widths[index], 1.0 * US, 1.0), $sformatf("%s: phi2 of %0.3f us", name, phi2_widths[index] / US));
    check(short_gaps == 0, $sformatf("%s: %0d phi1 and phi2 edges less than a clock apart", name, short_gaps));
    check(near(trk_fall - last_phi1_fall, 2.0 * US, 1.0),
          $sformatf("%s: sink hold opens %0.3f us after the last phi1", name, (trk_fall - last_phi1_fall) / US));
    check(dac_code == value, $sformatf("%s: DAC code %0d against %0d", name, dac_code, value));
  endtask

  // RESET STATE
  initial begin
    #(0.5 * US);
    repeat (20) begin
      @(negedge clk);
      if ($isunknown({dac_code, trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc}))
        unknown_outputs++;
    end
  end

  initial begin
    #(1.0 * US) rst_n = 1'b1;
    #(1.0 * US);
    check({trk, phi1, phi2, pre_n, en_snk, en_src, sa, sc, srh, srl, da, dc} == 12'b0,
          "reset: every switch open, both loops off, CH preset");

    // A phase before the first sample is refused with its partner.
    clear_records();
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_no_pulse("before the first sample");

    // Sample sequence at code 31.
    clear_records();
    request_sample(5'd31);
    wait_sample();
    expect_sample("first sample", 5'd31);
    check(pre_n, "CH preset released after the first sample");

    // Both phase orders, ENABLE edges off the clock grid.
    clear_records();
    #37;
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_pulse("cathodic first", PHASE_WIDTH);
    clear_records();
    #24;
    biphasic(1'b1, PHASE_WIDTH, 20.0 * US);
    expect_pulse("anodic first", PHASE_WIDTH);

    // A second phase that has to wait keeps the width of its ENABLE.
    foreach (waits[index]) begin
      clear_records();
      biphasic(1'b0, PHASE_WIDTH, waits[index]);
      expect_pulse($sformatf("gap of %0.1f us", waits[index] / US), PHASE_WIDTH);
    end

    // PHASE changing while ENABLE is high is ignored.
    request_sample(5'd31);
    wait_sample();
    clear_records();
    phase = 1'b0;
    #(1.0 * US) enable = 1'b1;
    #(30.0 * US) phase = 1'b1;
    #(PHASE_WIDTH - 30.0 * US) enable = 1'b0;
    #(20.0 * US);
    check(sink_widths.size() == 1 && source_widths.size() == 0,
          "PHASE toggled during a cathodic phase: one sink phase only");
    phase_pulse(1'b1, PHASE_WIDTH);
    #(20.0 * US);

    // A SAMPLE inside an open pulse waits until the pulse is closed.
    request_sample(5'd31);
    wait_sample();
    clear_records();
    phase_pulse(1'b0, PHASE_WIDTH);
    request_sample(5'd30);
    #(18.5 * US) phase = 1'b1;
    #(1.0 * US) enable = 1'b1;
    check(phi1_widths.size() == 0, "SAMPLE inside an open pulse: no flying-capacitor cycle yet");
    check(dac_code == 5'd31, "SAMPLE inside an open pulse: the DAC keeps the code of the first phase");
    #(PHASE_WIDTH) enable = 1'b0;
    #(8.0 * US);
    wait_sample();
    expect_pulse("SAMPLE inside an open pulse", PHASE_WIDTH);
    expect_sample("sample after the pulse closed", 5'd30);

    // Phases longer than the contact limit are both cut at it.
    clear_records();
    biphasic(1'b0, 150.0 * US, 20.0 * US);
    expect_pulse("150 us ENABLE", WIDTH_LIMIT);

    // ENABLE during a sample sequence drops the whole pulse.
    clear_records();
    request_sample(5'd8);
    #(10.0 * US);
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_no_pulse("ENABLE 10 us after SAMPLE");
    expect_sample("sample under a refused ENABLE", 5'd8);

    // A pulse 0.5 ms after its sample is served, 1.1 ms after it is refused.
    clear_records();
    request_sample(5'd31);
    wait_sample();
    #(0.5 * 1000.0 * US);
    clear_records();
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_pulse("0.5 ms after the sample", PHASE_WIDTH);
    clear_records();
    request_sample(5'd31);
    wait_sample();
    #(1.1 * 1000.0 * US);
    clear_records();
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_no_pulse("1.1 ms after the sample");

    // Reset inside a phase opens every switch, and the held code no longer counts.
    clear_records();
    request_sample(5'd31);
    wait_sample();
    phase_pulse(1'b0, 40.0 * US);
    rst_n = 1'b0;
    #1;
    check({sa, sc, srh, srl, da, dc, en_snk, en_src} == 8'b0, "reset inside a phase opens every switch");
    #(1.0 * US) rst_n = 1'b1;
    #(1.0 * US);
    clear_records();
    biphasic(1'b0, PHASE_WIDTH, 20.0 * US);
    expect_no_pulse("pulse after reset without a new sample");

    check(interlock_faults == 0, $sformatf("%0d clocks with an interlocked pair both on", interlock_faults));

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
