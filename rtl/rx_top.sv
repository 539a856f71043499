// rx_top: receive logic of pulseringlane, LANES rx_lanes and one rx_ctrl.
//
// Per-lane buses are packed lane 0 lowest: q[8*l +: 8], dac_code[7*l +: 7], pi_code[6*l +: 6],
// rx_word[16*l +: 16]; rx_valid[l] marks lane l's words as payload. The lanes' read-bus data is
// zero unless the lane is selected, so the bus is their OR.
module rx_top import rx_pkg::*; #(
  parameter int LANES = 16
) (
  input  logic                clk250,
  input  logic                clk250q,
  input  logic                clk125,
  input  logic                reset,
  input  logic [LANES*8-1:0]  q,
  input  logic [LANES-1:0]    clk250_lane,
  input  logic [LANES-1:0]    late,
  output logic [LANES*7-1:0]  dac_code,
  output logic [LANES*6-1:0]  pi_code,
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

  logic [2:0]         step;
  logic [4:0]         tsel;
  logic               freeze, manual, cnt_clr;
  logic [6:0]         man_dac;
  logic [5:0]         man_pi;
  logic [LANES*3-1:0] sts;
  logic [3:0]         rd_lane;
  logic [2:0]         rd_addr;
  logic [15:0]        rd_data;
  logic [15:0]        rd_lane_data [LANES];

  rx_ctrl #(.LANES(LANES)) u_ctrl (
    .clk125, .reset, .reg_addr, .reg_we, .reg_wdata, .reg_rdata, .trained, .fail_code, .step,
    .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi, .sts, .rd_lane, .rd_addr, .rd_data
  );

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    rx_lane u_lane (
      .clk250, .clk250q, .clk125, .reset, .lane_id(4'(l)),
      .q(q[8*l +: 8]), .clk250_lane(clk250_lane[l]), .late(late[l]),
      .dac_code(dac_code[7*l +: 7]), .pi_code(pi_code[6*l +: 6]), .rx_word(rx_word[16*l +: 16]),
      .rx_valid(rx_valid[l]), .step, .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi,
      .sts(sts[3*l +: 3]), .rd_lane, .rd_addr, .rd_data(rd_lane_data[l])
    );
  end

  // read bus
  always_comb begin
    rd_data = 16'h0;
    for (int l = 0; l < LANES; l++) rd_data = rd_data | rd_lane_data[l];
  end

endmodule
