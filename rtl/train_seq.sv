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
//
// Repair (architecture, "Modes beyond the specification"). With SPARE, the last clock path (UNIT
// lanes: one, or a pair) is a spare. The first failure of a training (a failure answer, a lock
// loss, a stuck lane, or the lanes left at a time-out), when all its lanes lie in one clock path,
// marks that path out: its lanes' answers are ignored from then on, each failing lane keeps its
// failure code in `kind`, and the training goes on with the others. At the end, STEP_OUT takes the
// path out of rx_top's word map (the bits past it shift one path up, the spare taking the last).
// A one-lane retrain that fails is repaired the same way when the spare is in service: the lanes
// in service are not retrained and carry traffic throughout. A second failure, or one spanning two
// clock paths, ends in FAIL with its code. A training of every lane clears the repair.
// Budget (word clocks): lock <= 400 (walk-up: at most 16 updates up, 8 down, 8 to lock, 8 clocks
// an update); scan 64 codes x 39 words = 2496, window search and centre 68, walk and verify <= 71;
// alignment <= 2 marker periods (128); each step adds about 3 for its hand-over. The time-outs sit
// above these with margin; the lock time-out counts from the start, CLEAR included.
module train_seq import rx_pkg::*; #(
  parameter int LANES     = 17,    // lanes, the spare's included
  parameter int UNIT      = 1,     // lanes a clock path: 1, or 2 (pair)
  parameter int SPARE     = 1,     // the last clock path is a spare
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
  input  logic [LANES*3-1:0] sts,        // lane answers (rx_pkg)
  output logic [2:0]         step,
  output logic [4:0]         tsel,
  output logic               busy,
  output logic               trained,    // DONE, with every lane in service
  output logic [3:0]         fail_code,
  output logic [4:0]         fail_lane,
  output logic [15:0]        train_clks, // word clocks from start to DONE or FAIL (not in a realign)
  output logic               all_locked,
  output logic               any_lost,   // a lane outside a step reports a loss of lock
  output logic               rep,        // a clock path is mapped out
  output logic [4:0]         out_lane,   // ... its first lane
  output logic [LANES*4-1:0] kind        // failure code a lane (0: none)
);

  typedef enum logic [3:0] {T_IDLE, T_CLEAR, T_LOCK, T_SCAN, T_ALIGN, T_SERVE, T_MAP, T_DONE,
                            T_FAIL} st_t;
  st_t st;
  localparam int PATHS = LANES / UNIT;
  logic [LANES-1:0] excl;     // lanes of the path mapped out
  logic             mapped;   // STEP_OUT done for it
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
  // (in T_MAP the lanes of the path named by tsel; their answer is done once they are out)
  logic [LANES-1:0] sel, sel_p3, lk, dn, f1, f2, lost_v, in_map, out_dn;
  for (genvar l = 0; l < LANES; l++) begin : g_ans
    logic [2:0] s;
    assign s         = sts_r[3*l +: 3];
    assign sel[l]    = (tsel == TSEL_ALL || tsel == 5'(l)) && !excl[l];
    assign sel_p3[l] = tsel_p3 == TSEL_ALL || tsel_p3 == 5'(l);
    assign in_map[l] = 5'(l / UNIT) == 5'(tsel / UNIT);
    assign out_dn[l] = !in_map[l] || s[1:0] == ANS_DONE;
    assign lk[l]     = s[2] || excl[l];
    assign dn[l]     = !sel[l] || s[1:0] == ANS_DONE;
    assign f1[l]     = sel[l] && s[1:0] == ANS_FAIL1;
    assign f2[l]     = sel[l] && s[1:0] == ANS_FAIL2;
    assign lost_v[l] = (step_p3 == STEP_IDLE || !sel_p3[l]) && s[1] && !excl[l];
  end

  // lowest set lane of a vector
  function automatic logic [4:0] lowest(input logic [LANES-1:0] v);
    lowest = 5'd0;
    for (int l = LANES - 1; l >= 0; l--)
      if (v[l]) lowest = 5'(l);
  endfunction

  // the clock paths holding a vector's lanes, and the lanes of a path
  function automatic logic [PATHS-1:0] paths_of(input logic [LANES-1:0] v);
    paths_of = '0;
    for (int l = 0; l < LANES; l++)
      if (v[l]) paths_of[l / UNIT] = 1'b1;
  endfunction
  function automatic logic [LANES-1:0] lanes_of(input logic [PATHS-1:0] p);
    for (int l = 0; l < LANES; l++) lanes_of[l] = p[l / UNIT];
  endfunction

  // a failure the spare can take: the training's first, in one clock path, and in a training of
  // every lane, of the spare itself, or with the spare in service
  logic [LANES-1:0] spare_l;
  assign spare_l = lanes_of(PATHS'(1) << (PATHS - 1));
  function automatic logic can_repair(input logic [LANES-1:0] bad);
    logic [PATHS-1:0] p;
    p = paths_of(bad);
    return SPARE != 0 && !rep && bad != '0 && (p & (p - PATHS'(1))) == '0 &&
           (tsel == TSEL_ALL || |(bad & spare_l) || &(svc | ~spare_l));
  endfunction

  assign busy = (st == T_CLEAR) || (st == T_LOCK) || (st == T_SCAN) || (st == T_ALIGN) ||
                (st == T_SERVE) || (st == T_MAP);

  logic [11:0] tmo_max;
  always_comb
    case (st)
      T_SCAN:  tmo_max = 12'(SCAN_TMO);
      T_ALIGN, T_SERVE: tmo_max = 12'(ALIGN_TMO);
      default: tmo_max = 12'(LOCK_TMO);
    endcase

  // next state, failure and lane selection
  st_t              st_n;
  logic [3:0]       code_n, bad_code;
  logic [4:0]       lane_n;
  logic [4:0]       tsel_n;
  logic [LANES-1:0] bad, lost_s, stuck;
  logic             mark;       // the failure is repaired: its clock path goes out
  always_comb begin
    st_n = st;  code_n = fail_code;  lane_n = fail_lane;  tsel_n = tsel;
    bad = '0;  bad_code = FAIL_NONE;  mark = 1'b0;
    stuck  = (st == T_SCAN) ? f1 & ~lk : '0;
    lost_s = (st == T_SCAN || st == T_ALIGN) ? sel & ~lk & ~stuck : '0;
    if (manual)
      st_n = T_IDLE;
    else if (start) begin
      st_n = T_CLEAR;  code_n = FAIL_NONE;  lane_n = 5'd0;  tsel_n = one ? lane : TSEL_ALL;
    end else if (realign && st == T_DONE) begin
      st_n = T_ALIGN;  tsel_n = one ? lane : TSEL_ALL;
    end else if (st == T_MAP) begin
      if (fresh && &out_dn) st_n = T_DONE;
    end else if (busy && fresh) begin
      // failures first, then the step's end, then its time-out
      if (|lost_s) begin
        bad = lost_s;  bad_code = FAIL_LOCK_LOST;
      end else if (st == T_LOCK && |f1) begin
        bad = f1;  bad_code = FAIL_RANGE_LO;
      end else if (st == T_LOCK && |f2) begin
        bad = f2;  bad_code = FAIL_RANGE_HI;
      end else if (|stuck) begin
        bad = stuck;  bad_code = FAIL_STUCK;
      end else if (st == T_SCAN && |f1) begin
        bad = f1;  bad_code = FAIL_NO_PASS;
      end else if (st == T_SCAN && |f2) begin
        bad = f2;  bad_code = FAIL_VERIFY;
      end else if (sel == '0 || &dn)
        // every selected lane done, or none left (a one-lane retrain mapped out)
        if (sel == '0 || st == T_SERVE && rep && !mapped)
          st_n = T_MAP;
        else
          case (st)
            T_CLEAR: st_n = T_LOCK;
            T_LOCK:  st_n = T_SCAN;
            T_SCAN:  st_n = T_ALIGN;
            T_ALIGN: st_n = T_SERVE;
            default: st_n = T_DONE;
          endcase
      else if (tmo >= tmo_max) begin
        bad = sel & ~dn;
        case (st)
          T_SCAN:           bad_code = FAIL_SCAN_TMO;
          T_ALIGN, T_SERVE: bad_code = FAIL_ALIGN_TMO;
          default:          bad_code = FAIL_LOCK_TMO;
        endcase
      end
      if (bad != '0) begin
        if (can_repair(bad)) mark = 1'b1;
        else begin
          st_n = T_FAIL;  code_n = bad_code;  lane_n = lowest(bad);
        end
      end
    end
    if (st_n == T_MAP) tsel_n = out_lane;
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
      T_MAP:   step_of = STEP_OUT;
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
      trained <= 1'b0;  fail_code <= FAIL_NONE;  fail_lane <= 5'd0;  train_clks <= 16'd0;
      all_locked <= 1'b0;  any_lost <= 1'b0;
      rep <= 1'b0;  out_lane <= 5'd0;  excl <= '0;  mapped <= 1'b0;  kind <= '0;
    end else begin
      st <= st_n;  step <= step_of(st_n);  tsel <= tsel_n;
      fail_code <= code_n;  fail_lane <= lane_n;
      sts_r <= sts;
      step_p1 <= step;  step_p2 <= step_p1;  step_p3 <= step_p2;
      tsel_p1 <= tsel;  tsel_p2 <= tsel_p1;  tsel_p3 <= tsel_p2;
      all_locked <= &lk;           // (lanes mapped out count as locked)
      any_lost   <= |lost_v;

      // repair: a training of every lane clears it; a failure marks its clock path out, and a
      // failure that ends the training keeps its code on its lane too
      if (!manual && start && !one) begin
        rep <= 1'b0;  excl <= '0;  mapped <= 1'b0;  kind <= '0;
      end else if (mark) begin
        rep <= 1'b1;  excl <= lanes_of(paths_of(bad));  out_lane <= 5'(lowest(bad) / UNIT * UNIT);
        for (int l = 0; l < LANES; l++) if (bad[l]) kind[4*l +: 4] <= bad_code;
      end else if (st_n == T_FAIL && st != T_FAIL && bad != '0)
        kind[4*lane_n +: 4] <= bad_code;
      if (st == T_MAP && st_n == T_DONE) mapped <= 1'b1;

      // step time: from the start and from the scan's and alignment's first clocks
      if (start || realign || st_n == T_SCAN && st != T_SCAN || st_n == T_ALIGN && st != T_ALIGN)
        tmo <= 12'd0;
      else if (tmo != 12'hFFF)
        tmo <= tmo + 12'd1;

      // training time: from the start to DONE or FAIL
      if (!manual && start) begin
        train_clks <= 16'd0;  timing <= 1'b1;
      end else if (st_n != T_CLEAR && st_n != T_LOCK && st_n != T_SCAN && st_n != T_ALIGN &&
                   st_n != T_SERVE && st_n != T_MAP)
        timing <= 1'b0;
      else if (timing && train_clks != 16'hFFFF)
        train_clks <= train_clks + 16'd1;

      // lanes in service
      if (manual)                          svc <= '0;
      else if ((start || realign && st == T_DONE) && one) svc[lane] <= 1'b0;
      else if (start || realign && st == T_DONE)         svc <= '0;
      else if (st == T_SERVE && st_n != T_SERVE && st_n != T_FAIL) svc <= svc | sel;
      trained <= (st_n == T_DONE) && &(svc | excl | ((st == T_SERVE) ? sel : '0));
    end

endmodule
