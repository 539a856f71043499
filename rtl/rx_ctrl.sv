// rx_ctrl: the receiver's shared controller, train_seq and regs, on the word clock.
module rx_ctrl import rx_pkg::*; #(
  parameter int LANES = 16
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
  output logic [4:0]         tsel,
  output logic               freeze, manual, cnt_clr,
  output logic [6:0]         man_dac,
  output logic [5:0]         man_pi,
  input  logic [LANES*3-1:0] sts,
  output logic [3:0]         rd_lane,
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

  logic        start, realign, one, busy, all_locked, any_lost;
  logic [3:0]  lane, fail_lane;
  logic [15:0] train_clks;

  train_seq #(.LANES(LANES)) u_seq (
    .clk(clk125), .rst, .start, .realign, .one, .lane, .manual, .sts, .step, .tsel, .busy,
    .trained, .fail_code, .fail_lane, .train_clks, .all_locked, .any_lost
  );

  regs u_regs (
    .clk(clk125), .rst, .addr(reg_addr), .we(reg_we), .wdata(reg_wdata), .rdata(reg_rdata),
    .start, .realign, .one, .lane, .freeze, .manual, .cnt_clr, .man_dac, .man_pi,
    .rd_lane, .rd_addr, .rd_data, .all_locked, .trained, .busy, .any_lost, .fail_code, .fail_lane,
    .step, .train_clks
  );

endmodule
