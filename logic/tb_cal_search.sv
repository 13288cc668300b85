// Development testbench for cal_search with a behavioural detector, holds and comparator

`timescale 1ns / 10ps

module tb_cal_search;

  localparam real Period = 10.0;
  localparam real Tolerance = 0.05;

  // A hold acquires with a time constant, so a step from 0 V leaves about 15 mV after one track
  // window, as a discharged 1.5 pF hold does on the transistors.
  localparam real AcquireTau = 13.5;
  localparam real TrackStep = 0.5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cal_bypass = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] code;
  logic       done, fast, det_en, det_rst, trk_a, trk_b, strobe;

  int passed = 0;
  int failed = 0;

  cal_search dut (.*);

  always #(Period / 2) clk = !clk;

  // analog model
  real level[16];
  real vdet, vhold_a, vhold_b;
  logic force_cmp = 1'b0;

  always @* vdet = (det_en && !det_rst) ? level[code] : 0.0;

  initial begin
    vhold_a = 0.0;
    vhold_b = 0.0;
  end

  always #(TrackStep) begin
    if (trk_a) vhold_a = vhold_a + (vdet - vhold_a) * (1.0 - $exp(-TrackStep / AcquireTau));
    if (trk_b) vhold_b = vhold_b + (vdet - vhold_b) * (1.0 - $exp(-TrackStep / AcquireTau));
  end

  always @(posedge strobe) if (!force_cmp) #1 cmp = (vhold_a > vhold_b);

  task automatic set_levels(input int peak, input real slope);
    for (int i = 0; i < 16; i++) level[i] = 0.4 - slope * ((i > peak) ? i - peak : peak - i);
  endtask

  task automatic discharge_holds;
    vhold_a = 0.0;
    vhold_b = 0.0;
  endtask

  task automatic expect_true(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // phase spacing against the last det_rst
  bit   watch_edges = 1'b0;
  real  reset_rise;
  logic expected_ptr;
  int   pulse_count;
  int   edge_errors;

  task automatic check_offset(input real offset, input string what);
    real delta;
    delta = $realtime - reset_rise - offset;
    if (watch_edges && (delta > Tolerance || delta < -Tolerance)) begin
      edge_errors++;
      $display("FAIL at %0.2f ns: %s at %0.2f ns after det_rst, expected %0.2f", $realtime, what,
               $realtime - reset_rise, offset);
    end
  endtask

  // settle phase: both sides track and close together, 2.5 clocks ahead of code 0's det_rst
  real settle_close;
  bit  settle_seen = 1'b0;

  always @(negedge trk_a)
    if (dut.state == dut.Settle) begin
      settle_close = $realtime;
      settle_seen  = 1'b1;
      expect_true(!trk_b, "both sides close together at the end of the settle phase");
      expect_true(vhold_a > 0.99 * level[0] && vhold_b > 0.99 * level[0],
                  $sformatf("holds at %0.4f and %0.4f V after the settle phase, detector at %0.4f V",
                            vhold_a, vhold_b, level[0]));
    end

  always @(posedge det_rst) begin
    if (settle_seen) begin
      settle_seen = 1'b0;
      expect_true($realtime - settle_close > 2.5 * Period - Tolerance
                  && $realtime - settle_close < 2.5 * Period + Tolerance,
                  $sformatf("settle tracking closes %0.2f ns before the first det_rst",
                            $realtime - settle_close));
    end
    reset_rise = $realtime;
    if (watch_edges) pulse_count++;
  end
  always @(negedge det_rst) check_offset(1 * Period, "det_rst fall");
  always @(posedge strobe) check_offset(6 * Period, "strobe rise");
  always @(negedge strobe) check_offset(7 * Period, "strobe fall");

  always @(posedge trk_a) if (dut.state != dut.Settle) begin
    check_offset(1 * Period, "trk_a rise");
    if (watch_edges && expected_ptr !== 1'b1) begin
      edge_errors++;
      $display("FAIL at %0.2f ns: trk_a opened while a holds the best", $realtime);
    end
  end
  always @(posedge trk_b) if (dut.state != dut.Settle) begin
    check_offset(1 * Period, "trk_b rise");
    if (watch_edges && expected_ptr !== 1'b0) begin
      edge_errors++;
      $display("FAIL at %0.2f ns: trk_b opened while b holds the best", $realtime);
    end
  end
  always @(negedge trk_a) if (dut.state != dut.Settle) check_offset(5.5 * Period, "trk_a fall");
  always @(negedge trk_b) if (dut.state != dut.Settle) check_offset(5.5 * Period, "trk_b fall");

  // Follow the pointer from the comparator's answer at each decision.
  always @(posedge clk)
    if (watch_edges && dut.state == dut.Search && dut.phase == 3'd7)
      if (dut.test_code == 4'd0 || cmp == expected_ptr) expected_ptr <= !expected_ptr;

  always @(posedge clk) if (trk_a && trk_b && dut.state != dut.Settle) expect_true(1'b0, "both sides track");

  task automatic release_reset(output real release_time);
    #(0.3);
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic wait_done(input real limit_ns, output bit finished);
    fork : wait_block
      begin
        @(posedge done);
        finished = 1'b1;
        disable wait_block;
      end
      begin
        #(limit_ns);
        finished = 1'b0;
        disable wait_block;
      end
    join
  endtask

  task automatic expect_done(input real start, input int expected_code, input string label);
    bit  finished;
    real elapsed;
    wait_done(2500.0, finished);
    elapsed = $realtime - start;
    expect_true(finished, {label, ": done within 2.5 us"});
    expect_true(elapsed > 1615.0 && elapsed < 1655.0,
                $sformatf("%s: done at %0.1f ns after start", label, elapsed));
    #1;
    expect_true(code == 4'(expected_code),
                $sformatf("%s: code %0d, expected %0d", label, code, expected_code));
    expect_true(!fast && !det_en && !trk_a && !trk_b && !strobe && !det_rst,
                {label, ": analog controls off after done"});
  endtask

  task automatic apply_reset;
    @(negedge clk);
    #(2.1);
    rst_n = 1'b0;
    #0.1;
    expect_true(fast && !done && code == 4'd0, "reset asserts fast and clears code asynchronously");
    #(5 * Period);
  endtask

  real start;
  logic [3:0] held_code;

  initial begin
    $timeformat(-9, 2, " ns", 10);

    rst_n = 1'b0;

    // search with a peak at code 9
    set_levels(9, 0.008);
    en = 1'b1;
    #0.1;
    expect_true(fast && !done && !det_en, "fast while rst_n is low");
    #(200.0);
    watch_edges = 1'b1;
    expected_ptr = 1'b0;
    pulse_count = 0;
    edge_errors = 0;
    release_reset(start);
    #(3.5 * Period);
    expect_true(fast && det_en && !det_rst && code == 4'd0 && trk_a && trk_b,
                "settle with fast, det_en and both sides tracking");
    expect_done(start, 9, "peak at 9");
    watch_edges = 1'b0;
    expect_true(pulse_count == 16, $sformatf("%0d det_rst pulses", pulse_count));
    expect_true(edge_errors == 0, $sformatf("%0d phase spacing errors", edge_errors));

    // pins after done
    held_code = code;
    force_cmp = 1'b1;
    en = 1'b0;
    #(123.0);
    cal_bypass = 1'b1;
    cmp = 1'b1;
    #(77.0);
    en = 1'b1;
    #(50.0);
    cal_bypass = 1'b0;
    cmp = 1'b0;
    #(500.0);
    expect_true(done && code == held_code && !fast && !det_en,
                "code and done hold after done while en and cal_bypass toggle");
    force_cmp = 1'b0;

    // restart on en falling in mid-search
    apply_reset;
    set_levels(4, 0.006);
    release_reset(start);
    #(34.0 * Period + 6 * 8 * Period + 3.2 * Period);
    expect_true(dut.state == dut.Search && !fast, "search running before en falls");
    en = 1'b0;
    #(4 * Period);
    expect_true(fast && !det_en && code == 4'd0 && !trk_a && !trk_b, "idle after en falls");
    #(200.3);
    en = 1'b1;
    start = $realtime;
    expect_done(start, 4, "en dropped at code 6");

    // restart on cal_bypass rising in mid-search
    apply_reset;
    set_levels(12, 0.006);
    release_reset(start);
    #(34.0 * Period + 11 * 8 * Period + 4.6 * Period);
    cal_bypass = 1'b1;
    #(4 * Period);
    expect_true(fast && code == 4'd0, "idle while cal_bypass is 1");
    #(100.7);
    cal_bypass = 1'b0;
    start = $realtime;
    expect_done(start, 12, "cal_bypass raised at code 11");

    // peaks at the ends of the range, from discharged holds as at power-up
    apply_reset;
    set_levels(0, 0.008);
    discharge_holds;
    release_reset(start);
    expect_done(start, 0, "peak at 0");

    apply_reset;
    set_levels(1, 0.008);
    discharge_holds;
    release_reset(start);
    expect_done(start, 1, "peak at 1");

    apply_reset;
    set_levels(15, 0.008);
    release_reset(start);
    expect_done(start, 15, "peak at 15");

    // no tone still ends on time
    apply_reset;
    set_levels(0, 0.0);
    release_reset(start);
    begin
      bit finished;
      wait_done(2500.0, finished);
      expect_true(finished && ($realtime - start) < 1655.0, "no tone: done on time");
    end

    // no clock never ends
    apply_reset;
    force clk = 1'b0;
    release_reset(start);
    #(3000.0);
    expect_true(!done && fast, "no clock: stays in reset release");
    release clk;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
