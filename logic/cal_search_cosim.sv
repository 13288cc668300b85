// d_cosim wrapper for cal_search with one input and one output vector.
//
// vlnggen reorders separate ports, so every pin goes through these two vectors. d_cosim maps the
// first node of each bracket list to the most significant bit:
//
// | bit | logic_in   | logic_out |
// |-----|------------|-----------|
// | 10  |            | code[3]   |
// | 9   |            | code[2]   |
// | 8   |            | code[1]   |
// | 7   |            | code[0]   |
// | 6   |            | done      |
// | 5   |            | fast      |
// | 4   | clk        | det_en    |
// | 3   | rst_n      | det_rst   |
// | 2   | en         | trk_a     |
// | 1   | cal_bypass | trk_b     |
// | 0   | cmp        | strobe    |

`timescale 1ns / 1ps

module cal_search_cosim (
    input  logic [4:0]  logic_in,
    output logic [10:0] logic_out
);

  cal_search search (
      .clk       (logic_in[4]),
      .rst_n     (logic_in[3]),
      .en        (logic_in[2]),
      .cal_bypass(logic_in[1]),
      .cmp       (logic_in[0]),
      .code      (logic_out[10:7]),
      .done      (logic_out[6]),
      .fast      (logic_out[5]),
      .det_en    (logic_out[4]),
      .det_rst   (logic_out[3]),
      .trk_a     (logic_out[2]),
      .trk_b     (logic_out[1]),
      .strobe    (logic_out[0])
  );

endmodule
