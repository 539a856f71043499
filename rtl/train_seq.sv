// train_seq: the receiver's training sequence for LANES lanes, on the word clock.
//
//   start -> LOCK:   every lane's DLL acquires (dll_ctrl); wait until all are locked
//         -> DESKEW: every lane's PI scan in parallel (deskew); wait until all are verified
//         -> ALIGN:  every lane searches the far end's word marker and sets its bit-slip; wait
//                    until all have found it twice at one offset
//         -> DONE    (trained)
// `realign` in DONE runs the ALIGN step again alone (after the far end's word boundary moved).
// Each step has a time-out; any failure stops the sequence in FAIL with a failure code (rx_pkg)
// and the lowest failing lane. A DLL range failure or a lane with no passing code fails at once.
// Budget (word clocks): lock <= 400 (walk-up: at most 16 updates up, 8 down, 8 to lock, 8 clocks
// an update); scan 64 codes x 39 words = 2496, window search and centre 68, walk and verify <= 71;
// alignment <= 2 marker periods (128). The time-outs sit above these with margin.
module train_seq import rx_pkg::*; #(
  parameter int LANES     = 16,
  parameter int LOCK_TMO  = 600,
  parameter int SCAN_TMO  = 2800,
  parameter int ALIGN_TMO = 200
) (
  input  logic             clk,       // word clock
  input  logic             rst,       // active high
  input  logic             start,     // pulse: (re)start training
  input  logic             realign,   // pulse: in DONE, run the alignment step again
  input  logic             manual,    // manual codes: training does not run
  input  logic [LANES-1:0] locked,    // per lane, from dll_ctrl
  input  logic [LANES-1:0] fail_lo,
  input  logic [LANES-1:0] fail_hi,
  input  logic [LANES-1:0] dsk_done,  // per lane, from deskew
  input  logic [LANES-1:0] no_pass,
  input  logic [LANES-1:0] vfail,
  input  logic [LANES-1:0] aligned,   // per lane, from retime_2to1
  output logic             dll_run,   // to every dll_ctrl
  output logic             dsk_start, // pulse to every deskew
  output logic             align_en,  // to every retime_2to1
  output logic             busy,
  output logic             trained,
  output logic [3:0]       fail_code,
  output logic [3:0]       fail_lane,
  output logic [15:0]      train_clks // word clocks from start to DONE or FAIL
);

  typedef enum logic [2:0] {T_IDLE, T_LOCK, T_DESKEW, T_ALIGN, T_DONE, T_FAIL} st_t;
  st_t st;
  logic [11:0] tmo;
  logic        timing;   // train_clks runs: from start to DONE or FAIL (not in a realign)

  // lowest set lane of a vector
  function automatic logic [3:0] lowest(input logic [LANES-1:0] v);
    lowest = 4'd0;
    for (int l = LANES - 1; l >= 0; l--)
      if (v[l]) lowest = 4'(l);
  endfunction

  assign busy = (st == T_LOCK) || (st == T_DESKEW) || (st == T_ALIGN);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      st <= T_IDLE;  tmo <= 12'd0;  timing <= 1'b0;
      dll_run <= 1'b0;  dsk_start <= 1'b0;  align_en <= 1'b0;
      trained <= 1'b0;  fail_code <= FAIL_NONE;  fail_lane <= 4'd0;  train_clks <= 16'd0;
    end else begin
      dsk_start <= 1'b0;
      if (timing && train_clks != 16'hFFFF) train_clks <= train_clks + 16'd1;
      if (st == T_DONE || st == T_FAIL) timing <= 1'b0;
      if (manual) begin
        st <= T_IDLE;  dll_run <= 1'b0;  align_en <= 1'b0;  trained <= 1'b0;
      end else if (start) begin
        st <= T_LOCK;  tmo <= 12'd0;  train_clks <= 16'd0;  timing <= 1'b1;
        dll_run <= 1'b0;                      // low one clock: each dll_ctrl restarts at code 0
        align_en <= 1'b0;  trained <= 1'b0;  fail_code <= FAIL_NONE;  fail_lane <= 4'd0;
      end else if (realign && st == T_DONE) begin
        st <= T_ALIGN;  tmo <= 12'd0;  align_en <= 1'b1;  trained <= 1'b0;
      end else begin
        tmo <= tmo + 12'd1;
        case (st)
          T_LOCK: begin
            dll_run <= 1'b1;
            if (|fail_lo) begin
              st <= T_FAIL;  fail_code <= FAIL_RANGE_LO;  fail_lane <= lowest(fail_lo);
            end else if (|fail_hi) begin
              st <= T_FAIL;  fail_code <= FAIL_RANGE_HI;  fail_lane <= lowest(fail_hi);
            end else if (&locked) begin
              st <= T_DESKEW;  tmo <= 12'd0;  dsk_start <= 1'b1;
            end else if (tmo == 12'(LOCK_TMO)) begin
              st <= T_FAIL;  fail_code <= FAIL_LOCK_TMO;  fail_lane <= lowest(~locked);
            end
          end
          T_DESKEW: begin
            if (|no_pass) begin
              st <= T_FAIL;  fail_code <= FAIL_NO_PASS;  fail_lane <= lowest(no_pass);
            end else if (|vfail) begin
              st <= T_FAIL;  fail_code <= FAIL_VERIFY;  fail_lane <= lowest(vfail);
            end else if (&dsk_done) begin
              st <= T_ALIGN;  tmo <= 12'd0;  align_en <= 1'b1;
            end else if (tmo == 12'(SCAN_TMO)) begin
              st <= T_FAIL;  fail_code <= FAIL_SCAN_TMO;  fail_lane <= lowest(~dsk_done);
            end
          end
          T_ALIGN: begin
            if (&aligned) begin
              st <= T_DONE;  align_en <= 1'b0;  trained <= 1'b1;
            end else if (tmo == 12'(ALIGN_TMO)) begin
              st <= T_FAIL;  align_en <= 1'b0;
              fail_code <= FAIL_ALIGN_TMO;  fail_lane <= lowest(~aligned);
            end
          end
          default: ;
        endcase
      end
    end

endmodule
