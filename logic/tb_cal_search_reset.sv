// Reset test of the synthesised cal_search with the kit's cell models

`timescale 1ns / 1ps

module tb_cal_search_reset;

  localparam real Period = 10.0;
  localparam int ResetClocks = 20;
  localparam int SearchLimit = 400;
  localparam int Passes = 2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en, cal_bypass;
  logic       inputs_known = 1'b0;
  logic       counting = 1'b0;
  logic [3:0] code_in = 4'd0;
  logic [3:0] code, bank;
  logic       done, fast, det_en, det_rst, trk_a, trk_b, strobe;
  logic       cmp_model;

  wire cmp = inputs_known ? cmp_model : 1'bx;

  cal_search dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .en        (en),
      .cal_bypass(cal_bypass),
      .cmp       (cmp),
      .code      (code),
      .done      (done),
      .fast      (fast),
      .det_en    (det_en),
      .det_rst   (det_rst),
      .trk_a     (trk_a),
      .trk_b     (trk_b),
      .strobe    (strobe)
  );

  tb_analog_chain chain (
      .code      (code),
      .cal_bypass(cal_bypass),
      .code_in   (code_in),
      .det_en    (det_en),
      .det_rst   (det_rst),
      .trk_a     (trk_a),
      .trk_b     (trk_b),
      .strobe    (strobe),
      .cmp       (cmp_model),
      .bank      (bank)
  );

  always #(Period / 2) clk = !clk;

  // unknown outputs at every clock edge
  wire [10:0] outputs = {code, done, fast, det_en, det_rst, trk_a, trk_b, strobe};
  string      names[11] = '{"code[3]", "code[2]", "code[1]", "code[0]", "done", "fast", "det_en",
                            "det_rst", "trk_a", "trk_b", "strobe"};
  logic [10:0] unknown = '0;
  real         first_seen[11];

  always @(clk) if (counting)
    for (int i = 0; i < 11; i++)
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i]    = 1'b1;
        first_seen[i] = $realtime;
      end

  // A pass asserts rst_n with every other input unknown, releases it on a falling edge with the
  // inputs known, and runs the search to done. Counting starts one clock after rst_n falls, to let
  // the reset pass through the cells' unit delays.
  int searches_done = 0;

  task automatic pass_through(input int number);
    bit finished;
    inputs_known = 1'b0;
    en           = 1'bx;
    cal_bypass   = 1'bx;
    @(negedge clk);
    #2.1;
    rst_n = 1'b0;
    #(Period);
    counting = 1'b1;
    repeat (ResetClocks) @(negedge clk);
    rst_n        = 1'b1;
    en           = 1'b1;
    cal_bypass   = 1'b0;
    inputs_known = 1'b1;
    finished     = 1'b0;
    for (int i = 0; i < SearchLimit && !finished; i++) begin
      @(negedge clk);
      finished = (done === 1'b1);
    end
    repeat (10) @(negedge clk);
    if (finished) searches_done++;
    $display("pass %0d: done %b, code %b", number, done, code);
  endtask

  initial begin
    rst_n = 1'bx;
    en = 1'bx;
    cal_bypass = 1'bx;
    chain.centre = 6.0;
    #(3.3 * Period);

    for (int number = 1; number <= Passes; number++) pass_through(number);
    counting = 1'b0;

    for (int i = 0; i < 11; i++)
      if (unknown[i]) $display("%s unknown from %0.1f ns", names[i], first_seen[i]);

    // Outputs that stay known but never reach done show a fault that the reset test cannot
    // judge, so the run stops without its figure.
    if (searches_done < Passes && unknown == '0) begin
      $display("search did not reach done in %0d clocks", SearchLimit);
      $fatal(1);
    end

    $display("reset test complete");
    $display("reset_x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
