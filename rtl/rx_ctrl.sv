// rx_ctrl: the receiver's shared controller, train_seq and regs, on the word clock. LANES bit-lanes
// (the spare unit's included) in units of BPP bits (the clock path; the unit of repair). The repair
// map leaves on step and tsel (STEP_OUT), so no per-lane bus leaves rx_ctrl.
module rx_ctrl import rx_pkg::*; #(
  parameter int LANES = 17,
  parameter int BPP   = 1
) (
  input  logic               clk125,
  input  logic               reset,
  input  logic [7:0]         reg_addr,
  input  logic               reg_we,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,
  output logic               trained,
  output logic [3:0]         fail_code,
  output logic [2:0]         step,
  output logic [5:0]         tsel,
  output logic               freeze, manual, cnt_clr,
  output logic [6:0]         man_dac,
  output logic [5:0]         man_pi,
  input  logic [LANES*3-1:0] sts,
  output logic [4:0]         rd_lane,
  output logic [2:0]         rd_addr,
  input  logic [15:0]        rd_data
);

  // reset release
  logic [1:0] r125;
  logic       rst;
  always_ff @(posedge clk125 or posedge reset)
    if (reset) r125 <= 2'b11;
    else       r125 <= {r125[0], 1'b0};
  assign rst = r125[1];

  logic        start, realign, one, norep, busy, all_locked, any_lost, rep_valid;
  logic [4:0]  lane, fail_lane, rep_lane;
  logic [3:0]  rep_code;
  logic [15:0] train_clks;

  train_seq #(.LANES(LANES), .BPP(BPP)) u_seq (
    .clk(clk125), .rst, .start, .realign, .one, .lane, .manual, .norep, .sts, .step, .tsel, .busy,
    .trained, .fail_code, .fail_lane, .train_clks, .all_locked, .any_lost, .rep_valid, .rep_lane,
    .rep_code
  );

  regs u_regs (
    .clk(clk125), .rst, .addr(reg_addr), .we(reg_we), .wdata(reg_wdata), .rdata(reg_rdata),
    .start, .realign, .one, .norep, .lane, .freeze, .manual, .cnt_clr, .man_dac, .man_pi,
    .rd_lane, .rd_addr, .rd_data, .all_locked, .trained, .busy, .any_lost, .fail_code, .fail_lane,
    .step, .train_clks, .rep_valid, .rep_lane, .rep_code
  );

endmodule
