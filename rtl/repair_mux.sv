// repair_mux: lane repair's word map, the physical lanes' words onto the bits (architecture, "Modes
// beyond the specification").
//
// BITS bits on BITS + UNIT lanes, UNIT lanes a clock path. Bit b comes from lane b while no clock
// path up to b's is out, else from lane b + UNIT: the bits past a failed path shift one path up and
// the spare path takes the last. One 2:1 mux a bit after the lanes' word registers, so the map
// adds no word clock to the latency; `out` changes only at a training's end (STEP_OUT), never
// under a bit's traffic that it does not move.
module repair_mux #(
  parameter int BITS = 16,
  parameter int UNIT = 1
) (
  input  logic [BITS+UNIT-1:0]      out,       // lane out of the map (both lanes of a path alike)
  input  logic [(BITS+UNIT)*16-1:0] lane_word,
  input  logic [BITS+UNIT-1:0]      lane_valid,
  output logic [BITS*16-1:0]        word,
  output logic [BITS-1:0]           valid
);

  localparam int PATHS = BITS / UNIT + 1;

  // shift[p]: a clock path up to p is out
  logic [PATHS-1:0] shift;
  assign shift[0] = out[0];
  for (genvar p = 1; p < PATHS; p++) begin : g_shift
    assign shift[p] = shift[p - 1] | out[UNIT * p];
  end

  for (genvar b = 0; b < BITS; b++) begin : g_bit
    assign word[16*b +: 16] = shift[b / UNIT] ? lane_word[16*(b + UNIT) +: 16] : lane_word[16*b +: 16];
    assign valid[b]         = shift[b / UNIT] ? lane_valid[b + UNIT] : lane_valid[b];
  end

endmodule
