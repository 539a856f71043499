// train_seq: the receiver's training sequence, run on every lane or on one, on the word clock.
//
// A training broadcasts its steps to the lanes it names (CLEAR, LOCK, SCAN, ALIGN, SERVE; rx_pkg)
// and moves on when every one of them answers done, so a retrain never reads the last run's
// flags: CLEAR waits until each lane's blocks have stopped with their flags down before LOCK
// restarts them. A lane's answer arrives three word clocks after the step it answers (the lane
// registers the step and its answer, and the answers are registered here on arrival); one more
// register turns the answers into each kind's "any lane" flag and lowest lane, so that no search
// over the lanes shares a word clock with the sequence's decision, and answers are read only once
// the step and lane selection of four clocks back are the ones in force.
//
// Repair. The lanes are LANES bit-lanes in units of BPP (one lane, or a clock path's two bits), the
// last unit the spare. In a training of every lane, the first unit that fails (DLL range failure,
// stuck lane, no passing code, errors at the trained code) is taken out: one STEP_OUT names its
// first bit-lane (the lanes stop it, rx_top's repair mux maps the spare in), the map and the
// failure code are kept for the register block (rep_*), and the step goes on with the other units,
// which are not restarted. A second failure, a failure in a one-lane training or with repair off
// (`norep`), a loss of lock or a time-out stops the sequence in FAIL with its failure code (rx_pkg)
// and the lowest failing lane. Failures seen at one clock are taken in order of failure code. The
// map is cleared by a start of every lane.
// Budget (word clocks): lock <= 400 (walk-up: at most 16 updates up, 8 down, 8 to lock, 8 clocks
// an update); scan 64 codes x 39 words = 2496, window search and centre 68, walk and verify <= 71;
// alignment <= 2 marker periods (128); each step adds about 4 for its hand-over. The time-outs sit
// above these with margin; the lock time-out counts from the start, CLEAR included (at least one
// word change a lane, STUCK_WC word clocks for a stuck one); the scan's, the alignment's and the
// service step's each from their own first clock.
module train_seq import rx_pkg::*; #(
  parameter int LANES     = 17,  // bit-lanes, the spare unit's included
  parameter int BPP       = 1,   // bit-lanes a unit (a clock path): 1 or 2
  parameter int LOCK_TMO  = 600,
  parameter int SCAN_TMO  = 2800,
  parameter int ALIGN_TMO = 200
) (
  input  logic               clk,        // word clock
  input  logic               rst,        // active high
  input  logic               start,      // pulse: (re)start training
  input  logic               realign,    // pulse: in DONE, run the alignment step again
  input  logic               one,        // with start or realign: only lane `lane`
  input  logic [4:0]         lane,
  input  logic               manual,     // manual codes: training does not run
  input  logic               norep,      // no repair: the first failure ends training
  input  logic [LANES*3-1:0] sts,        // lane answers (rx_pkg)
  output logic [2:0]         step,
  output logic [5:0]         tsel,
  output logic               busy,
  output logic               trained,    // DONE, with every lane in service (but the one out)
  output logic [3:0]         fail_code,
  output logic [4:0]         fail_lane,
  output logic [15:0]        train_clks, // word clocks from start to DONE or FAIL (not in a realign)
  output logic               all_locked,
  output logic               any_lost,   // a lane outside a step reports a loss of lock
  output logic               rep_valid,  // a unit is taken out
  output logic [4:0]         rep_lane,   // ... its first bit-lane
  output logic [3:0]         rep_code    // ... and its failure code
);

  typedef enum logic [2:0] {T_IDLE, T_CLEAR, T_LOCK, T_SCAN, T_ALIGN, T_SERVE, T_DONE, T_FAIL} st_t;
  st_t st;
  logic [11:0]      tmo;
  logic             timing;
  logic [LANES-1:0] svc;      // lanes put into service
  logic [5:0]       tsel_t;   // the training's lane selection (tsel but for STEP_OUT)
  logic [LANES-1:0] out_r;    // the bit-lanes of the unit taken out

  // the lanes' answers, registered, and the step and selection that they belong to
  logic [LANES*3-1:0] sts_r;
  logic [2:0]         step_p1, step_p2, step_p3, step_p4;
  logic [5:0]         tsel_p1, tsel_p2, tsel_p3, tsel_p4;
  logic               fresh;
  // every one of the four clocks back: a STEP_OUT between two clocks of one step counts as a change
  assign fresh = (step_p1 == step) && (step_p2 == step) && (step_p3 == step) && (step_p4 == step) &&
                 (tsel_p1 == tsel) && (tsel_p2 == tsel) && (tsel_p3 == tsel) && (tsel_p4 == tsel);

  // answers, per lane, of the lanes the training names and has not taken out
  logic [LANES-1:0] act, sel_p3, lk, nlk, nd, f1, f2, lost_v;
  for (genvar l = 0; l < LANES; l++) begin : g_ans
    logic [2:0] s;
    assign s         = sts_r[3*l +: 3];
    assign act[l]    = (tsel_t[5] || tsel_t[4:0] == 5'(l)) && !out_r[l];
    assign sel_p3[l] = tsel_p3[5] || tsel_p3[4:0] == 5'(l);
    assign lk[l]     = s[2];
    assign nlk[l]    = act[l] && !s[2];
    assign nd[l]     = act[l] && s[1:0] != ANS_DONE;
    assign f1[l]     = act[l] && s[1:0] == ANS_FAIL1;
    assign f2[l]     = act[l] && s[1:0] == ANS_FAIL2;
    assign lost_v[l] = (step_p3 == STEP_IDLE || !sel_p3[l]) && s[1] && !out_r[l];
  end

  // lowest set lane of a vector
  function automatic logic [4:0] lowest(input logic [LANES-1:0] v);
    lowest = 5'd0;
    for (int l = LANES - 1; l >= 0; l--)
      if (v[l]) lowest = 5'(l);
  endfunction

  // the answers by kind, registered: any lane, and the lowest
  logic       a_nlk, a_nd, a_f1, a_f2;
  logic [4:0] l_nlk, l_nd, l_f1, l_f2;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      a_nlk <= 1'b0;  a_nd <= 1'b0;  a_f1 <= 1'b0;  a_f2 <= 1'b0;
      l_nlk <= 5'd0;  l_nd <= 5'd0;  l_f1 <= 5'd0;  l_f2 <= 5'd0;
    end else begin
      a_nlk <= |nlk;  a_nd <= |nd;  a_f1 <= |f1;  a_f2 <= |f2;
      l_nlk <= lowest(nlk);  l_nd <= lowest(nd);  l_f1 <= lowest(f1);  l_f2 <= lowest(f2);
    end

  assign busy = (st == T_CLEAR) || (st == T_LOCK) || (st == T_SCAN) || (st == T_ALIGN) ||
                (st == T_SERVE);

  logic [11:0] tmo_max;
  always_comb
    case (st)
      T_SCAN:  tmo_max = 12'(SCAN_TMO);
      T_ALIGN, T_SERVE: tmo_max = 12'(ALIGN_TMO);
      default: tmo_max = 12'(LOCK_TMO);
    endcase

  // next state, failure, repair and lane selection
  st_t        st_n;
  logic [3:0] code_n, kind;
  logic [4:0] lane_n, flane;
  logic [5:0] tsel_n;
  logic       failed, take_out, clr_map;
  always_comb begin
    st_n = st;  code_n = fail_code;  lane_n = fail_lane;  tsel_n = tsel_t;
    failed = 1'b0;  kind = FAIL_NONE;  flane = 5'd0;  take_out = 1'b0;  clr_map = 1'b0;
    if (manual)
      st_n = T_IDLE;
    else if (start) begin
      st_n = T_CLEAR;  code_n = FAIL_NONE;  lane_n = 5'd0;  tsel_n = one ? {1'b0, lane} : TSEL_ALL;
      clr_map = !one;
    end else if (realign && st == T_DONE) begin
      st_n = T_ALIGN;  tsel_n = one ? {1'b0, lane} : TSEL_ALL;
    end else if (busy && fresh) begin
      // failures in order of failure code, then the step's end, then its time-out
      if (st == T_LOCK && a_f1) begin
        failed = 1'b1;  kind = FAIL_RANGE_LO;  flane = l_f1;
      end else if (st == T_LOCK && a_f2) begin
        failed = 1'b1;  kind = FAIL_RANGE_HI;  flane = l_f2;
      end else if (st == T_SCAN && a_f1) begin
        failed = 1'b1;  kind = FAIL_NO_PASS;  flane = l_f1;
      end else if (st == T_SCAN && a_f2) begin
        failed = 1'b1;  kind = FAIL_VERIFY;  flane = l_f2;
      end else if ((st == T_SCAN || st == T_ALIGN) && a_nlk) begin
        st_n = T_FAIL;  code_n = FAIL_LOCK_LOST;  lane_n = l_nlk;
      end else if (st == T_CLEAR && a_f1) begin
        failed = 1'b1;  kind = FAIL_STUCK;  flane = l_f1;
      end else if (!a_nd)
        case (st)
          T_CLEAR: st_n = T_LOCK;
          T_LOCK:  st_n = T_SCAN;
          T_SCAN:  st_n = T_ALIGN;
          T_ALIGN: st_n = T_SERVE;
          default: st_n = T_DONE;
        endcase
      else if (tmo >= tmo_max) begin
        st_n = T_FAIL;  lane_n = l_nd;
        case (st)
          T_SCAN:           code_n = FAIL_SCAN_TMO;
          T_ALIGN, T_SERVE: code_n = FAIL_ALIGN_TMO;
          default:          code_n = FAIL_LOCK_TMO;
        endcase
      end
      // a repairable failure: the first of a training of every lane takes its unit out
      if (failed) begin
        if (!norep && !rep_valid && tsel_t[5]) take_out = 1'b1;
        else begin
          st_n = T_FAIL;  code_n = kind;  lane_n = flane;
        end
      end
    end
    if (st_n == T_IDLE || st_n == T_DONE || st_n == T_FAIL) tsel_n = TSEL_ALL;
  end

  // the unit's first bit-lane
  logic [4:0] unit_n;
  assign unit_n = (BPP == 2) ? {flane[4:1], 1'b0} : flane;

  // the step broadcast for a state
  function automatic logic [2:0] step_of(input st_t s);
    case (s)
      T_CLEAR: step_of = STEP_CLEAR;
      T_LOCK:  step_of = STEP_LOCK;
      T_SCAN:  step_of = STEP_SCAN;
      T_ALIGN: step_of = STEP_ALIGN;
      T_SERVE: step_of = STEP_SERVE;
      default: step_of = STEP_IDLE;
    endcase
  endfunction

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      st <= T_IDLE;  tmo <= 12'd0;  timing <= 1'b0;  svc <= '0;
      step <= STEP_IDLE;  tsel <= TSEL_ALL;  tsel_t <= TSEL_ALL;
      sts_r <= '0;
      step_p1 <= STEP_IDLE;  step_p2 <= STEP_IDLE;  step_p3 <= STEP_IDLE;  step_p4 <= STEP_IDLE;
      tsel_p1 <= TSEL_ALL;   tsel_p2 <= TSEL_ALL;   tsel_p3 <= TSEL_ALL;   tsel_p4 <= TSEL_ALL;
      trained <= 1'b0;  fail_code <= FAIL_NONE;  fail_lane <= 5'd0;  train_clks <= 16'd0;
      all_locked <= 1'b0;  any_lost <= 1'b0;
      rep_valid <= 1'b0;  rep_lane <= 5'd0;  rep_code <= FAIL_NONE;  out_r <= '0;
    end else begin
      st <= st_n;  tsel_t <= tsel_n;
      step <= take_out ? STEP_OUT : step_of(st_n);
      tsel <= take_out ? {1'b0, unit_n} : tsel_n;
      fail_code <= code_n;  fail_lane <= lane_n;
      sts_r <= sts;
      step_p1 <= step;  step_p2 <= step_p1;  step_p3 <= step_p2;  step_p4 <= step_p3;
      tsel_p1 <= tsel;  tsel_p2 <= tsel_p1;  tsel_p3 <= tsel_p2;  tsel_p4 <= tsel_p3;
      all_locked <= &(lk | out_r);
      any_lost   <= |lost_v;

      // the map: the unit taken out, and why
      if (clr_map) begin
        rep_valid <= 1'b0;  rep_lane <= 5'd0;  rep_code <= FAIL_NONE;
      end else if (take_out) begin
        rep_valid <= 1'b1;  rep_lane <= unit_n;  rep_code <= kind;
      end
      for (int l = 0; l < LANES; l++)
        out_r[l] <= rep_valid && 5'(l / BPP) == 5'(rep_lane / BPP);

      // step time: from the start and from the scan's, alignment's and service step's first clocks
      if (start || realign || st_n == T_SCAN && st != T_SCAN || st_n == T_ALIGN && st != T_ALIGN ||
          st_n == T_SERVE && st != T_SERVE)
        tmo <= 12'd0;
      else if (tmo != 12'hFFF)
        tmo <= tmo + 12'd1;

      // training time: from the start to DONE or FAIL
      if (!manual && start) begin
        train_clks <= 16'd0;  timing <= 1'b1;
      end else if (st_n != T_CLEAR && st_n != T_LOCK && st_n != T_SCAN && st_n != T_ALIGN &&
                   st_n != T_SERVE)
        timing <= 1'b0;
      else if (timing && train_clks != 16'hFFFF)
        train_clks <= train_clks + 16'd1;

      // lanes in service
      if (manual)                          svc <= '0;
      else if ((start || realign && st == T_DONE) && one) svc[lane] <= 1'b0;
      else if (start || realign && st == T_DONE)         svc <= '0;
      else if (st == T_SERVE && st_n == T_DONE)          svc <= svc | act;
      trained <= (st_n == T_DONE) && &(svc | out_r | ((st == T_SERVE) ? act : '0));
    end

endmodule
