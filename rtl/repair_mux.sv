// repair_mux: the spare mapped into a failed unit's place, on the word outputs.
//
// Output position i (0 .. LANES-1) carries bit-lane i, or bit-lane i + BPP when mask bit i is set:
// with the unit whose first bit-lane is u out of service, the positions from u up take the lanes one
// unit higher, the spare the last. The data path is one 2:1 level behind the lanes' word registers;
// the select is a thermometer mask decoded in a register from the training's broadcast: STEP_OUT
// (rx_pkg) naming u sets mask bits u and up, the first clock of a clear step of every lane clears
// the mask. The step
// is registered here as the lanes register it, so the mask changes one word clock after the unit
// has stopped. Out of service the spare leaves the mask clear: positions carry lanes 0 .. LANES-1.
module repair_mux import rx_pkg::*; #(
  parameter int LANES = 16,      // output positions (data bits)
  parameter int BPP   = 1,       // bit-lanes a unit
  parameter int NB    = LANES + BPP
) (
  input  logic               clk125,
  input  logic               reset,       // asynchronous, active high
  input  logic [2:0]         step,
  input  logic [5:0]         tsel,
  input  logic [NB*16-1:0]   word_in,
  input  logic [NB-1:0]      valid_in,
  output logic [LANES*16-1:0] word_out,
  output logic [LANES-1:0]   valid_out
);

  logic [1:0] r125;
  logic       rst;
  always_ff @(posedge clk125 or posedge reset)
    if (reset) r125 <= 2'b11;
    else       r125 <= {r125[0], 1'b0};
  assign rst = r125[1];

  // step_r and tsel_r as the lanes register them; last_r the step before, STEP_OUT left aside
  logic [2:0]       step_r, last_r;
  logic [5:0]       tsel_r;
  logic [LANES-1:0] mask;
  always_ff @(posedge clk125 or posedge rst)
    if (rst) begin
      step_r <= STEP_IDLE;  last_r <= STEP_IDLE;  tsel_r <= TSEL_ALL;  mask <= '0;
    end else begin
      step_r <= step;
      tsel_r <= tsel;
      if (step_r != STEP_OUT) last_r <= step_r;
      if (step_r == STEP_OUT)
        for (int i = 0; i < LANES; i++) mask[i] <= 5'(i) >= tsel_r[4:0];
      else if (step_r == STEP_CLEAR && last_r != STEP_CLEAR && tsel_r[5])
        mask <= '0;
    end

  for (genvar i = 0; i < LANES; i++) begin : g_pos
    assign word_out[16*i +: 16] = mask[i] ? word_in[16*(i+BPP) +: 16] : word_in[16*i +: 16];
    assign valid_out[i]         = mask[i] ? valid_in[i+BPP] : valid_in[i];
  end

endmodule
