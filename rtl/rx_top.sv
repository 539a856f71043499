// rx_top: receive logic of pulseringlane, the rx_lanes of its clock paths and one rx_ctrl.
//
// LANES bits. BITS_PER_PATH = 1: one lane a clock path, each with its own DLL; 2 (pair): two lanes
// share a clock path and its DLL (the even lane's; architecture, "Modes beyond the specification"),
// each with its own PI code, deskew and word alignment. SPARE = 1 adds one clock path (a lane, or a
// pair) and repair_mux: training maps a failed path out and the bits past it shift one path up.
// NL = LANES + SPARE * BITS_PER_PATH lanes on NP = NL / BITS_PER_PATH clock paths.
//
// Lane buses are packed lane 0 lowest: q[8*l +: 8], clk250_lane[l], pi_code[6*l +: 6]; clock path
// buses path 0 lowest: late[p], dac_code[7*p +: 7] (path p serves lanes p*BITS_PER_PATH ...); bit
// buses bit 0 lowest: rx_word[16*b +: 16], rx_valid[b] marks bit b's words as payload. The lanes'
// read-bus data is zero unless the lane is selected, so the bus is their OR.
module rx_top import rx_pkg::*; #(
  parameter int LANES         = 16,   // bits
  parameter int BITS_PER_PATH = 1,    // 1, or 2 (pair)
  parameter int SPARE         = 1,    // a spare clock path and the repair map
  localparam int NL = LANES + SPARE * BITS_PER_PATH,
  localparam int NP = NL / BITS_PER_PATH
) (
  input  logic                clk250,
  input  logic                clk250q,
  input  logic                clk125,
  input  logic                reset,
  input  logic [NL*8-1:0]     q,
  input  logic [NL-1:0]       clk250_lane,
  input  logic [NP-1:0]       late,
  output logic [NP*7-1:0]     dac_code,
  output logic [NL*6-1:0]     pi_code,
  output logic [LANES*16-1:0] rx_word,
  output logic [LANES-1:0]    rx_valid,
  output logic                trained,
  output logic [3:0]          fail_code,
  // register port (word clock)
  input  logic [7:0]          reg_addr,
  input  logic                reg_we,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata
);

  localparam bit PAIR = BITS_PER_PATH == 2;

  logic [2:0]         step;
  logic [4:0]         tsel;
  logic               freeze, manual, cnt_clr;
  logic [6:0]         man_dac;
  logic [5:0]         man_pi;
  logic [NL*3-1:0]    sts;
  logic [4:0]         rd_lane;
  logic [2:0]         rd_addr;
  logic [15:0]        rd_data;
  logic [15:0]        rd_lane_data [NL];
  logic [3:0]         dll [NL];
  logic [NL-1:0]      out, lane_valid;
  logic [NL*16-1:0]   lane_word;
  logic [NL*7-1:0]    lane_dac;

  rx_ctrl #(.LANES(NL), .UNIT(BITS_PER_PATH), .SPARE(SPARE)) u_ctrl (
    .clk125, .reset, .reg_addr, .reg_we, .reg_wdata, .reg_rdata, .trained, .fail_code, .step,
    .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi, .sts, .rd_lane, .rd_addr, .rd_data
  );

  // a lane's clock path (l / BITS_PER_PATH) and its partner (l ^ 1 in a pair); the path's phase
  // detector goes to its DLL's lane, the even one
  logic [NL-1:0] lane_late;
  logic [3:0]    p_dll [NL];
  for (genvar l = 0; l < NL; l++) begin : g_path_of
    assign lane_late[l] = (l % BITS_PER_PATH == 0) ? late[l / BITS_PER_PATH] : 1'b0;
    if (PAIR) begin : g_pair
      assign p_dll[l] = dll[l ^ 1];
    end else begin : g_single
      assign p_dll[l] = dll[l];
    end
  end

  for (genvar l = 0; l < NL; l++) begin : g_lane
    rx_lane u_lane (
      .clk250, .clk250q, .clk125, .reset, .lane_id(5'(l)), .pair(PAIR), .p_dll(p_dll[l]), .dll(dll[l]),
      .out(out[l]), .q(q[8*l +: 8]), .clk250_lane(clk250_lane[l]), .late(lane_late[l]),
      .dac_code(lane_dac[7*l +: 7]), .pi_code(pi_code[6*l +: 6]), .rx_word(lane_word[16*l +: 16]),
      .rx_valid(lane_valid[l]), .step, .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi,
      .sts(sts[3*l +: 3]), .rd_lane, .rd_addr, .rd_data(rd_lane_data[l])
    );
  end

  // a clock path's DAC code from its DLL's lane
  for (genvar p = 0; p < NP; p++) begin : g_path
    assign dac_code[7*p +: 7] = lane_dac[7*BITS_PER_PATH*p +: 7];
  end

  // the bits from the lanes
  if (SPARE != 0) begin : g_map
    repair_mux #(.BITS(LANES), .UNIT(BITS_PER_PATH)) u_map (
      .out, .lane_word, .lane_valid, .word(rx_word), .valid(rx_valid)
    );
  end else begin : g_nomap
    assign rx_word  = lane_word;
    assign rx_valid = lane_valid;
  end

  // read bus
  always_comb begin
    rd_data = 16'h0;
    for (int l = 0; l < NL; l++) rd_data = rd_data | rd_lane_data[l];
  end

endmodule
