// Self-checking testbench of cal_search around a behavioural model of the analog chain

`timescale 1ns / 10ps

module tb_cal_search;

  localparam real Period = 10.0;
  localparam real Tolerance = 0.05;
  localparam int SettleClocks = 32;
  localparam int CodeClocks = 8;
  localparam int DoneLimit = 250;
  localparam real OffsetStep = 0.0025;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cal_bypass = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic       cmp;
  logic [3:0] code, bank;
  logic       done, fast, det_en, det_rst, trk_a, trk_b, strobe;

  cal_search dut (.*);

  tb_analog_chain chain (.*);

  always #(Period / 2) clk = !clk;

  // results
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit controls_off;
    return !fast && !det_en && !det_rst && !trk_a && !trk_b && !strobe;
  endfunction

  function automatic bit idle_outputs;
    return fast && !done && code == 4'd0 && !det_en && !det_rst && !trk_a && !trk_b && !strobe;
  endfunction

  // search monitors
  // They run on searches that no pin interrupts, and count what they see between arm and report.
  bit   watch = 1'b0;
  bit   in_settle = 1'b0;
  bit   settle_closed = 1'b0;
  bit   expected_free_a;
  real  settle_rise, settle_close, reset_rise;
  int   pulses, edge_errors, order_errors, side_errors, settle_errors;

  task automatic arm_monitors;
    watch           = 1'b1;
    in_settle       = 1'b0;
    settle_closed   = 1'b0;
    expected_free_a = 1'b0;
    pulses          = 0;
    edge_errors     = 0;
    order_errors    = 0;
    side_errors     = 0;
    settle_errors   = 0;
  endtask

  task automatic report_monitors(input string label);
    watch = 1'b0;
    check(pulses == 16, $sformatf("%s: %0d det_rst pulses", label, pulses));
    check(edge_errors == 0, $sformatf("%s: %0d phase spacing errors", label, edge_errors));
    check(order_errors == 0,
          $sformatf("%s: %0d codes out of order on the bank", label, order_errors));
    check(side_errors == 0, $sformatf("%s: %0d samples on the held side", label, side_errors));
    check(settle_errors == 0, $sformatf("%s: %0d settle phase errors", label, settle_errors));
  endtask

  task automatic edge_error(input string what);
    edge_errors++;
    $display("FAIL at %0.2f ns: %s at %0.2f ns after det_rst", $realtime, what,
             $realtime - reset_rise);
  endtask

  task automatic check_offset(input real offset, input string what);
    real delta;
    delta = $realtime - reset_rise - offset;
    if (watch && !in_settle && pulses > 0 && (delta > Tolerance || delta < -Tolerance))
      edge_error($sformatf("%s, expected %0.2f", what, offset));
  endtask

  // settle phase
  always @(posedge det_en) if (watch) begin
    in_settle   = 1'b1;
    settle_rise = $realtime;
  end

  always @(negedge trk_a) if (watch && in_settle) begin
    settle_close  = $realtime;
    settle_closed = 1'b1;
    if (trk_b !== 1'b0) begin
      settle_errors++;
      $display("FAIL at %0.2f ns: sides close apart at the end of the settle phase", $realtime);
    end
    if (!(chain.vhold_a > 0.99 * chain.level(0) && chain.vhold_b > 0.99 * chain.level(0))) begin
      settle_errors++;
      $display("FAIL at %0.2f ns: holds at %0.4f and %0.4f V after settling, detector at %0.4f V",
               $realtime, chain.vhold_a, chain.vhold_b, chain.level(0));
    end
  end

  // code steps, and the free side from the comparator's answer
  always @(posedge det_rst) if (watch) begin
    if (pulses == 0) begin
      in_settle = 1'b0;
      if (!settle_closed) begin
        settle_errors++;
        $display("FAIL at %0.2f ns: code 0 began before both sides closed", $realtime);
      end else if ($realtime - settle_close > 2.5 * Period + Tolerance
                   || $realtime - settle_close < 2.5 * Period - Tolerance) begin
        settle_errors++;
        $display("FAIL at %0.2f ns: settle tracking closed %0.2f ns before the first det_rst",
                 $realtime, $realtime - settle_close);
      end
      if ($realtime - settle_rise > SettleClocks * Period + Tolerance
          || $realtime - settle_rise < SettleClocks * Period - Tolerance) begin
        settle_errors++;
        $display("FAIL at %0.2f ns: settle phase lasted %0.2f ns", $realtime,
                 $realtime - settle_rise);
      end
    end else begin
      if (pulses == 1 || cmp == expected_free_a) expected_free_a = !expected_free_a;
      check_offset(CodeClocks * Period, "det_rst rise");
    end
    reset_rise = $realtime;
    #0.1;
    if (code != 4'(pulses) || bank != 4'(pulses) || fast) begin
      order_errors++;
      $display("FAIL at %0.2f ns: code %0d and bank %0d at det_rst %0d, fast %b", $realtime, code,
               bank, pulses, fast);
    end
    pulses++;
  end

  always @(negedge det_rst) check_offset(1 * Period, "det_rst fall");
  always @(posedge strobe) check_offset(6 * Period, "strobe rise");
  always @(negedge strobe) check_offset(7 * Period, "strobe fall");

  always @(posedge trk_a) if (watch && !in_settle) begin
    check_offset(1 * Period, "trk_a rise");
    if (!expected_free_a) begin
      side_errors++;
      $display("FAIL at %0.2f ns: trk_a opened while a holds the best", $realtime);
    end
  end

  always @(posedge trk_b) if (watch && !in_settle) begin
    check_offset(1 * Period, "trk_b rise");
    if (expected_free_a) begin
      side_errors++;
      $display("FAIL at %0.2f ns: trk_b opened while b holds the best", $realtime);
    end
  end

  always @(negedge trk_a) if (watch && !in_settle) check_offset(5.5 * Period, "trk_a fall");
  always @(negedge trk_b) if (watch && !in_settle) check_offset(5.5 * Period, "trk_b fall");

  always @(posedge clk) if (watch && !in_settle && trk_a && trk_b) begin
    edge_errors++;
    $display("FAIL at %0.2f ns: both sides track outside the settle phase", $realtime);
  end

  // Record where the search stood when it last saw the pins turn it off, so that each restart
  // case can confirm that it hit the phase it aims at.
  logic [1:0] stopped_state;
  logic [6:0] stopped_count;

  always @(posedge clk)
    if ((dut.state == dut.Settle || dut.state == dut.Search) && !dut.run) begin
      stopped_state = dut.state;
      stopped_count = dut.count;
    end

  // sequences
  task automatic wait_done(output bit finished);
    finished = 1'b0;
    for (int i = 0; i < DoneLimit && !finished; i++) begin
      @(posedge clk);
      #0.1;
      finished = (done === 1'b1);
    end
  endtask

  task automatic expect_done(input real start, input string label);
    bit  finished;
    real elapsed, shortfall, offset;
    int  expected;
    expected = chain.expected_code();
    offset   = (chain.offset < 0.0) ? -chain.offset : chain.offset;
    wait_done(finished);
    elapsed = $realtime - start;
    check(finished, $sformatf("%s: done within %0d clocks", label, DoneLimit));
    check(elapsed > 1615.0 && elapsed < 1655.0,
          $sformatf("%s: done at %0.1f ns after start", label, elapsed));
    #1;
    check(code == 4'(expected), $sformatf("%s: code %0d, expected %0d", label, code, expected));
    shortfall = chain.highest_level() - chain.level(code);
    check(shortfall <= offset + 1e-9,
          $sformatf("%s: code %0d at %0.2f mV below the best level with %0.2f mV of offset", label,
                    code, 1e3 * shortfall, 1e3 * chain.offset));
    check(controls_off(), {label, ": analog controls off after done"});
  endtask

  task automatic apply_reset;
    @(negedge clk);
    #2.1;
    rst_n = 1'b0;
    #0.1;
    check(idle_outputs(), "reset clears every output asynchronously");
    #(5 * Period);
  endtask

  task automatic release_reset(output real release_time);
    #0.3;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic set_tank(input real centre, input real offset);
    chain.centre      = centre;
    chain.offset      = offset;
    chain.quality     = 6.5;
    chain.amplitude   = 0.12;
    chain.acquire_tau = 0.0;
  endtask

  task automatic search(input real centre, input real offset);
    real   start;
    string label;
    label = $sformatf("centre %0.1f, offset %0.1f mV", centre, 1e3 * offset);
    apply_reset;
    en         = 1'b1;
    cal_bypass = 1'b0;
    set_tank(centre, offset);
    arm_monitors;
    release_reset(start);
    expect_done(start, label);
    report_monitors(label);
  endtask

  // A pin changed at a falling edge is sampled at the next rising edge and reaches the search two
  // rising edges later, through the synchroniser. A pin held on for N rising edges therefore stops
  // the search in its cycle N - 1 counted from the start of the settle phase.
  function automatic int clocks_to(input bit settle, input int code_number, input int phase);
    return settle ? phase + 1 : SettleClocks + 1 + CodeClocks * code_number + phase;
  endfunction

  task automatic set_run(input bit by_bypass, input bit value);
    if (by_bypass) cal_bypass = !value;
    else           en = value;
  endtask

  task automatic restart(input bit by_bypass, input bit settle, input int code_number,
                         input int phase);
    real   start;
    string label;
    if (settle) label = $sformatf("settle clock %0d", phase);
    else        label = $sformatf("code %0d phase %0d", code_number, phase);
    label = {by_bypass ? "cal_bypass" : "en", " stopped at ", label};

    apply_reset;
    set_tank(6.0 + 0.5 * phase, 0.0);
    code_in    = 4'(9 + phase);
    en         = 1'b1;
    cal_bypass = 1'b0;
    set_run(by_bypass, 1'b0);
    release_reset(start);
    repeat (5) @(negedge clk);
    check(idle_outputs(), {label, ": idle before the start"});

    // start and stop
    stopped_state = 2'd0;
    stopped_count = '1;
    set_run(by_bypass, 1'b1);
    repeat (clocks_to(settle, code_number, phase)) @(negedge clk);
    set_run(by_bypass, 1'b0);
    repeat (4) @(negedge clk);
    check(stopped_state == (settle ? dut.Settle : dut.Search)
          && stopped_count == 7'(settle ? phase : CodeClocks * code_number + phase),
          $sformatf("%s: stopped in state %0d at count %0d", label, stopped_state, stopped_count));
    check(idle_outputs(), {label, ": idle after the stop"});
    check(bank == (by_bypass ? code_in : 4'd0),
          {label, ": bank takes code_in only with cal_bypass"});

    // start again
    repeat (7) @(negedge clk);
    arm_monitors;
    set_run(by_bypass, 1'b1);
    start = $realtime;
    expect_done(start, label);
    report_monitors(label);
    en         = 1'b1;
    cal_bypass = 1'b0;
  endtask

  task automatic reset_in_search(input int clocks);
    real   start;
    string label;
    apply_reset;
    en         = 1'b1;
    cal_bypass = 1'b0;
    set_tank(3.0 + 0.1 * clocks, 0.0);
    release_reset(start);
    repeat (clocks) @(negedge clk);
    #2.0;
    if (dut.state == dut.Search)
      label = $sformatf("rst_n asserted at code %0d phase %0d", dut.count[6:3], dut.count[2:0]);
    else
      label = $sformatf("rst_n asserted in state %0d at count %0d", dut.state, dut.count);
    rst_n = 1'b0;
    #0.1;
    check(idle_outputs(), {label, ": every output cleared at once"});
    #(3 * Period);
    arm_monitors;
    release_reset(start);
    expect_done(start, label);
    report_monitors(label);
  endtask

  // Pins toggled after done, at times off the clock grid from a fixed seed.
  task automatic pins_after_done;
    real        start;
    logic [3:0] held;
    int         seed;
    int         choice;
    seed = 11;
    apply_reset;
    en         = 1'b1;
    cal_bypass = 1'b0;
    set_tank(10.4, 0.0);
    release_reset(start);
    expect_done(start, "before the pins toggle");
    held = code;
    chain.force_cmp = 1'b1;
    for (int i = 0; i < 48; i++) begin
      #(1.0 + ($unsigned($random(seed)) % 4000) / 100.0);
      choice = $unsigned($random(seed)) % 4;
      case (choice)
        0: en = !en;
        1: cal_bypass = !cal_bypass;
        2: code_in = 4'($unsigned($random(seed)) % 16);
        default: chain.forced_value = !chain.forced_value;
      endcase
      repeat (3) @(negedge clk);
      check(done && code == held && controls_off() && bank == (cal_bypass ? code_in : held),
            $sformatf("toggle %0d after done (en %b, cal_bypass %b, code_in %0d): code %0d, bank %0d",
                      i, en, cal_bypass, code_in, code, bank));
    end
    en         = 1'b1;
    cal_bypass = 1'b0;
    repeat (40) @(negedge clk);
    check(done && code == held, "code held 40 clocks after the last toggle");
    chain.force_cmp = 1'b0;
    apply_reset;
  endtask

  int  settle_stops[5] = '{0, 1, 16, 29, 31};
  int  reset_points[11] = '{1, 12, 36, 40, 41, 42, 43, 76, 78, 100, 157};
  real end_centres[3] = '{0.0, 1.0, 0.5};
  real start;

  initial begin
    $timeformat(-9, 2, " ns", 10);

    // reset with the clock running
    rst_n = 1'b0;
    en    = 1'b1;
    #0.1;
    check(fast && !done && !det_en, "fast while rst_n is low");
    #(200.0);

    // every code, carriers between codes and past the ends, both offset signs
    for (int k = 0; k < 16; k++) begin
      search(k, 0.0);
      search(k, OffsetStep);
      search(k, -OffsetStep);
    end
    for (int k = 0; k < 15; k++) begin
      search(k + 0.5, 0.0);
      search(k + 0.5, OffsetStep);
      search(k + 0.5, -OffsetStep);
    end
    search(-0.6, 0.0);
    search(3.3, OffsetStep);
    search(11.8, -OffsetStep);
    search(15.6, 0.0);
    search(7.25, 0.0004);
    search(7.75, -0.0004);

    // restarts by en and cal_bypass in the settle phase and at every phase of codes 0 and 9
    for (int by_bypass = 0; by_bypass < 2; by_bypass++) begin
      foreach (settle_stops[i]) restart(by_bypass, 1'b1, 0, settle_stops[i]);
      for (int phase = 0; phase < CodeClocks; phase++) restart(by_bypass, 1'b0, 0, phase);
      for (int phase = 0; phase < CodeClocks; phase++) restart(by_bypass, 1'b0, 9, phase);
    end

    // rst_n in the settle phase and at several phases of the search
    foreach (reset_points[i]) reset_in_search(reset_points[i]);

    // en, cal_bypass, code_in and cmp after done
    pins_after_done;

    // discharged holds at the ends of the range, as at power-up
    foreach (end_centres[i]) begin
      apply_reset;
      set_tank(end_centres[i], 0.0);
      chain.acquire_tau = 13.5;
      chain.discharge;
      arm_monitors;
      release_reset(start);
      expect_done(start, $sformatf("discharged holds, centre %0.1f", end_centres[i]));
      report_monitors($sformatf("discharged holds, centre %0.1f", end_centres[i]));
    end

    // no tone still ends on time
    apply_reset;
    set_tank(7.0, 0.0);
    chain.amplitude = 0.0;
    release_reset(start);
    begin
      bit finished;
      wait_done(finished);
      check(finished && ($realtime - start) < 1655.0, "no tone: done on time");
    end

    // no clock never ends
    apply_reset;
    force clk = 1'b0;
    release_reset(start);
    #(3000.0);
    check(!done && fast, "no clock: stays in reset release");
    release clk;

    $display("logic bench complete");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
