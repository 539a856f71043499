// latency_tb: the latency bench's harness (benches/latency.py writes its inputs and reads its output).
//
// M instances of rtl/retime_2to1.sv as it is, each followed by rtl/repair_mux.sv as rx_top has it,
// with the instance in the spare's place (mapped in by a STEP_OUT at word clock OUT_AT, so the
// word leaves through the mux's mapped input), run in rounds: round r gives instance i row r*M + i of
// rows.txt (NR rows), one lane each, built from the bench's transistor runs:
//   code state offset t_lane0 clk4_high clk4b_after dq0 .. dq7 n_first qshift trace
// Times are in ps from the round's start; bit n of the far end's stream starts at the data pad at
// HT0 + 500 n. clk250_lane rises at t_lane0 + 4000 g and falls clk4_high later; group g holds bits
// n_first + 8 g + k at q[k], k = 0..7 (q0 first in time). The odd bits q0 q2 q4 q6 change dq_k after
// clk250_lane's rise (they load on clk4), the even bits q1 q3 q5 q7 dq_k after clk4b, which rises
// clk4b_after after clk4.
// The far end's stream: word w from bit offset + 16 w; even words are the word marker (rx_pkg),
// odd words PRBS7 (x^7 + x^6 + 1, seed 0x7F, the lane bench's generator) in 16-bit windows; zeros
// before the first word. The marker in every second word makes the alignment short; the latency
// does not depend on how often it comes.
// Clocks (clocks.txt): clk250 and clk125 shared and free-running, each rising first at its given
// time and high for its given time (clk_wdiv's measured edges plus the clock tree's budget); rounds
// last RP ps, a whole number of clk125 periods, so every round sees the same clock phases. clk250q
// is each instance's own, moved by its row's qshift (the bench's second copy of a lane next to a flip
// of the capture-edge choice).
// Schedule of a round, in word clocks (clk125 rising edges) after rst125's release: pick high for one
// word clock from PICK_AT, the repair mux's STEP_OUT at OUT_AT (its mask set two word clocks later),
// align_en high from ALIGN_FROM to ALIGN_TO, the repair mux's output written to words.txt (W row
// edge_ps word_hex) at every edge from READ_FROM on; at the round's last word clock
// each row's edge choice, aligned flag (read at ALIGN_TO - 1) and slip (E row edge_fall aligned slip).
// q changes of the rows marked trace go to trace.txt (Q row position time_ps). DONE at the end.
`timescale 1ps/1ps
module latency_tb;
  import rx_pkg::*;
  parameter int NR = 1;           // rows
  parameter int M = 1;            // instances
  localparam int ROUNDS = (NR + M - 1) / M;
  localparam int NB = 1024;       // stream bits held, from bit -64
  localparam int OUT_AT = 4;      // word clock of the repair mux's STEP_OUT (before READ_FROM)

  int c250, h250, c250q, h250q, c125, h125, ht0, pick_at, align_from, align_to, read_from, nwords;
  int row [0:NR-1][0:16];
  logic [NB-1:0] strm [0:15];
  int fw, ft;
  logic loaded = 1'b0;
  longint rp;

  initial begin
    int fd, st, v;
    logic [6:0] s;
    logic [253:0] prbs2;
    fd = $fopen("clocks.txt", "r");
    st = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d", c250, h250, c250q, h250q, c125, h125, ht0,
                 pick_at, align_from, align_to, read_from, nwords);
    if (st != 12) begin $display("ERROR clocks.txt: %0d fields", st); $finish; end
    $fclose(fd);
    fd = $fopen("rows.txt", "r");
    for (int i = 0; i < NR; i++)
      for (int j = 0; j < 17; j++) begin
        if ($fscanf(fd, "%d", v) != 1) begin $display("ERROR rows.txt row %0d", i); $finish; end
        row[i][j] = v;
      end
    $fclose(fd);
    s = 7'h7F;
    for (int i = 0; i < 254; i++) begin
      prbs2[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    for (int o = 0; o < 16; o++)
      for (int b = 0; b < NB; b++) begin
        int n, w, j;
        n = b - 64;
        w = (n - o) / 16;
        j = (n - o) % 16;
        if (n < o)           strm[o][b] = 1'b0;
        else if (w % 2 == 0) strm[o][b] = MARKER[j];
        else                 strm[o][b] = prbs2[((w / 2) * 16) % 127 + j];
      end
    rp = 8000 * ((ht0 + 8000 * (nwords + 3) + 7999) / 8000);
    fw = $fopen("words.txt", "w");
    ft = $fopen("trace.txt", "w");
    loaded = 1'b1;
  end

  // shared clocks, and the rounds with the word clock domain's control
  logic clk250 = 0, clk125 = 0, rst250 = 1, rst125 = 1, pick = 0, align_en = 0;
  logic [2:0] mux_step = STEP_IDLE;
  int wc = -1, round = -1;
  longint S = 0;
  event go;
  initial begin
    wait (loaded);
    #(c250);
    forever begin clk250 = 1; #(h250); clk250 = 0; #(4000 - h250); end
  end
  initial begin
    wait (loaded);
    #(c125);
    forever begin clk125 = 1; #(h125); clk125 = 0; #(8000 - h125); end
  end
  initial begin
    wait (loaded);
    for (int r = 0; r < ROUNDS; r++) begin
      S = r * rp;
      #(S - $time);
      rst250 = 1;  rst125 = 1;  pick = 0;  align_en = 0;  wc = -1;
      round = r;
      -> go;
      #(ht0);
      @(negedge clk250) rst250 = 0;
      @(negedge clk125) rst125 = 0;
      wc = 0;
      while (wc < nwords) begin
        @(negedge clk125);
        wc++;
        pick = (wc == pick_at);
        align_en = (wc >= align_from && wc < align_to);
        mux_step = (wc == OUT_AT) ? STEP_OUT : STEP_IDLE;
      end
    end
    #10;
    $fclose(fw);
    $fclose(ft);
    $display("DONE");
    $finish;
  end

  for (genvar i = 0; i < M; i++) begin : g
    logic clk250q = 0, clk_lane = 0, aligned, edge_fall, got_aligned = 0;
    logic [7:0] q = 8'h00;
    logic [15:0] word_lane, word;
    logic [3:0] slip;
    int ri = -1;

    retime_2to1 u (
      .clk250, .clk250q, .clk125, .rst250, .rst125, .q, .clk250_lane(clk_lane), .pick, .align_en,
      .word(word_lane), .aligned, .slip, .edge_fall
    );

    // one output position whose lane (input 0, held at zero) is out: the STEP_OUT naming it maps
    // this instance (input 1, the spare) into its place
    repair_mux #(.LANES(1), .BPP(1), .NB(2)) m (
      .clk125, .reset(rst125), .step(mux_step), .tsel(6'd0), .word_in({word_lane, 16'h0000}),
      .valid_in(2'b10), .word_out(word), .valid_out()
    );

    // this instance's clk250q and lane, round by round (each loop ends before the round does)
    initial forever begin
      longint t, s0;
      @(go);
      s0 = S;
      ri = round * M + i;
      if (ri < NR) begin
        t = s0 + c250q + row[ri][15];
        while (t < s0) t += 4000;
        while (t + 4000 < s0 + rp) begin
          #(t - $time) clk250q = 1;
          #(h250q) clk250q = 0;
          t += 4000;
        end
      end
    end

    initial forever begin
      longint t, s0;
      int g, r, ofs, nf;
      logic [7:0] b;
      @(go);
      s0 = S;
      r = round * M + i;
      if (r < NR) begin
        t = s0 + row[r][3];
        g = 0;
        ofs = row[r][2];
        nf = row[r][14] + 64;
        while (t + 8000 < s0 + rp) begin
          #(t - $time) clk_lane = 1;
          b = strm[ofs][nf + 8 * g +: 8];
          for (int k = 0; k < 8; k += 2) q[k] <= #(row[r][6 + k]) b[k];
          for (int k = 1; k < 8; k += 2) q[k] <= #(row[r][5] + row[r][6 + k]) b[k];
          #(row[r][4]) clk_lane = 0;
          t += 4000;
          g++;
        end
      end
    end

    for (genvar k = 0; k < 8; k++) begin : t
      always @(q[k]) if (ri >= 0 && ri < NR && row[ri][16] != 0) $fdisplay(ft, "Q %0d %0d %0d", ri, k, $time - S);
    end

    always @(posedge clk125) if (ri >= 0 && ri < NR) begin
      #1;
      if (wc == align_to - 1) got_aligned = aligned;
      if (wc >= read_from && wc < nwords) $fdisplay(fw, "W %0d %0d %h", ri, $time - 1 - S, word);
      if (wc == nwords - 1) $fdisplay(fw, "E %0d %0d %0d %0d", ri, edge_fall, got_aligned, slip);
    end
  end
endmodule
