// far_end_pkg: the far end's bit stream for the logic bench, shared by the bench and the lanes.
//
// PRBS7 (x^7 + x^6 + 1; the lane bench's generator: Fibonacci LFSR, seed 0x7F, top bit out first)
// in 16-bit words, bit 0 first on the wire. Word i is the word marker (rx_pkg) when
// i % MK_PERIOD == 0, and the PRBS7 generator pauses on it, so the payload alone is PRBS7.
// 127 frames of MK_PERIOD words are one period of the stream; far_init() fills it at time 0.
package far_end_pkg;
  import rx_pkg::*;

  localparam int FAR_WORDS = 127 * MK_PERIOD;
  logic [15:0] farw [0:FAR_WORDS-1];

  function automatic void far_init();
    logic [6:0]   st;
    logic [253:0] prbs2;          // two periods, so any 16 bits from p < 127 are one part-select
    int p;
    st = 7'h7F;
    for (int i = 0; i < 254; i++) begin
      prbs2[i] = st[6];
      st = {st[5:0], st[6] ^ st[5]};
    end
    p = 0;
    for (int i = 0; i < FAR_WORDS; i++)
      if (i % MK_PERIOD == 0) farw[i] = MARKER;
      else begin
        farw[i] = prbs2[p +: 16];
        p = (p + 16) % 127;
      end
  endfunction

  // word i of the stream, and the 8 bits from bit n on (n >= 0)
  function automatic logic [15:0] far_word(input int i);
    return farw[i % FAR_WORDS];
  endfunction

  function automatic logic [7:0] far_bits8(input int n);
    logic [31:0] two;
    two = {farw[(n / 16 + 1) % FAR_WORDS], farw[(n / 16) % FAR_WORDS]};
    return 8'(two >> (n % 16));
  endfunction

endpackage
