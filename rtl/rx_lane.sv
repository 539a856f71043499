// rx_lane: one lane's receive logic, the hardened unit placed beside each lane's analog side.
//
// The lane retimes its groups into words, checks them, runs its own DLL controller and PI code
// scan, and counts its payload words and errors. It takes part in the training step that rx_ctrl
// broadcasts when `tsel` names it and answers on `sts`, and otherwise keeps its state, so one lane
// can be retrained while the others carry traffic. rx_ctrl reads its status registers over the
// narrow read bus (register map in regs).
//
// Pair setting (`pair` high, rx_top's BITS_PER_PATH = 2): lanes 2p and 2p+1 are the two bits of
// clock path p. The path's DLL is lane 2p's dll_ctrl; lane 2p+1's stays idle and takes the path's
// lock and failure flags from its partner (`p_dll`), so both bits answer a lock step alike and a
// range failure takes out both. The clock path is the unit of lock: a step naming one bit moves
// the path's DLL too, unless the other bit is in service (`p_valid`, or this lane's own rx_valid
// when the partner is named): then the DLL keeps running and locked, and the bit retrains its PI
// code and alignment under its partner's traffic (at code 0 the taps would move 110-267 ps).
//
// Out of service: STEP_OUT naming the lane (or its path's first bit) stops its DLL, deskew and
// service until a clear step names it again; it then takes part in no step.
module rx_lane import rx_pkg::*; (
  input  logic        clk250,       // forwarded clock / 4
  input  logic        clk250q,      // clk250 delayed 1 ns
  input  logic        clk125,       // word clock, rising edges on clk250's
  input  logic        reset,        // asynchronous, active high
  input  logic [4:0]  lane_id,
  input  logic        pair,         // tied: two bits a clock path, lane_id[0] the second bit
  input  logic        p_valid,      // pair: the partner bit's rx_valid
  input  logic [3:0]  p_dll,        // pair: the path's DLL flags from bit 2p: locked, lost, fail_lo, fail_hi
  output logic [3:0]  dll_st,       // this lane's DLL flags, as p_dll
  input  logic [7:0]  q,            // the 8-bit group, q0 (o0) ... q7 (e3)
  input  logic        clk250_lane,  // the group clock (clk4)
  input  logic        late,         // DLL phase detector
  output logic [6:0]  dac_code,
  output logic [5:0]  pi_code,
  output logic [15:0] rx_word,      // word register, bit 0 first in time
  output logic        rx_valid,
  input  logic [2:0]  step,
  input  logic [5:0]  tsel,
  input  logic        freeze,
  input  logic        manual,
  input  logic        cnt_clr,
  input  logic [6:0]  man_dac,
  input  logic [5:0]  man_pi,
  output logic [2:0]  sts,
  input  logic [4:0]  rd_lane,
  input  logic [2:0]  rd_addr,
  output logic [15:0] rd_data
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

  // rx_ctrl's controls, registered at the lane. A STEP_OUT leaves the step in force (lstep, mine)
  // as it was and takes the unit it names out.
  logic [2:0] lstep;
  logic       mine, dmine, dhold, out, frz, man, clr, second;
  logic [6:0] mdac;
  logic [5:0] mpi;
  logic       named, pnamed, rx_valid_r;
  assign second = pair && lane_id[0];
  assign named  = tsel[4:0] == lane_id;
  assign pnamed = pair && tsel[4:0] == (lane_id ^ 5'd1);
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125) begin
      lstep <= STEP_IDLE;  mine <= 1'b0;  dmine <= 1'b0;  dhold <= 1'b0;  out <= 1'b0;
      frz <= 1'b0;  man <= 1'b0;  clr <= 1'b0;  mdac <= 7'd0;  mpi <= 6'd0;
    end else begin
      if (step != STEP_OUT) begin
        lstep <= step;
        mine  <= tsel[5] || named;
        // the path's DLL takes part when either bit is named, and holds when the bit not named
        // is in service
        dmine <= tsel[5] || named || pnamed;
        dhold <= pair && !tsel[5] && (named ? p_valid : rx_valid_r);
      end
      // out by STEP_OUT naming the unit; back at the first clock of a clear step naming the lane
      if (step == STEP_OUT && (named || pnamed)) out <= 1'b1;
      else if (step == STEP_CLEAR && lstep != STEP_CLEAR && (tsel[5] || named)) out <= 1'b0;
      frz   <= freeze;
      man   <= manual;
      clr   <= cnt_clr;
      mdac  <= man_dac;
      mpi   <= man_pi;
    end

  // the step this lane takes part in, and its path's DLL
  logic [2:0] act, act_d, dact;
  logic       align_en, dsk_clear, dsk_start;
  assign act       = (mine && !out) ? lstep : STEP_IDLE;
  assign dact      = (dmine && !dhold && !out) ? lstep : STEP_IDLE;
  assign align_en  = act == STEP_ALIGN;
  assign dsk_clear = act == STEP_CLEAR || out;
  assign dsk_start = act == STEP_SCAN && act_d != STEP_SCAN;

  // DLL run and service state (in the pair setting the second bit's own DLL never runs)
  logic dll_run, serve;
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125) begin
      act_d <= STEP_IDLE;  dll_run <= 1'b0;  serve <= 1'b0;  rx_valid_r <= 1'b0;
    end else begin
      act_d <= act;
      if (man || out || dact == STEP_CLEAR)      dll_run <= 1'b0;
      else if (dact == STEP_LOCK && !second)     dll_run <= 1'b1;
      if (man || out || act == STEP_CLEAR || act == STEP_ALIGN) serve <= 1'b0;
      else if (act == STEP_SERVE)                serve <= 1'b1;
      rx_valid_r <= man || serve;
    end
  assign rx_valid = rx_valid_r;

  // stuck lane: in the clear step, a word register that holds one value for STUCK_WC word clocks
  logic [15:0] w_prev;
  logic [5:0]  same;
  logic        chg, stuck;
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125) begin
      w_prev <= 16'h0;  same <= 6'd0;  chg <= 1'b0;  stuck <= 1'b0;
    end else begin
      w_prev <= rx_word;
      if (act == STEP_CLEAR && act_d != STEP_CLEAR) begin
        same <= 6'd0;  chg <= 1'b0;  stuck <= 1'b0;
      end else if (act == STEP_CLEAR && !chg && !stuck) begin
        if (rx_word != w_prev)                    chg <= 1'b1;
        else if (same == 6'(STUCK_WC - 1))        stuck <= 1'b1;
        else                                      same <= same + 6'd1;
      end
    end

  // blocks
  logic        pick, take, chk_valid, chk_err, chk_masked;
  logic        aligned, edge_fall, locked, lost, fail_lo, fail_hi, dsk_done, no_pass, vfail;
  logic [3:0]  slip;
  logic [31:0] pmap;
  logic [4:0]  win_start;
  logic [5:0]  win_len;

  retime_2to1 u_rt (
    .clk250, .clk250q, .clk125, .rst250, .rst125, .q, .clk250_lane, .pick,
    .align_en, .word(rx_word), .aligned, .slip, .edge_fall
  );

  // in service every word is judged; in training, deskew chooses
  prbs7_chk u_chk (
    .clk(clk125), .rst(rst125), .w(rx_word), .take(take || rx_valid),
    .valid(chk_valid), .err(chk_err), .masked(chk_masked)
  );

  dll_ctrl u_dll (
    .clk(clk125), .rst(rst125), .run(dll_run), .freeze(frz), .manual(man), .man_code(mdac),
    .late, .clr, .code(dac_code), .locked, .lost, .fail_lo, .fail_hi
  );
  assign dll_st = {locked, lost, fail_lo, fail_hi};

  // the path's DLL flags: this lane's own, or in the pair setting the first bit's
  logic plk, plost, pflo, pfhi;
  assign {plk, plost, pflo, pfhi} = second ? p_dll : {locked, lost, fail_lo, fail_hi};

  deskew u_dsk (
    .clk(clk125), .rst(rst125), .clear(dsk_clear), .start(dsk_start), .freeze(frz), .manual(man), .man_code(mpi),
    .chk_valid(chk_valid && !rx_valid), .chk_err, .take, .code(pi_code), .pick,
    .done(dsk_done), .no_pass, .vfail, .pmap, .win_start, .win_len
  );

  // payload words and errors in service
  logic [15:0] err_cnt, word_cnt;
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125) begin
      err_cnt <= 16'd0;  word_cnt <= 16'd0;
    end else if (clr || act == STEP_CLEAR) begin
      err_cnt <= 16'd0;  word_cnt <= 16'd0;
    end else if (rx_valid && chk_valid) begin
      if (word_cnt != 16'hFFFF)            word_cnt <= word_cnt + 16'd1;
      if (chk_err && err_cnt != 16'hFFFF)  err_cnt  <= err_cnt + 16'd1;
    end

  // answer to the step, or lock loss and service outside one. A clear step is done once the
  // lane's blocks have stopped with their flags down (the DLL's unless it holds for the partner)
  // and its words have changed; a stuck lane answers its failure.
  logic [1:0] ans;
  always_comb
    case (act)
      STEP_CLEAR: ans = (stuck && act_d == STEP_CLEAR) ? ANS_FAIL1 :   // not the last run's flag
                        ((!dhold && (dll_run || plk || plost || pflo || pfhi)) || dsk_done ||
                         no_pass || vfail || aligned || serve || !chg) ? ANS_BUSY : ANS_DONE;
      STEP_LOCK:  ans = pflo ? ANS_FAIL1 : pfhi ? ANS_FAIL2 : plk ? ANS_DONE : ANS_BUSY;
      STEP_SCAN:  ans = no_pass ? ANS_FAIL1 : vfail ? ANS_FAIL2 : dsk_done ? ANS_DONE : ANS_BUSY;
      STEP_ALIGN: ans = aligned ? ANS_DONE : ANS_BUSY;
      STEP_SERVE: ans = serve ? ANS_DONE : ANS_BUSY;
      default:    ans = {plost, serve};
    endcase

  // edge_fall comes from the clk250 domain: registered on the word clock before the read
  // multiplexer, which it would otherwise have to cross in one clk250 period. It changes only at a
  // capture-edge choice, so the lag does not matter.
  logic ef_r;
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125) begin
      sts <= 3'b000;  ef_r <= 1'b0;
    end else begin
      sts  <= {plk, ans};
      ef_r <= edge_fall;
    end

  // status registers
  always_ff @(posedge clk125 or posedge rst125)
    if (rst125)                 rd_data <= 16'h0;
    else if (rd_lane != lane_id) rd_data <= 16'h0;
    else
      case (rd_addr)
        3'd0: rd_data <= {5'd0, out, stuck, aligned, dsk_done, vfail, no_pass, pfhi, pflo, rx_valid_r,
                          plost, plk};
        3'd1: rd_data <= {2'b00, pi_code, 1'b0, dac_code};
        3'd2: rd_data <= err_cnt;
        3'd3: rd_data <= word_cnt;
        3'd4: rd_data <= {11'd0, ef_r, slip};
        3'd5: rd_data <= {2'b00, win_len, 3'b000, win_start};
        3'd6: rd_data <= pmap[15:0];
        default: rd_data <= pmap[31:16];
      endcase

endmodule
