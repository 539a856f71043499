// rx_top: receive logic of pulseringlane, LANES data bits on LANES + SPARE * BITS_PER_PATH rx_lanes,
// one rx_ctrl and the repair mux.
//
// Bit-lanes NB = LANES + SPARE * BITS_PER_PATH, clock paths NP = NB / BITS_PER_PATH; path p carries
// bit-lanes p * BITS_PER_PATH on. With two bits a clock path (pair setting) bit-lane 2p's dll_ctrl
// is the path's: late[p] goes to it and dac_code[p] comes from it; bit-lane 2p+1 takes its lock and
// failure flags. The spare unit is the last (bit-lanes LANES ..). Per-lane buses are packed lowest
// first and stay per physical lane: q[8*l +: 8], clk250_lane[l], pi_code[6*l +: 6]; per path:
// late[p], dac_code[7*p +: 7]. The words leave through the repair mux by output position:
// rx_word[16*i +: 16] and rx_valid[i] for data bit i (0 .. LANES-1). The lanes' read-bus data is
// zero unless the lane is selected, so the bus is their OR, registered here for each half of the
// lanes (a row of the floorplan) before rx_ctrl ORs the two: across seventeen lanes the one-clock OR
// from a lane's register to rx_ctrl's missed setup at the slow corner.
module rx_top import rx_pkg::*; #(
  parameter int LANES         = 16,
  parameter int BITS_PER_PATH = 1,   // 1, or 2 (pair setting)
  parameter int SPARE         = 1,   // spare units (clock paths): 0 or 1
  localparam int NB = LANES + SPARE * BITS_PER_PATH,
  localparam int NP = NB / BITS_PER_PATH
) (
  input  logic                clk250,
  input  logic                clk250q,
  input  logic                clk125,
  input  logic                reset,
  input  logic [NB*8-1:0]     q,
  input  logic [NB-1:0]       clk250_lane,
  input  logic [NP-1:0]       late,
  output logic [NP*7-1:0]     dac_code,
  output logic [NB*6-1:0]     pi_code,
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
  logic [5:0]         tsel;
  logic               freeze, manual, cnt_clr;
  logic [6:0]         man_dac;
  logic [5:0]         man_pi;
  logic [NB*3-1:0]    sts;
  logic [4:0]         rd_lane;
  logic [2:0]         rd_addr;
  logic [15:0]        rd_data;
  logic [15:0]        rd_lane_data [NB];
  logic [NB*16-1:0]   lane_word;
  logic [NB-1:0]      lane_valid;
  logic [NB*7-1:0]    lane_dac;
  logic [3:0]         dll_st [NB];

  rx_ctrl #(.LANES(NB), .BPP(BITS_PER_PATH)) u_ctrl (
    .clk125, .reset, .reg_addr, .reg_we, .reg_wdata, .reg_rdata, .trained, .fail_code, .step,
    .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi, .sts, .rd_lane, .rd_addr, .rd_data
  );

  localparam bit PAIR = BITS_PER_PATH == 2;
  for (genvar l = 0; l < NB; l++) begin : g_lane
    localparam int P = l / BITS_PER_PATH;
    localparam int PARTNER = PAIR ? (l ^ 1) : l;
    logic lane_late;
    assign lane_late = (PAIR && l % 2 == 1) ? 1'b0 : late[P];
    rx_lane u_lane (
      .clk250, .clk250q, .clk125, .reset, .lane_id(5'(l)), .pair(PAIR),
      .p_valid(PAIR ? lane_valid[PARTNER] : 1'b0), .p_dll(PAIR ? dll_st[PARTNER] : 4'h0),
      .dll_st(dll_st[l]),
      .q(q[8*l +: 8]), .clk250_lane(clk250_lane[l]), .late(lane_late),
      .dac_code(lane_dac[7*l +: 7]), .pi_code(pi_code[6*l +: 6]), .rx_word(lane_word[16*l +: 16]),
      .rx_valid(lane_valid[l]), .step, .tsel, .freeze, .manual, .cnt_clr, .man_dac, .man_pi,
      .sts(sts[3*l +: 3]), .rd_lane, .rd_addr, .rd_data(rd_lane_data[l])
    );
  end

  // each path's DAC code from its first bit-lane
  for (genvar p = 0; p < NP; p++) begin : g_path
    assign dac_code[7*p +: 7] = lane_dac[7*(p*BITS_PER_PATH) +: 7];
  end

  // the words by output position, through the repair map
  if (SPARE == 0) begin : g_nospare
    assign rx_word  = lane_word;
    assign rx_valid = lane_valid;
  end else begin : g_repair
    repair_mux #(.LANES(LANES), .BPP(BITS_PER_PATH), .NB(NB)) u_mux (
      .clk125, .reset, .step, .tsel, .word_in(lane_word), .valid_in(lane_valid),
      .word_out(rx_word), .valid_out(rx_valid)
    );
  end

  // read bus: the OR of each half of the lanes, registered
  localparam int HALF = (NB + 1) / 2;
  logic [15:0] rd_lo, rd_hi, rd_lo_r, rd_hi_r;
  always_comb begin
    rd_lo = 16'h0;  rd_hi = 16'h0;
    for (int l = 0; l < NB; l++)
      if (l < HALF) rd_lo = rd_lo | rd_lane_data[l];
      else          rd_hi = rd_hi | rd_lane_data[l];
  end
  logic [1:0] r125;
  always_ff @(posedge clk125 or posedge reset)
    if (reset) r125 <= 2'b11;
    else       r125 <= {r125[0], 1'b0};
  always_ff @(posedge clk125 or posedge r125[1])
    if (r125[1]) begin
      rd_lo_r <= 16'h0;  rd_hi_r <= 16'h0;
    end else begin
      rd_lo_r <= rd_lo;  rd_hi_r <= rd_hi;
    end
  assign rd_data = rd_lo_r | rd_hi_r;

endmodule
