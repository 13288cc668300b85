// Behavioural tank, detector, track-and-holds, comparator and code multiplexer around cal_search

`timescale 1ns / 10ps

module tb_analog_chain (
    input  logic [3:0] code,
    input  logic       cal_bypass,
    input  logic [3:0] code_in,
    input  logic       det_en,
    input  logic       det_rst,
    input  logic       trk_a,
    input  logic       trk_b,
    input  logic       strobe,
    output logic       cmp,
    output logic [3:0] bank
);

  localparam real TrackStep = 0.5;

  // tank and detector
  // The bank lowers the tank's centre by Step for each code, and the code at which the centre
  // meets the carrier is Centre (a real number, so a carrier between two codes can be set).
  real centre = 7.0;
  real quality = 6.5;
  real step = 0.012;
  real amplitude = 0.12;
  real rest = 0.3;

  // comparator offset, added to the a side
  real offset = 0.0;

  // Zero acquisition time makes a tracking hold follow the detector exactly. A time constant of
  // 13.5 ns leaves about 15 mV of a 0.4 V step after one track window, as a discharged 1.5 pF hold
  // does on the transistors.
  real acquire_tau = 0.0;

  real vdet, vhold_a, vhold_b;

  function automatic real level(input int n);
    real ratio, detune;
    ratio  = (1.0 + step) ** (centre - n);
    detune = quality * (1.0 / ratio - ratio);
    return rest + amplitude / $sqrt(1.0 + detune * detune);
  endfunction

  // code multiplexer
  assign bank = cal_bypass ? code_in : code;

  always @* begin
    if (det_en !== 1'b1)      vdet = 0.0;
    else if (det_rst !== 1'b0) vdet = rest;
    else if ($isunknown(bank)) vdet = 0.0;
    else                       vdet = level(bank);
  end

  // track-and-holds
  initial begin
    vhold_a = 0.0;
    vhold_b = 0.0;
  end

  function automatic real acquired;
    return 1.0 - $exp(-TrackStep / acquire_tau);
  endfunction

  always #(TrackStep)
    if (acquire_tau == 0.0) begin
      if (trk_a === 1'b1) vhold_a = vdet;
      if (trk_b === 1'b1) vhold_b = vdet;
    end else begin
      if (trk_a === 1'b1) vhold_a = vhold_a + (vdet - vhold_a) * acquired();
      if (trk_b === 1'b1) vhold_b = vhold_b + (vdet - vhold_b) * acquired();
    end

  // comparator and SR latch
  logic force_cmp = 1'b0;
  logic forced_value = 1'b0;

  initial cmp = 1'b0;

  always @(posedge strobe) if (!force_cmp) #1 cmp = (vhold_a - vhold_b + offset > 0.0);

  always @* if (force_cmp) cmp = forced_value;

  task automatic discharge;
    vhold_a = 0.0;
    vhold_b = 0.0;
  endtask

  // Reference search on the level table, ignoring acquisition. Side b samples code 0 and code 0 is
  // always taken. After that the free side samples each code and wins when the comparator reads it
  // higher than the held best, and the winner becomes the held side.
  function automatic int expected_code;
    real held, sampled, side_a, side_b;
    bit  free_a, decision;
    int  best;
    best   = 0;
    held   = level(0);
    free_a = 1'b1;
    for (int n = 1; n < 16; n++) begin
      sampled  = level(n);
      side_a   = free_a ? sampled : held;
      side_b   = free_a ? held : sampled;
      decision = (side_a - side_b + offset > 0.0);
      if (decision == free_a) begin
        best   = n;
        held   = sampled;
        free_a = !free_a;
      end
    end
    return best;
  endfunction

  function automatic real highest_level;
    real highest;
    highest = level(0);
    for (int n = 1; n < 16; n++) if (level(n) > highest) highest = level(n);
    return highest;
  endfunction

endmodule
