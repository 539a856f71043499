// train_seq: the receiver's training sequence, run on every lane or on one, on the word clock.
//
// A training broadcasts its steps to the lanes it names (CLEAR, LOCK, SCAN, ALIGN, SERVE; rx_pkg)
// and moves on when every one of them answers done, so a retrain never reads the last run's
// flags: CLEAR waits until each lane's blocks have stopped with their flags down before LOCK
// restarts them. A lane's answer arrives three word clocks after the step it answers (the lane
// registers the step and its answer, and the answers are registered here on arrival), so answers
// are read only once the step and lane selection of three clocks back are the ones in force. Any
// failure answer, a DLL that loses lock after the lock step, or a time-out stops the sequence in
// FAIL with a failure code (rx_pkg) and the lowest failing lane.
// Budget (word clocks): lock <= 400 (walk-up: at most 16 updates up, 8 down, 8 to lock, 8 clocks
// an update); scan 64 codes x 39 words = 2496, window search and centre 68, walk and verify <= 71;
// alignment <= 2 marker periods (128); each step adds about 3 for its hand-over. The time-outs sit
// above these with margin; the lock time-out counts from the start, CLEAR included.
module train_seq import rx_pkg::*; #(
  parameter int LANES     = 16,
  parameter int LOCK_TMO  = 600,
  parameter int SCAN_TMO  = 2800,
  parameter int ALIGN_TMO = 200
) (
  input  logic               clk,        // word clock
  input  logic               rst,        // active high
  input  logic               start,      // pulse: (re)start training
  input  logic               realign,    // pulse: in DONE, run the alignment step again
  input  logic               one,        // with start or realign: only lane `lane`
  input  logic [3:0]         lane,
  input  logic               manual,     // manual codes: training does not run
  input  logic [LANES*3-1:0] sts,        // lane answers (rx_pkg)
  output logic [2:0]         step,
  output logic [4:0]         tsel,
  output logic               busy,
  output logic               trained,    // DONE, with every lane in service
  output logic [3:0]         fail_code,
  output logic [3:0]         fail_lane,
  output logic [15:0]        train_clks, // word clocks from start to DONE or FAIL (not in a realign)
  output logic               all_locked,
  output logic               any_lost    // a lane outside a step reports a loss of lock
);

  typedef enum logic [2:0] {T_IDLE, T_CLEAR, T_LOCK, T_SCAN, T_ALIGN, T_SERVE, T_DONE, T_FAIL} st_t;
  st_t st;
  logic [11:0]      tmo;
  logic             timing;
  logic [LANES-1:0] svc;      // lanes put into service

  // the lanes' answers, registered, and the step and selection that they belong to
  logic [LANES*3-1:0] sts_r;
  logic [2:0]         step_p1, step_p2, step_p3;
  logic [4:0]         tsel_p1, tsel_p2, tsel_p3;
  logic               fresh;
  assign fresh = (step_p3 == step) && (tsel_p3 == tsel);

  // answers, per lane
  logic [LANES-1:0] sel, sel_p3, lk, dn, f1, f2, lost_v;
  for (genvar l = 0; l < LANES; l++) begin : g_ans
    logic [2:0] s;
    assign s         = sts_r[3*l +: 3];
    assign sel[l]    = tsel[4] || tsel[3:0] == 4'(l);
    assign sel_p3[l] = tsel_p3[4] || tsel_p3[3:0] == 4'(l);
    assign lk[l]     = s[2];
    assign dn[l]     = !sel[l] || s[1:0] == ANS_DONE;
    assign f1[l]     = sel[l] && s[1:0] == ANS_FAIL1;
    assign f2[l]     = sel[l] && s[1:0] == ANS_FAIL2;
    assign lost_v[l] = (step_p3 == STEP_IDLE || !sel_p3[l]) && s[1];
  end

  // lowest set lane of a vector
  function automatic logic [3:0] lowest(input logic [LANES-1:0] v);
    lowest = 4'd0;
    for (int l = LANES - 1; l >= 0; l--)
      if (v[l]) lowest = 4'(l);
  endfunction

  assign busy = (st == T_CLEAR) || (st == T_LOCK) || (st == T_SCAN) || (st == T_ALIGN) ||
                (st == T_SERVE);

  logic [11:0] tmo_max;
  always_comb
    case (st)
      T_SCAN:  tmo_max = 12'(SCAN_TMO);
      T_ALIGN, T_SERVE: tmo_max = 12'(ALIGN_TMO);
      default: tmo_max = 12'(LOCK_TMO);
    endcase

  // next state, failure and lane selection
  st_t        st_n;
  logic [3:0] code_n, lane_n;
  logic [4:0] tsel_n;
  always_comb begin
    st_n = st;  code_n = fail_code;  lane_n = fail_lane;  tsel_n = tsel;
    if (manual)
      st_n = T_IDLE;
    else if (start) begin
      st_n = T_CLEAR;  code_n = FAIL_NONE;  lane_n = 4'd0;  tsel_n = one ? {1'b0, lane} : TSEL_ALL;
    end else if (realign && st == T_DONE) begin
      st_n = T_ALIGN;  tsel_n = one ? {1'b0, lane} : TSEL_ALL;
    end else if (busy && fresh) begin
      // failures first, then the step's end, then its time-out
      if ((st == T_SCAN || st == T_ALIGN) && |(sel & ~lk)) begin
        st_n = T_FAIL;  code_n = FAIL_LOCK_LOST;  lane_n = lowest(sel & ~lk);
      end else if (st == T_LOCK && |f1) begin
        st_n = T_FAIL;  code_n = FAIL_RANGE_LO;  lane_n = lowest(f1);
      end else if (st == T_LOCK && |f2) begin
        st_n = T_FAIL;  code_n = FAIL_RANGE_HI;  lane_n = lowest(f2);
      end else if (st == T_SCAN && |f1) begin
        st_n = T_FAIL;  code_n = FAIL_NO_PASS;  lane_n = lowest(f1);
      end else if (st == T_SCAN && |f2) begin
        st_n = T_FAIL;  code_n = FAIL_VERIFY;  lane_n = lowest(f2);
      end else if (&dn)
        case (st)
          T_CLEAR: st_n = T_LOCK;
          T_LOCK:  st_n = T_SCAN;
          T_SCAN:  st_n = T_ALIGN;
          T_ALIGN: st_n = T_SERVE;
          default: st_n = T_DONE;
        endcase
      else if (tmo >= tmo_max) begin
        st_n = T_FAIL;  lane_n = lowest(sel & ~dn);
        case (st)
          T_SCAN:           code_n = FAIL_SCAN_TMO;
          T_ALIGN, T_SERVE: code_n = FAIL_ALIGN_TMO;
          default:          code_n = FAIL_LOCK_TMO;
        endcase
      end
    end
    if (st_n == T_IDLE || st_n == T_DONE || st_n == T_FAIL) tsel_n = TSEL_ALL;
  end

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
      step <= STEP_IDLE;  tsel <= TSEL_ALL;
      sts_r <= '0;
      step_p1 <= STEP_IDLE;  step_p2 <= STEP_IDLE;  step_p3 <= STEP_IDLE;
      tsel_p1 <= TSEL_ALL;   tsel_p2 <= TSEL_ALL;   tsel_p3 <= TSEL_ALL;
      trained <= 1'b0;  fail_code <= FAIL_NONE;  fail_lane <= 4'd0;  train_clks <= 16'd0;
      all_locked <= 1'b0;  any_lost <= 1'b0;
    end else begin
      st <= st_n;  step <= step_of(st_n);  tsel <= tsel_n;
      fail_code <= code_n;  fail_lane <= lane_n;
      sts_r <= sts;
      step_p1 <= step;  step_p2 <= step_p1;  step_p3 <= step_p2;
      tsel_p1 <= tsel;  tsel_p2 <= tsel_p1;  tsel_p3 <= tsel_p2;
      all_locked <= &lk;
      any_lost   <= |lost_v;

      // step time: from the start and from the scan's and alignment's first clocks
      if (start || realign || st_n == T_SCAN && st != T_SCAN || st_n == T_ALIGN && st != T_ALIGN)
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
      else if (st == T_SERVE && st_n == T_DONE)          svc <= svc | sel;
      trained <= (st_n == T_DONE) && &(svc | ((st == T_SERVE) ? sel : '0));
    end

endmodule
