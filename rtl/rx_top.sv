// rx_top: receive logic of pulseringlane for LANES lanes.
//
// Per lane: retime_2to1 (lane clock to the common 250 MHz, 2:1, bit-slip, word register on
// clk125), prbs7_chk, dll_ctrl (the lane's own DLL: `late` in, DAC code out), deskew (PI code).
// Shared: train_seq and regs. Clocks (ideal in the logic bench; from the common clock block, which
// comes with the latency issue): clk250 = forwarded clock / 4, clk250q = clk250 delayed 1 ns (90
// degrees), clk125 = forwarded clock / 8 with its rising edges on clk250's rising edges.
// Reset: `reset` is asynchronous, active high; each clock domain releases it through two flops.
//
// Per-lane buses are packed lane 0 lowest: q[8*l +: 8], dac_code[7*l +: 7], pi_code[6*l +: 6],
// rx_word[16*l +: 16]. rx_word is the lane's word register, bit 0 first in time; rx_valid rises
// when training is done (or in manual mode).
module rx_top import rx_pkg::*; #(
  parameter int LANES   = 16,
  parameter int DLL_UPD = 8       // word clocks between DLL updates (dll_ctrl)
) (
  input  logic                clk250,
  input  logic                clk250q,
  input  logic                clk125,
  input  logic                reset,
  input  logic [LANES*8-1:0]  q,            // per lane: the 8-bit group, q0 (o0) ... q7 (e3)
  input  logic [LANES-1:0]    clk250_lane,  // per lane: its group clock (clk4)
  input  logic [LANES-1:0]    late,         // per lane: DLL phase detector
  output logic [LANES*7-1:0]  dac_code,     // per lane: bias DAC code
  output logic [LANES*6-1:0]  pi_code,      // per lane: PI code
  output logic [LANES*16-1:0] rx_word,
  output logic                rx_valid,
  output logic                trained,
  output logic [3:0]          fail_code,
  // register port (word clock)
  input  logic [7:0]          reg_addr,
  input  logic                reg_we,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata
);

  // reset release, one synchroniser a clock domain
  logic [1:0] r125, r250;
  logic       rst125, rst250;
  always_ff @(posedge clk125 or posedge reset)
    if (reset) r125 <= 2'b11;
    else       r125 <= {r125[0], 1'b0};
  always_ff @(posedge clk250 or posedge reset)
    if (reset) r250 <= 2'b11;
    else       r250 <= {r250[0], 1'b0};
  assign rst125 = r125[1];
  assign rst250 = r250[1];

  // control and status
  logic             start, freeze, manual, cnt_clr, realign;
  logic [6:0]       man_dac;
  logic [5:0]       man_pi;
  logic             dll_run, dsk_start, align_en, busy;
  logic [3:0]       fail_lane;
  logic [15:0]      train_clks, words;
  logic [LANES-1:0] locked, lost, fail_lo, fail_hi, dsk_done, no_pass, vfail, aligned, edge_fall;
  logic [LANES*7-1:0]  dll_code;
  logic [LANES*16-1:0] err_cnt;
  logic [LANES*4-1:0]  slip;
  logic [LANES*6-1:0]  win_len;

  assign rx_valid = trained || manual;

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    logic [15:0] word;
    logic        pick, take, chk_valid, chk_err, chk_masked;
    logic [31:0] pmap;
    logic [4:0]  win_start;

    retime_2to1 u_rt (
      .clk250, .clk250q, .clk125, .rst250, .rst125,
      .q(q[8*l +: 8]), .clk250_lane(clk250_lane[l]), .pick, .align_en,
      .word, .aligned(aligned[l]), .slip(slip[4*l +: 4]), .edge_fall(edge_fall[l])
    );

    // in service every word is judged; in training, deskew chooses
    prbs7_chk u_chk (
      .clk(clk125), .rst(rst125), .w(word), .take(take || rx_valid),
      .valid(chk_valid), .err(chk_err), .masked(chk_masked)
    );

    dll_ctrl #(.UPD(DLL_UPD)) u_dll (
      .clk(clk125), .rst(rst125), .run(dll_run), .freeze, .late(late[l]), .clr(cnt_clr),
      .code(dll_code[7*l +: 7]), .locked(locked[l]), .lost(lost[l]), .fail_lo(fail_lo[l]),
      .fail_hi(fail_hi[l])
    );

    deskew u_dsk (
      .clk(clk125), .rst(rst125), .start(dsk_start), .freeze, .manual, .man_code(man_pi),
      .chk_valid(chk_valid && !rx_valid), .chk_err, .take, .code(pi_code[6*l +: 6]), .pick,
      .done(dsk_done[l]), .no_pass(no_pass[l]), .vfail(vfail[l]),
      .pmap, .win_start, .win_len(win_len[6*l +: 6])
    );

    // payload error count in service
    always_ff @(posedge clk125 or posedge rst125)
      if (rst125)                 err_cnt[16*l +: 16] <= 16'd0;
      else if (cnt_clr || start)  err_cnt[16*l +: 16] <= 16'd0;
      else if (rx_valid && chk_valid && chk_err && err_cnt[16*l +: 16] != 16'hFFFF)
        err_cnt[16*l +: 16] <= err_cnt[16*l +: 16] + 16'd1;

    assign dac_code[7*l +: 7] = manual ? man_dac : dll_code[7*l +: 7];
    assign rx_word[16*l +: 16] = word;
  end

  // judged words in service (the same for every lane)
  logic chk_any;
  assign chk_any = g_lane[0].chk_valid;
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125)                                   words <= 16'd0;
    else if (cnt_clr || start)                    words <= 16'd0;
    else if (rx_valid && chk_any && words != 16'hFFFF) words <= words + 16'd1;

  train_seq #(.LANES(LANES)) u_seq (
    .clk(clk125), .rst(rst125), .start, .realign, .manual, .locked, .fail_lo, .fail_hi,
    .dsk_done, .no_pass, .vfail, .aligned, .dll_run, .dsk_start, .align_en,
    .busy, .trained, .fail_code, .fail_lane, .train_clks
  );

  regs #(.LANES(LANES)) u_regs (
    .clk(clk125), .rst(rst125), .addr(reg_addr), .we(reg_we), .wdata(reg_wdata), .rdata(reg_rdata),
    .start, .freeze, .manual, .cnt_clr, .realign, .man_dac, .man_pi,
    .locked, .lost, .dsk_fail(no_pass | vfail), .trained, .busy, .fail_code, .fail_lane, .words,
    .train_clks, .dac_code, .pi_code, .err_cnt, .slip, .edge_fall, .win_len
  );

endmodule
