// rx_tb: self-checking bench of rx_top with its lane stand-ins reading the model's tables.
//
// Parameter BPP: rx_top's BITS_PER_PATH (1: 17 lanes, 16 and the spare; 2: the pair setting, 18
// bit-lanes on 9 clock paths, the spare pair last). The tables hold 16 lanes (bits); the spare's
// stand-ins read rows 0 (and 1) again. In the pair setting rows 2p and 2p+1 share the path's
// dac_lock and pd_late, and bit 2p's stand-in drives the path's phase detector.
//
// Plusargs: +tables=DIR (one lane draw: pd_late.mem, pass.mem, centre.mem, clkdly.mem,
//                        dac_lock.mem, pidev.mem)
//           +seed=N  the bench's seed (divider start states, word offsets); default 1
//           +case=NAME  train    training on the tables as they are (tb/train.py, the draws)
//                       normal   training, lane 5's pass map turned to straddle 31/0, lane 12's
//                                with two equal windows, payload after the word marker at every
//                                bit offset, lane 6 realigned alone under traffic, then lane 3
//                                without marker: alignment time-out
//                       pinlow | pinhigh   a DLL pinned at a rail: range failure
//                       nocode   lane 6 without a passing code, lane 11 stuck at 0
//                       zeroscan repair off, lane 11's data stuck at 0 from the scan step on (after
//                                the clear step's stuck check): no passing code on lane 11
//                       locktmo  lane 10's DAC and line settle five times slower: its code hunts
//                                and never locks: lock time-out
//                       scantmo  lane 7's checker never gives a verdict: scan time-out
//                       lockloss training, then a long run with a noisy phase detector on every
//                                lane (no loss of lock may be flagged), lane 4's T/2 crossing
//                                stepped by 12 codes and lane 2's by 4 (only lane 4's loss
//                                flagged), count clear, lane 9's line too fast for the DAC's range
//                                (loss at the rail, no range failure) and back (tracked again)
//                       retrain  lane 3's DLL pinned at code 0 (range failure), the line repaired
//                                and a retrain (must train), then a retrain after DONE (the scan
//                                must wait until every DLL has locked again)
//                       freeze   freeze for a few word clocks inside the scan, while judgements
//                                are in the checker's pipeline: training must still succeed
//                       scanloss lane 4's T/2 crossing stepped by 12 codes inside the scan: the
//                                loss of lock ends training in its failure code
//                       lanetrain training, then lane 9's pass map turned by 8 codes and lane 9
//                                alone retrained while the other fifteen carry traffic, every
//                                one of their words compared with the far end's
//                       replay   a record of lane groups through retime and checker
//                       resetx   outputs after reset
//                       repair   each of the 17 lanes failed in turn (stuck, DLL range at code
//                                0 and at 127, no passing code, errors at the trained code, in
//                                that order round): the spare mapped in, the map and its failure
//                                code in REPAIR, every output position's words compared through
//                                the map; then lanes 2 and 12 failing at one clock: lane 2 taken
//                                out, lane 12's second failure ends training in its code
//                                (+rep_from=A +rep_to=B: lanes A..B-1 only; +second=0: not the
//                                last part)
//                       pairbit  (BPP 2) training, then bit 6 alone and bit 7 alone retrained
//                                under their partner's traffic: path 3's DLL keeps running, its
//                                code and lock, and every other position's words are compared
//                       pairrange (BPP 2) path 4's DLL pinned at code 0: both bits answer the range
//                                failure (repair off: failure code 1 on bit 8), then with repair
//                                the spare pair mapped in and the words compared
//           +groups=FILE (replay: one group a line, eight 0/1 characters q0..q7, '#' comments)
//           +trace=FILE  (train, normal: lane 0's DAC code, PI code, lock and done a word clock, CSV)
// normal and train also check that no word judged in deskew rests on a group loaded before the
// lane's last capture-edge change took hold (judged_after_edge).
// Prints "CHECK PASS|FAIL <case> <what> <detail>", "FIG <name> = <value>" and, last, "END <case>".
// Clocks (ideal): clk250 rises at 2 + 4 m ns, clk250q 1 ns later, clk125 with every second clk250
// rising edge. Lane stand-ins: divider start state k per lane and corruption from fixed seeds.
`timescale 1ps/1fs
`define LANE(l) dut.g_lane[l].u_lane
`define SEQ dut.u_ctrl.u_seq
module rx_tb;
  import rx_pkg::*, far_end_pkg::*;

  parameter  int BPP   = 1;            // bits a clock path (rx_top's BITS_PER_PATH)
  localparam int LANES = 16;           // data bits: output positions and table rows
  localparam int NB    = LANES + BPP;  // bit-lanes, the spare unit last
  localparam int NP    = NB / BPP;     // clock paths
  int MAXWC = 4500;                  // word clocks a training may take before the bench gives up (+maxwc=N)

  // ---------------------------------------------------------------- clocks, DUT
  logic clk250 = 0, clk250q = 0, clk125 = 0, reset = 1;
  initial begin #2000; forever begin clk250  = 1; #2000; clk250  = 0; #2000; end end
  initial begin #3000; forever begin clk250q = 1; #2000; clk250q = 0; #2000; end end
  initial begin #2000; forever begin clk125  = 1; #4000; clk125  = 0; #4000; end end

  logic [NB*8-1:0]     q;
  logic [NB-1:0]       clk_lane;
  logic [NP-1:0]       late;
  logic [NP*7-1:0]     dac_code;
  logic [NB*6-1:0]     pi_code;
  logic [LANES*16-1:0] rx_word;
  logic [LANES-1:0]    rx_valid;
  logic                trained;
  logic [3:0]          fail_code;
  logic [7:0]          reg_addr = 8'h00;
  logic                reg_we = 1'b0;
  logic [15:0]         reg_wdata = 16'h0, reg_rdata;

  rx_top #(.LANES(LANES), .BITS_PER_PATH(BPP)) dut (
    .clk250, .clk250q, .clk125, .reset, .q, .clk250_lane(clk_lane), .late,
    .dac_code, .pi_code, .rx_word, .rx_valid, .trained, .fail_code,
    .reg_addr, .reg_we, .reg_wdata, .reg_rdata
  );

  // ---------------------------------------------------------------- tables and lane set-up
  logic [127:0] pd_tab   [0:LANES-1];
  logic [63:0]  pass_tab [0:LANES-1];
  logic [7:0]   cen_tab  [0:LANES-1];
  logic [11:0]  dly_tab  [0:LANES-1];
  logic [7:0]   lock_tab [0:LANES-1];
  logic [11:0]  dev_tab  [0:LANES*64-1];

  logic [127:0] pd_l   [0:NB-1];
  logic [63:0]  pass_l [0:NB-1];
  logic [767:0] dev_l  [0:NB-1];
  int centre_l [0:NB-1];
  int clkdly_l [0:NB-1];
  int k_l      [0:NB-1];
  int base_l   [0:NB-1];
  int mode_l   [0:NB-1];
  int noise_l  [0:NB-1];             // phase detector's noisy band, +-codes (lockloss)

  initial far_init();   // the far end's stream, before the lanes start

  // The stand-ins' outputs go through variables into the packed buses: a bus driven by sixteen
  // port connections is a net that Icarus rebuilds whole at every change of any lane.
  for (genvar l = 0; l < NB; l++) begin : g_lane
    logic [7:0] lq;
    logic       lclk, llate;
    lane_standin #(.LANE(l)) u_lane (
      .dac(dac_code[7*(l/BPP) +: 7]), .pi(pi_code[6*l +: 6]), .pd_row(pd_l[l]), .pass_row(pass_l[l]),
      .dev_row(dev_l[l]), .centre(centre_l[l]), .clkdly(clkdly_l[l]), .k0(k_l[l]),
      .base(base_l[l]), .mode(mode_l[l]), .q(lq), .clk_lane(lclk), .late(llate)
    );
    always @(lq)    q[8*l +: 8] = lq;
    always @(lclk)  clk_lane[l] = lclk;
    if (l % BPP == 0) begin : g_pd
      always @(llate) late[l/BPP] = llate;
    end
    always @(noise_l[l]) u_lane.pd_noise = noise_l[l];
  end

  // lanes' DLL lock (their clock path's), deskew scan and state, out of service, from the hierarchy
  logic [NB-1:0] dll_locked, dsk_scanning, lane_out;
  logic [2:0]    dsk_st [0:NB-1];
  for (genvar l = 0; l < NB; l++) begin : g_probe
    assign dll_locked[l]   = `LANE(l).plk;
    assign dsk_scanning[l] = `LANE(l).u_dsk.scanning;
    assign lane_out[l]     = `LANE(l).out;
    assign dsk_st[l]       = `LANE(l).u_dsk.st;
  end
  localparam logic [NB-1:0] ALL = {NB{1'b1}};

  // ---------------------------------------------------------------- results
  string case_name, tables, groups_file, trace_file;
  int failures = 0, checks = 0;

  task automatic check(input bit ok, input string what, input string detail);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s %s %s %s", ok ? "PASS" : "FAIL", case_name, what, detail);
  endtask

  task automatic fig(input string name, input longint value);
    $display("FIG %s = %0d", name, value);
  endtask

  // bench's seed generator (xorshift32), for k and the lanes' set-up
  logic [31:0] seed = 32'hC0FF_EE01;
  function automatic int draw(input int n);
    seed ^= seed << 13;  seed ^= seed >> 17;  seed ^= seed << 5;
    return seed % n;
  endfunction

  // ---------------------------------------------------------------- judged words, capture edge
  // A judged word's verdict rests on the groups the retime loaded in the 32 ns before its word
  // clock edge (the word itself, the seven bits before it and a word marker that may start six
  // bits into the word two back). A capture-edge choice that changes at t governs the group loads
  // from t + 4 ns, so every word judged in deskew must be registered at least 36 ns after the
  // lane's last change of edge_fall; a word judged sooner is counted in stale_judged.
  bit watch_edges = 0;
  int stale_judged = 0, judged = 0;
  for (genvar l = 0; l < NB; l++) begin : g_edge
    realtime t_ef = -1.0e9;
    always @(`LANE(l).u_rt.edge_fall) t_ef = $realtime;
    always @(posedge clk125)
      if (watch_edges) begin
        #1;
        if (!reset && `LANE(l).u_dsk.take) begin
          judged++;
          if ($realtime - 1.0 - t_ef < 36_000.0) stale_judged++;
        end
      end
  end

  // ---------------------------------------------------------------- DLL tracking runs
  // While count_runs is set, every lane's DAC code steps are followed at each word clock: the
  // longest run of steps one way over all lanes (a run of one phase-detector sign: once tracking,
  // the code moves one step an update, down when late and up when early) is kept in pd_run_max.
  bit count_runs = 0;
  int pd_run_max = 0;
  for (genvar l = 0; l < NP; l++) begin : g_run
    int prev, dir, len, c;
    always @(posedge clk125)
      if (!count_runs) begin
        prev = -1;  dir = 0;  len = 0;
      end else begin
        #1;
        c = dac_code[7*l +: 7];
        if (prev >= 0 && c != prev) begin
          len = ((c > prev ? 1 : -1) == dir) ? len + 1 : 1;
          dir = (c > prev) ? 1 : -1;
          if (len > pd_run_max) pd_run_max = len;
        end
        prev = c;
      end
  end

  // ---------------------------------------------------------------- payload monitor
  // Word clocks are counted in wclk. check_payload leaves, for each lane, the far end's word index
  // less wclk (mon_off); while mon_on is set, every lane but mon_skip has its word compared with
  // the far end's at every word clock, and its rx_valid checked. mon_on changes on falling edges
  // of the word clock only, so every monitor sees the same word clocks.
  int wclk = 0;
  always @(posedge clk125) wclk++;
  int  mon_off [0:LANES-1];
  logic [NB-1:0] v, vlk;               // one bit a lane, from lane_bits
  bit  mon_on = 0;
  int  mon_skip = -1, mon_words = 0, mon_bad = 0, mon_invalid = 0, mon_clocks = 0;
  always @(posedge clk125)
    if (mon_on) begin
      #1;
      mon_clocks++;
    end
  for (genvar l = 0; l < LANES; l++) begin : g_mon
    always @(posedge clk125)
      if (mon_on && l != mon_skip) begin
        #1;
        mon_words++;
        if (rx_word[16*l +: 16] !== far_word(wclk + mon_off[l])) mon_bad++;
        if (rx_valid[l] !== 1'b1) mon_invalid++;
      end
  end

  // ---------------------------------------------------------------- register port
  localparam logic [7:0] A_CTRL = 8'h00, A_MANUAL = 8'h01, A_STATUS = 8'h02, A_TTIME = 8'h03,
                         A_REPAIR = 8'h04, A_LPAGE = 8'h05;
  localparam int R_LSTAT = 0, R_CODES = 1, R_ERRS = 2, R_WORDS = 3, R_ALIGN = 4, R_WINDOW = 5;
  localparam int B_LOCKED = 0, B_LOST = 1, B_VALID = 2, B_FAIL_LO = 3, B_FAIL_HI = 4, B_NO_PASS = 5,
                 B_VFAIL = 6, B_STUCK = 9, B_OUT = 10;

  task automatic reg_write(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk125);
    reg_addr = a;  reg_wdata = d;  reg_we = 1'b1;
    @(negedge clk125);
    reg_we = 1'b0;
  endtask

  // data four word clocks after the address
  task automatic reg_read(input logic [7:0] a, output logic [15:0] d);
    @(negedge clk125);
    reg_addr = a;  reg_we = 1'b0;
    repeat (4) @(negedge clk125);
    d = reg_rdata;
  endtask

  // lane l's register r; lanes 16 and up on lane page 1
  task automatic lane_read(input int l, input int r, output logic [15:0] d);
    if (l >= 16) reg_write(A_LPAGE, 16'h0001);
    reg_read(8'h80 + 8'(8 * (l % 16) + r), d);
    if (l >= 16) reg_write(A_LPAGE, 16'h0000);
  endtask

  // register r of every lane into lane_rd[], the reads pipelined (an address a word clock), page 0
  // and then page 1
  logic [15:0] lane_rd [0:NB-1];
  task automatic read_page(input int r, input int first, input int n);
    for (int i = 0; i < n + 4; i++) begin
      @(negedge clk125);
      if (i >= 4) lane_rd[first + i - 4] = reg_rdata;
      if (i < n) begin
        reg_addr = 8'h80 + 8'(8 * i + r);  reg_we = 1'b0;
      end
    end
  endtask
  task automatic read_lanes(input int r);
    read_page(r, 0, 16);
    reg_write(A_LPAGE, 16'h0001);
    read_page(r, 16, NB - 16);
    reg_write(A_LPAGE, 16'h0000);
  endtask

  // bit b of every lane's LSTAT, lane l in bit l
  task automatic lane_bits(input int b, output logic [NB-1:0] v);
    read_lanes(R_LSTAT);
    for (int l = 0; l < NB; l++) v[l] = lane_rd[l][b];
  endtask

  // lanes whose deskew failed (no passing code, or errors at the trained code)
  task automatic dsk_fail_lanes(output logic [NB-1:0] v);
    read_lanes(R_LSTAT);
    for (int l = 0; l < NB; l++) v[l] = lane_rd[l][B_NO_PASS] | lane_rd[l][B_VFAIL];
  endtask

  function automatic int mod32dist(input int a, input int b);
    int d;
    d = ((a - b) % 32 + 32) % 32;
    return (d > 16) ? 32 - d : d;
  endfunction

  // ---------------------------------------------------------------- training
  // train_start writes the start (all lanes, or one); train_step follows one word clock: the
  // training's word clocks in train_wc, and the first at which every DLL is locked after each had
  // been unlocked since the start in lock_wc. A training is over at DONE or a failure code, read
  // from the fourth word clock on (the start takes three to reach the sequencer).
  // norep: the starts carry CTRL's no-repair bit (a training's first failure ends it)
  int lock_wc, train_wc;
  logic [NB-1:0] unlocked_seen;
  integer trace_fd = 0;
  bit norep = 0;

  task automatic train_start(input int one_lane);
    logic [15:0] nr;
    lock_wc = -1;  train_wc = 0;  unlocked_seen = '0;
    nr = norep ? 16'h0040 : 16'h0000;
    if (one_lane < 0) reg_write(A_CTRL, 16'h0001 | nr);
    else              reg_write(A_CTRL, 16'h0021 | nr | (16'(one_lane) << 8));
  endtask

  // every DLL locked after each had been unlocked: the lanes out of service are left aside (a lane
  // taken out mid-step may have locked before)
  task automatic train_step();
    @(posedge clk125);
    #1;
    train_wc++;
    unlocked_seen |= ~dll_locked;
    if (lock_wc < 0 && &(unlocked_seen | lane_out) && &(dll_locked | lane_out)) lock_wc = train_wc;
    if (trace_fd != 0)
      $fwrite(trace_fd, "%0d,%0d,%0d,%0d,%0d\n", train_wc, dac_code[6:0], pi_code[5:0],
              dll_locked[0], trained);
  endtask

  function automatic bit train_over();
    return train_wc >= MAXWC || (train_wc >= 4 && (trained || fail_code != FAIL_NONE));
  endfunction

  task automatic train(output int wc_end);
    train_start(-1);
    while (!train_over()) train_step();
    wc_end = train_wc;
  endtask

  // a training that must end in a failure code: the code and the lowest failing lane, as the status
  // register gives them
  task automatic train_to_failure(input int want_code, input int want_lane, output int wc);
    logic [15:0] d;
    train(wc);
    reg_read(A_STATUS, d);
    fig("failure_code", fail_code);
    check(!trained && fail_code == want_code && d[7:4] == want_code && {d[15], d[11:8]} == want_lane,
          "failure_code", $sformatf("code %0d lane %0d after %0d word clocks (want %0d lane %0d)",
                                    d[7:4], {d[15], d[11:8]}, wc, want_code, want_lane));
  endtask

  // codes after training, against the model's tables (the lanes in service; the DAC code is the
  // clock path's, in its first bit's CODES)
  task automatic check_codes(input string tag);
    int dac, pic, row;
    read_lanes(R_CODES);
    for (int l = 0; l < NB; l++) begin
      if (lane_out[l]) continue;
      row = l % LANES;
      dac = lane_rd[l - l % BPP][6:0];  pic = lane_rd[l][13:8];
      check(dac >= int'(lock_tab[row]) - 1 && dac <= int'(lock_tab[row]) + 1,
            $sformatf("%slane%0d_dac_code", tag, l),
            $sformatf("trained %0d, model %0d (+-1)", dac, lock_tab[row]));
      check(mod32dist(pic, centre_l[l]) <= 2, $sformatf("%slane%0d_pi_code", tag, l),
            $sformatf("trained %0d, model centre %0d (+-2 modulo 32)", pic, centre_l[l]));
      fig($sformatf("dac_code_lane%0d", l), dac);
      fig($sformatf("pi_code_lane%0d", l), pic);
    end
  endtask

  // delivered payload against the words sent, every output position (through the repair map);
  // leaves the lanes' bit-slips in slips and each position's far-end word index less wclk in
  // mon_off. exp_out: the first bit-lane of the unit the bench expects out of service (-1: none),
  // so position i carries lane i, or i + BPP from exp_out up
  int slips [0:NB-1];
  int exp_out = -1;
  function automatic int phys(input int i);
    return (exp_out >= 0 && i >= exp_out) ? i + BPP : i;
  endfunction
  task automatic check_payload(input string tag);
    logic [15:0] got [0:LANES-1][0:139];
    int m, i0, bad, cmp, ok_lanes, wclk0, invalid, errs, words_min;
    reg_write(A_CTRL, 16'h0008);                   // count clear
    invalid = 0;
    for (int w = 0; w < 140; w++) begin
      @(posedge clk125);
      #1;
      if (w == 0) wclk0 = wclk;
      for (int l = 0; l < LANES; l++) begin
        got[l][w] = rx_word[16*l +: 16];
        if (rx_valid[l] !== 1'b1) invalid++;
      end
    end
    read_lanes(R_ALIGN);
    for (int l = 0; l < NB; l++) slips[l] = lane_rd[l][3:0];
    ok_lanes = 0;
    for (int l = 0; l < LANES; l++) begin
      m = -1;
      for (int w = 0; w < 64 && m < 0; w++) if (got[l][w] == MARKER) m = w;
      bad = 0;  cmp = 0;  i0 = -1;
      if (m >= 0) begin
        // which of the far end's markers: the one whose next payload word matches
        for (int f = 0; f < 400 && i0 < 0; f++)
          if (far_word(f * MK_PERIOD + 1) == got[l][m + 1] &&
              far_word(f * MK_PERIOD + 2) == got[l][m + 2]) i0 = f * MK_PERIOD;
        if (i0 >= 0)
          for (int j = 1; j <= MK_PERIOD && m + j < 140; j++) begin
            cmp++;
            if (got[l][m + j] != far_word(i0 + j)) bad++;
          end
      end
      mon_off[l] = i0 - (wclk0 + m);
      if (m >= 0 && i0 >= 0 && bad == 0 && cmp == MK_PERIOD) ok_lanes++;
      else $display("NOTE %s position %0d (lane %0d): marker at word %0d, frame %0d, %0d of %0d %s",
                    tag, l, phys(l), m, i0, bad, cmp, "words differ");
    end
    check(ok_lanes == LANES && invalid == 0, {tag, "_payload"},
          $sformatf("%0d of %0d positions deliver the 64 words after a marker as sent, %0d %s%0d",
                    ok_lanes, LANES, invalid, "words without rx_valid; lane out ", exp_out));
    // the checkers of the lanes that carry the positions
    read_lanes(R_ERRS);
    errs = 0;
    for (int i = 0; i < LANES; i++) errs += lane_rd[phys(i)];
    read_lanes(R_WORDS);
    words_min = 16'hFFFF;
    for (int i = 0; i < LANES; i++) if (lane_rd[phys(i)] < words_min) words_min = lane_rd[phys(i)];
    check(errs == 0 && words_min > 64, {tag, "_checker"},
          $sformatf("%0d checker errors on the 16 lanes in use, at least %0d words a lane", errs,
                    words_min));
  endtask

  // the chosen pass windows' lengths
  task automatic window_figs();
    read_lanes(R_WINDOW);
    for (int l = 0; l < NB; l++) fig($sformatf("win_len_lane%0d", l), lane_rd[l][13:8]);
  endtask

  // ---------------------------------------------------------------- replay record
  task automatic load_replay(output int nbits, output int ngroups);
    integer fd, r;
    string line;
    bit rec [0:8191];
    bit ext [0:8191];
    int n, pre, post, total;
    n = 0;  ngroups = 0;
    fd = $fopen(groups_file, "r");
    if (fd == 0) begin
      $display("ERROR cannot open groups file %s", groups_file);
      $finish(2);
    end
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r" ||
                                line[line.len()-1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if (line.len() != 8) begin
        $display("ERROR groups file line '%s' is not eight 0/1 characters", line);
        $finish(2);
      end
      for (int j = 0; j < 8; j++) begin
        if (line[j] != "0" && line[j] != "1") begin
          $display("ERROR groups file line '%s' is not eight 0/1 characters", line);
          $finish(2);
        end
        rec[n++] = (line[j] == "1");
      end
      ngroups++;
    end
    $fclose(fd);
    if (ngroups < 4) begin
      $display("ERROR groups file %s holds %0d groups", groups_file, ngroups);
      $finish(2);
    end
    // the record, with PRE bits before and POST after continued from its own first and last seven
    // bits by the PRBS7 recurrence (b[n] = b[n-6] ^ b[n-7], and backwards b[n-7] = b[n] ^ b[n-6]):
    // the checker then runs across the record's start and end, and a wrong bit or order anywhere
    // in the record breaks the recurrence at the record's own bits
    pre = 1024;  post = 512;  total = pre + n + post;
    if (total > 8192) begin
      $display("ERROR groups file %s: %0d groups, at most %0d", groups_file, ngroups, (8192 - 1536) / 8);
      $finish(2);
    end
    for (int i = 0; i < n; i++) ext[pre + i] = rec[i];
    // (pre is 1024 bits, 128 groups: the record enters after reset, set-up and the checker's fill)
    for (int i = pre - 1; i >= 0; i--) ext[i] = ext[i + 7] ^ ext[i + 1];
    for (int i = pre + n; i < total; i++) ext[i] = ext[i - 6] ^ ext[i - 7];
    for (int i = 0; i < total / 8; i++)
      for (int j = 0; j < 8; j++) g_lane[0].u_lane.rgrp[i][j] = ext[8 * i + j];
    g_lane[0].u_lane.nrgrp = total / 8;
    nbits = n;
  endtask

  // ---------------------------------------------------------------- main
  localparam int C_NORMAL = 0, C_TRAIN = 1, C_PINLOW = 2, C_PINHIGH = 3, C_NOCODE = 4,
                 C_REPLAY = 6, C_RESETX = 7, C_LOCKTMO = 8, C_SCANTMO = 9, C_LOCKLOSS = 10,
                 C_RETRAIN = 11, C_FREEZE = 12, C_SCANLOSS = 13, C_LANETRAIN = 14, C_REPAIR = 15,
                 C_PAIRBIT = 16, C_PAIRRANGE = 17, C_ZEROSCAN = 18;
  int cid;
  function automatic int case_id(input string n);
    if (n == "normal")    return C_NORMAL;
    if (n == "train")     return C_TRAIN;
    if (n == "pinlow")    return C_PINLOW;
    if (n == "pinhigh")   return C_PINHIGH;
    if (n == "nocode")    return C_NOCODE;
    if (n == "zeroscan")  return C_ZEROSCAN;
    if (n == "replay")    return C_REPLAY;
    if (n == "resetx")    return C_RESETX;
    if (n == "locktmo")   return C_LOCKTMO;
    if (n == "scantmo")   return C_SCANTMO;
    if (n == "lockloss")  return C_LOCKLOSS;
    if (n == "retrain")   return C_RETRAIN;
    if (n == "freeze")    return C_FREEZE;
    if (n == "scanloss")  return C_SCANLOSS;
    if (n == "lanetrain") return C_LANETRAIN;
    if (n == "repair")    return C_REPAIR;
    if (n == "pairbit")   return (BPP == 2) ? C_PAIRBIT : -1;
    if (n == "pairrange") return (BPP == 2) ? C_PAIRRANGE : -1;
    return -1;
  endfunction

  initial begin
    int wc, bench_seed;
    logic [15:0] d;
    bit tables_ok;

    if (!$value$plusargs("case=%s", case_name)) case_name = "normal";
    cid = case_id(case_name);
    void'($value$plusargs("maxwc=%d", MAXWC));
    if ($value$plusargs("seed=%d", bench_seed)) seed = seed ^ (32'(bench_seed) * 32'h9E37_79B9);
    if (cid < 0) begin
      $display("ERROR unknown case %s", case_name);
      $finish(2);
    end
    if (!$value$plusargs("tables=%s", tables)) begin
      $display("ERROR no +tables=DIR");
      $finish(2);
    end
    $readmemh({tables, "/pd_late.mem"}, pd_tab);
    $readmemh({tables, "/pass.mem"}, pass_tab);
    $readmemh({tables, "/centre.mem"}, cen_tab);
    $readmemh({tables, "/clkdly.mem"}, dly_tab);
    $readmemh({tables, "/dac_lock.mem"}, lock_tab);
    $readmemh({tables, "/pidev.mem"}, dev_tab);
    tables_ok = 1;
    for (int l = 0; l < LANES; l++)
      if ($isunknown(pd_tab[l]) || $isunknown(pass_tab[l]) || $isunknown(cen_tab[l]) ||
          $isunknown(dly_tab[l]) || $isunknown(lock_tab[l]) || cen_tab[l] > 31 ||
          dly_tab[l] > 999 || lock_tab[l] > 127)
        tables_ok = 0;
    for (int i = 0; i < LANES * 64; i++)
      if ($isunknown(dev_tab[i])) tables_ok = 0;
    if (!tables_ok) begin
      $display("ERROR tables in %s missing, short or out of range", tables);
      $finish(2);
    end

    // lanes as the tables give them (the spare unit from rows 0 on); divider start states and word
    // offsets from the seed
    for (int l = 0; l < NB; l++) begin
      pd_l[l] = pd_tab[l % LANES];  pass_l[l] = pass_tab[l % LANES];
      centre_l[l] = cen_tab[l % LANES];  clkdly_l[l] = dly_tab[l % LANES];
      for (int c = 0; c < 64; c++) dev_l[l][12*c +: 12] = dev_tab[64*(l % LANES) + c];
      k_l[l] = draw(4);  base_l[l] = 16 + draw(16);  mode_l[l] = 0;  noise_l[l] = 0;
    end

    case (cid)
      C_NORMAL: begin
        // lane 5's map turned so that its window straddles 31/0 (design review F9): its centre
        // moves to code 0
        int r;
        r = (32 - centre_l[5]) % 32;
        if (r != 0) pass_l[5] = (pass_tab[5] << r) | (pass_tab[5] >> (64 - r));
        centre_l[5] = 0;
        // lane 12: two equal windows, codes 3..8 and 19..24 (and +32): the tie goes to the lower
        // start, centre 3 + (6 - 1) / 2 = 5
        pass_l[12] = 64'h01F8_01F8_01F8_01F8;
        centre_l[12] = 5;
      end
      // repair off: the range failure ends training
      C_PINLOW, C_RETRAIN: begin
        pd_l[3] = {128{1'b1}};                // late at every code: too slow at code 0
        norep = 1;
      end
      C_PINHIGH: begin
        pd_l[9] = {128{1'b0}};                // never late: line faster than T/2 at code 127
        norep = 1;
      end
      C_PAIRRANGE: pd_l[8] = {128{1'b1}};     // path 4's phase detector (bit 8's stand-in)
      C_NOCODE: begin
        // with repair: lane 11 taken out in the clear step, lane 6's failure the second
        pass_l[6] = 64'h0;                    // no PI code passes
        mode_l[11] = 1;                       // data stuck at 0 (second review, case 3)
      end
      // repair off: lane 11's data stuck at 0 from the scan step on, after the clear step's stuck
      // check: only the checker's all-zero words as errors leave the lane without a passing code
      C_ZEROSCAN: begin
        norep = 1;
        fork begin
          wait (`SEQ.step == STEP_SCAN);
          mode_l[11] = 1;
        end join_none
      end
      C_REPLAY:  mode_l[0] = 2;
      // lane 10: the DAC and line settle five times slower than designed (tau about 50 ns, a bias
      // filter too large), so the phase detector reads the code of two to three updates back: the
      // code overshoots the T/2 crossing each way and hunts over about five codes, never +-1
      C_LOCKTMO: g_lane[10].u_lane.loop_ps = 150_000;
      default: ;
    endcase

    if (cid == C_REPLAY) begin
      int nbits, ngroups;
      if (!$value$plusargs("groups=%s", groups_file)) begin
        $display("ERROR replay needs +groups=FILE");
        $finish(2);
      end
      load_replay(nbits, ngroups);
      fig("replay_groups", ngroups);
    end

    #100_000.0 reset = 0;
    repeat (20) @(posedge clk125);
    // lane 7's checker never gives a verdict (its valid output stuck at 0): the lane's scan waits
    // for judgements that never come
    if (cid == C_SCANTMO) force `LANE(7).u_chk.valid = 1'b0;

    case (cid)
      C_RESETX: begin
        // read every register address while the monitor below watches the outputs; it ends the run
        for (int a = 0; a < 256; a++) begin
          @(negedge clk125);
          reg_addr = 8'(a);
        end
        #1_000_000.0;
      end

      C_NORMAL, C_TRAIN: begin
        if ($value$plusargs("trace=%s", trace_file)) begin
          trace_fd = $fopen(trace_file, "w");
          $fwrite(trace_fd, "word_clock,dac_code,pi_code,locked,done\n");
        end
        watch_edges = 1;
        train(wc);
        watch_edges = 0;
        if (trace_fd != 0) $fclose(trace_fd);
        reg_read(A_TTIME, d);
        fig("train_word_clocks", d);
        fig("lock_word_clocks", lock_wc);
        fig("failure_code", fail_code);
        check(trained && fail_code == FAIL_NONE, "trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks", trained, fail_code, wc));
        check(lock_wc > 0 && lock_wc <= 400, "lock_time",
              $sformatf("all 16 DLLs locked at word clock %0d (plan <= 400)", lock_wc));
        check(d > 0 && d <= 4096, "train_time", $sformatf("%0d word clocks (limit 4096)", d));
        check(judged > 0 && stale_judged == 0, "judged_after_edge",
              $sformatf("%0d of %0d words judged within 36 ns of a capture-edge change", stale_judged,
                        judged));
        check_codes("");
        window_figs();
        if (trained) begin
          check_payload("align0");
          if (cid == C_NORMAL) begin
            // every lane's stream one bit later a round, at least four rounds and until the
            // marker has been found at every bit-slip 0..15 (on some lane), each round's payload
            // compared
            int slips_met, r;
            slips_met = 0;
            for (int l = 0; l < NB; l++) slips_met |= 1 << slips[l];
            r = 0;
            while ((slips_met != 16'hFFFF || r < 4) && r < 16) begin
              r++;
              for (int l = 0; l < NB; l++) base_l[l] = base_l[l] + 1;
              reg_write(A_CTRL, 16'h0010);
              wc = 0;
              while (wc < 400 && !(trained && wc > 3)) begin @(posedge clk125); #1; wc++; end
              check(trained && fail_code == FAIL_NONE, $sformatf("realign%0d", r),
                    $sformatf("aligned after %0d word clocks, failure code %0d", wc, fail_code));
              check_payload($sformatf("align%0d", r));
              for (int l = 0; l < NB; l++) slips_met |= 1 << slips[l];
            end
            check(slips_met == 16'hFFFF, "marker_offsets",
                  $sformatf("bit-slips met %04h after %0d realigns (all 16 wanted)", slips_met, r));
            // lane 6 alone realigned (its stream one bit later) while the others carry traffic
            base_l[6] = base_l[6] + 1;
            mon_skip = 6;  mon_words = 0;  mon_bad = 0;  mon_invalid = 0;  mon_clocks = 0;
            @(negedge clk125);
            mon_on = 1;
            reg_write(A_CTRL, 16'h0630);
            wc = 0;
            while (wc < 400 && !(trained && wc > 3)) begin @(posedge clk125); #1; wc++; end
            @(negedge clk125);
            mon_on = 0;
            check(trained && fail_code == FAIL_NONE && mon_words == (LANES - 1) * mon_clocks &&
                  mon_bad == 0 && mon_invalid == 0, "lane_realign",
                  $sformatf("lane 6 aligned after %0d word clocks, failure code %0d; %s %0d, %0d wrong, %0d %s",
                            wc, fail_code, "other lanes' words compared", mon_words, mon_bad,
                            mon_invalid, "without rx_valid"));
            check_payload("lane_realign");
            // no DLL lost lock from the training start through the realigns
            lane_bits(B_LOST, v);
            check(v == '0, "no_lock_loss", $sformatf("lock-loss flags %05h (want 0)", v));
            // lane 3 stops sending the marker: a realign ends in the alignment time-out
            mode_l[3] = 3;
            reg_write(A_CTRL, 16'h0010);
            wc = 0;
            while (wc < 400 && fail_code == FAIL_NONE) begin @(posedge clk125); #1; wc++; end
            reg_read(A_STATUS, d);
            check(fail_code == FAIL_ALIGN_TMO && {d[15], d[11:8]} == 5'd3, "align_timeout",
                  $sformatf("failure code %0d lane %0d after %0d word clocks (want %0d lane 3)",
                            fail_code, {d[15], d[11:8]}, wc, FAIL_ALIGN_TMO));
          end else
            for (int l = 0; l < NB; l++) fig($sformatf("slip_lane%0d", l), slips[l]);
        end
      end

      C_PINLOW, C_PINHIGH, C_NOCODE, C_ZEROSCAN: begin
        int want_code, want_lane;
        logic [15:0] st;
        case (cid)
          C_PINLOW:  begin want_code = FAIL_RANGE_LO;  want_lane = 3;  end
          C_PINHIGH: begin want_code = FAIL_RANGE_HI;  want_lane = 9;  end
          C_ZEROSCAN: begin want_code = FAIL_NO_PASS;  want_lane = 11; end
          default:   begin want_code = FAIL_NO_PASS;   want_lane = 6;  end
        endcase
        train_to_failure(want_code, want_lane, wc);
        if (cid == C_PINLOW || cid == C_PINHIGH) begin
          lane_read(want_lane, R_CODES, d);
          check(d[6:0] == ((cid == C_PINLOW) ? 7'd0 : 7'd127), "rail_code",
                $sformatf("lane %0d DAC code %0d", want_lane, d[6:0]));
          lane_bits(B_LOCKED, v);
          check(v[want_lane] == 1'b0, "no_lock_at_rail", $sformatf("lock bits %05h", v));
        end
        if (cid == C_NOCODE) begin
          // the stuck lane went first: out of service, the map and its code in REPAIR
          reg_read(A_REPAIR, d);
          lane_read(11, R_LSTAT, st);
          check(d == {4'h0, FAIL_STUCK, 1'b1, 2'b00, 5'd11} && st[B_OUT] && st[B_STUCK], "stuck_out",
                $sformatf("REPAIR %04h (want 098b: lane 11 out, code 9), lane 11 LSTAT %04h", d, st));
          // both lanes, and no other, end without a code: the lane with no passing code and the
          // stuck lane, whose all-zero words count as errors
          dsk_fail_lanes(v);
          check(v == NB'(1 << 6), "no_code_lanes",
                $sformatf("deskew failed on lanes %05h (want lane 6 alone: 00040)", v));
        end
      end

      C_LOCKTMO, C_SCANTMO: begin
        int want_code, want_lane, tmo, lo, hi, c;
        if (cid == C_LOCKTMO) begin
          want_code = FAIL_LOCK_TMO;  want_lane = 10;  tmo = `SEQ.LOCK_TMO;
        end else begin
          want_code = FAIL_SCAN_TMO;  want_lane = 7;   tmo = `SEQ.SCAN_TMO;
        end
        train_to_failure(want_code, want_lane, wc);
        reg_read(A_TTIME, d);
        fig("train_word_clocks", d);
        if (cid == C_LOCKTMO) begin
          // the step ends at its time-out, not before: the other 15 lanes locked, lane 10 never did
          check(d >= tmo && d <= tmo + 8, "at_timeout",
                $sformatf("failed at word clock %0d of training (lock time-out %0d)", d, tmo));
          lane_bits(B_LOCKED, v);
          check(v == ~NB'(1 << 10), "lock_bits", $sformatf("lock bits %05h (all but lane 10 wanted)", v));
          // the fault's mechanism: lane 10's code still hunts (the DLL runs on in FAIL)
          lo = 127;  hi = 0;
          repeat (256) begin
            @(posedge clk125);  #1;
            c = dac_code[7*10 +: 7];
            if (c < lo) lo = c;
            if (c > hi) hi = c;
          end
          fig("hunt_lo", lo);
          fig("hunt_hi", hi);
          check(hi - lo > 2 && lo > 0 && hi < 127, "hunting",
                $sformatf("lane 10's code %0d..%0d over 256 word clocks (model's lock code %0d)", lo,
                          hi, lock_tab[10]));
        end else begin
          // the scan step ends at its time-out: lane 7 neither passed nor failed a code
          check(d >= lock_wc + tmo && d <= lock_wc + tmo + 8, "at_timeout",
                $sformatf("failed at word clock %0d of training (locked at %0d, scan time-out %0d)",
                          d, lock_wc, tmo));
          dsk_fail_lanes(v);
          check(v == '0, "no_deskew_verdict", $sformatf("deskew failed on lanes %05h (want 0)", v));
        end
      end

      C_LOCKLOSS: begin
        int noise_wc, t_step, t_lost, c4, c2;
        logic [15:0] st, lk;
        train(wc);
        fig("train_word_clocks", wc);
        check(trained && fail_code == FAIL_NONE, "trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks", trained, fail_code, wc));
        lane_bits(B_LOST, v);
        reg_read(A_STATUS, st);
        check(v == '0 && st[3] == 1'b0, "no_loss_in_training",
              $sformatf("lock-loss flags %05h, status bit 3 %0d (want 0, 0)", v, st[3]));

        // 1. a noisy phase detector on every lane: offsets -2..+2 codes, twice the band that the
        // architecture's 1.5 ps rms clock jitter gives at about 4 ps a code; runs of one sign up to
        // 2 * 2 + 1 = 5 updates, against the 8 that declare a loss
        noise_wc = 4000;                     // 500 updates a lane, 8000 over the lanes
        @(negedge clk125);
        for (int l = 0; l < NB; l++) noise_l[l] = 2;
        count_runs = 1;
        repeat (noise_wc) @(posedge clk125);
        count_runs = 0;
        for (int l = 0; l < NB; l++) noise_l[l] = 0;
        fig("noise_longest_run", pd_run_max);
        lane_bits(B_LOST, v);
        lane_bits(B_LOCKED, vlk);
        check(v == '0 && vlk == ALL && trained, "no_false_loss",
              $sformatf("lock-loss flags %05h, lock bits %05h after %0d word clocks of noisy detectors",
                        v, vlk, noise_wc));
        // the noise acted: runs longer than the +-1 dither's one, none as long as a loss
        check(pd_run_max >= 3 && pd_run_max <= 5, "noise_runs",
              $sformatf("longest run of one sign %0d updates (want 3..5: noise acted, band +-2)",
                        pd_run_max));
        repeat (64) @(posedge clk125);      // the codes settle back to +-1

        // 2. steps of the T/2 crossing: lane 4's 12 codes up (the line faster, a supply step), lane
        // 2's 4 codes down; tracking follows both, only lane 4's run reaches a loss
        @(negedge clk125);
        pd_l[4] = pd_l[4] << 12;
        pd_l[2] = pd_l[2] >> 4;
        t_step = 0;  t_lost = -1;
        while (t_step < 400) begin
          @(posedge clk125);  #1;
          t_step++;
          if (t_lost < 0 && `LANE(4).u_dll.lost) t_lost = t_step;
        end
        fig("loss_detect_word_clocks", t_lost);
        lane_bits(B_LOST, v);
        reg_read(A_STATUS, st);
        check(v == NB'(1 << 4) && st[3] == 1'b1, "step_loss",
              $sformatf("lock-loss flags %05h, status bit 3 %0d (want 00010, 1)", v, st[3]));
        check(t_lost > 0 && t_lost <= 10 * 8, "detect_time",
              $sformatf("lane 4's loss flagged %0d word clocks after the step (want <= 80: %s)",
                        t_lost, "8 updates and the synchroniser"));
        lane_read(4, R_CODES, d);  c4 = d[6:0];
        lane_read(2, R_CODES, d);  c2 = d[6:0];
        lane_bits(B_LOCKED, vlk);
        check(vlk == ALL && trained && fail_code == FAIL_NONE &&
              c4 >= int'(lock_tab[4]) + 11 && c4 <= int'(lock_tab[4]) + 13 &&
              c2 >= int'(lock_tab[2]) - 5 && c2 <= int'(lock_tab[2]) - 3, "step_tracked",
              $sformatf("lock bits %05h, trained %0d, lane 4 code %0d (model %0d + 12), lane 2 %0d (%0d - 4)",
                        vlk, trained, c4, lock_tab[4], c2, lock_tab[2]));

        // 3. count clear clears the flags
        reg_write(A_CTRL, 16'h0008);
        lane_bits(B_LOST, v);
        reg_read(A_STATUS, st);
        check(v == '0 && st[3] == 1'b0, "clear",
              $sformatf("after count clear: lock-loss flags %05h, status bit 3 %0d", v, st[3]));

        // 4. lane 9's line too fast even at code 127 (drift beyond the DAC's range): the code
        // pins at 127 and the loss is flagged, with no range failure in service; then back
        @(negedge clk125);
        pd_l[9] = '0;
        repeat (560) @(posedge clk125);     // 127 - 78 = 49 updates up, 392 word clocks
        lane_bits(B_LOST, v);
        lane_read(9, R_CODES, st);
        lane_bits(B_LOCKED, vlk);
        check(v == NB'(1 << 9) && st[6:0] == 7'd127 && vlk == ~NB'(1 << 9) && trained &&
              fail_code == FAIL_NONE, "rail_loss",
              $sformatf("lock-loss flags %05h, lane 9 code %0d, lock bits %05h, trained %0d, %s %0d",
                        v, st[6:0], vlk, trained, "failure code", fail_code));
        pd_l[9] = pd_tab[9];
        repeat (560) @(posedge clk125);     // 49 down and 8 to lock again, 456 word clocks
        lane_read(9, R_CODES, st);
        lane_bits(B_LOCKED, vlk);
        check(vlk == ALL && st[6:0] >= lock_tab[9] - 1 && st[6:0] <= lock_tab[9] + 1,
              "rail_recovered", $sformatf("lock bits %05h, lane 9 code %0d (model %0d +-1)", vlk, st[6:0],
                                          lock_tab[9]));
      end

      C_RETRAIN: begin
        // 1. lane 3's DLL pinned at code 0: range failure, as in pinlow
        int t_scan, t_relock, bad_dac;
        logic [NB-1:0] unl;
        train_to_failure(FAIL_RANGE_LO, 3, wc);

        // 2. the line repaired: the retrain must not read the failed run's range flag
        pd_l[3] = pd_tab[3];
        train(wc);
        reg_read(A_TTIME, d);
        fig("repaired_train_word_clocks", d);
        check(trained && fail_code == FAIL_NONE && lock_wc > 0, "repaired_trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks, DLLs locked at %0d",
                        trained, fail_code, wc, lock_wc));
        check_codes("repaired_");
        if (trained) check_payload("repaired");

        // 3. a retrain after DONE: every DLL walks up from code 0 again; the scan must not start
        // before all have locked again
        train_start(-1);
        t_scan = -1;  t_relock = -1;  unl = '0;  bad_dac = 0;
        while (train_wc < 800 && t_scan < 0) begin
          train_step();
          unl |= ~dll_locked;
          if (t_relock < 0 && &unl && &dll_locked) t_relock = train_wc;
          if (|dsk_scanning) begin
            t_scan = train_wc;
            for (int p = 0; p < NP; p++)
              if (dac_code[7*p +: 7] < lock_tab[(p*BPP) % LANES] - 1 ||
                  dac_code[7*p +: 7] > lock_tab[(p*BPP) % LANES] + 1)
                bad_dac++;
          end
        end
        fig("retrain_scan_word_clock", t_scan);
        fig("retrain_relock_word_clock", t_relock);
        check(t_relock > 0 && t_scan > t_relock && bad_dac == 0, "scan_after_relock",
              $sformatf("%s %0d, every DLL locked again at %0d, %0d DAC codes off the model's (+-1)",
                        "scan started at word clock", t_scan, t_relock, bad_dac));
      end

      C_FREEZE: begin
        // freeze while lane 0 takes words in the scan, so its last judgements are in the checker's
        // pipeline; about five word clocks (two for the write, three held)
        int t_freeze, c_freeze;
        train_start(-1);
        while (!train_over() && !(&dll_locked && pi_code[5:0] >= 6'd12 && `LANE(0).u_dsk.take))
          train_step();
        t_freeze = train_wc;
        c_freeze = pi_code[5:0];
        reg_write(A_CTRL, 16'h0002);
        repeat (3) @(negedge clk125);
        reg_write(A_CTRL, 16'h0000);
        while (!train_over()) train_step();
        fig("freeze_word_clock", t_freeze);
        fig("failure_code", fail_code);
        check(t_freeze > 0 && trained && fail_code == FAIL_NONE, "trained",
              $sformatf("frozen at word clock %0d (lane 0 at PI code %0d): trained %0d, %s %0d after %0d",
                        t_freeze, c_freeze, trained, "failure code", fail_code, train_wc));
        check_codes("");
      end

      C_SCANLOSS: begin
        // lane 4's T/2 crossing 12 codes up 200 word clocks into the scan
        int t_step, t_fail;
        logic [15:0] st;
        train_start(-1);
        while (!train_over() && !(lock_wc > 0 && train_wc >= lock_wc + 200)) train_step();
        t_step = train_wc;
        pd_l[4] = pd_l[4] << 12;
        while (!train_over()) train_step();
        t_fail = train_wc - t_step;
        reg_read(A_STATUS, st);
        lane_read(4, R_LSTAT, d);
        fig("failure_code", fail_code);
        fig("loss_fail_word_clocks", t_fail);
        check(!trained && fail_code == FAIL_LOCK_LOST && st[7:4] == FAIL_LOCK_LOST &&
              {st[15], st[11:8]} == 5'd4, "failure_code",
              $sformatf("code %0d lane %0d %0d word clocks after the step (want %0d lane 4)",
                        st[7:4], {st[15], st[11:8]}, t_fail, FAIL_LOCK_LOST));
        check(t_fail > 0 && t_fail <= 10 * 8 + 8 && d[B_LOST], "loss_time",
              $sformatf("failed %0d word clocks after the step, lane 4's loss flag %0d (want <= 88, 1)",
                        t_fail, d[B_LOST]));
      end

      C_LANETRAIN: begin
        // lane 9's line changes after training (its pass map turned by 8 codes) and lane 9 alone
        // is retrained while the other fifteen carry traffic
        localparam int L = 9;
        int r, seen_low;
        train(wc);
        check(trained && fail_code == FAIL_NONE, "trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks", trained, fail_code, wc));
        check_payload("before");
        r = 8;
        pass_l[L] = (pass_l[L] << r) | (pass_l[L] >> (64 - r));
        centre_l[L] = (centre_l[L] + r) % 32;
        mon_skip = L;  mon_words = 0;  mon_bad = 0;  mon_invalid = 0;  mon_clocks = 0;
        seen_low = 0;
        @(negedge clk125);
        mon_on = 1;
        train_start(L);
        while (!train_over()) begin
          train_step();
          if (rx_valid[L] !== 1'b1) seen_low++;
        end
        @(negedge clk125);
        mon_on = 0;
        reg_read(A_TTIME, d);
        fig("lane_train_word_clocks", d);
        fig("traffic_words", mon_words);
        check(trained && fail_code == FAIL_NONE, "lane_trained",
              $sformatf("lane %0d: trained %0d, failure code %0d after %0d word clocks", L, trained,
                        fail_code, train_wc));
        check(mon_clocks > train_wc && mon_words == (LANES - 1) * mon_clocks && mon_bad == 0 &&
              mon_invalid == 0, "traffic_held",
              $sformatf("%0d words of the other 15 lanes compared over %0d word clocks, %0d wrong, %s",
                        mon_words, mon_clocks, mon_bad, $sformatf("%0d without rx_valid", mon_invalid)));
        check(seen_low > 0 && rx_valid[L] === 1'b1, "lane_out_of_service",
              $sformatf("lane %0d without rx_valid for %0d word clocks, rx_valid %0b at the end", L,
                        seen_low, rx_valid[L]));
        check_codes("after_");
        check_payload("after");
      end

      C_REPLAY: begin
        // manual codes: lane 0's record goes straight through retime and checker
        reg_write(A_MANUAL, 16'h0040);
        reg_write(A_CTRL, 16'h0004);
        wait (g_lane[0].u_lane.g >= 100);            // 800 bits into the 1024 before the record
        reg_write(A_CTRL, 16'h000C);                 // manual, count clear
        wait (g_lane[0].u_lane.g >= g_lane[0].u_lane.nrgrp - 32);   // 256 bits after it
        lane_read(0, R_ERRS, d);
        begin
          logic [15:0] wds;
          lane_read(0, R_WORDS, wds);
          fig("replay_errors", d);
          fig("replay_words", wds);
          check(d == 0 && wds * 16 >= 8 * g_lane[0].u_lane.nrgrp - 1024 - 256 + 128, "replay",
                $sformatf("%0d checker errors in %0d words across the record", d, wds));
        end
      end

      C_REPAIR: begin
        // each lane failed in turn, the kinds in order round: stuck, range at code 0, range at
        // code 127, no passing code, errors at the trained code
        int kind, want, t_break, rep_from, rep_to;
        logic [15:0] rp, ls;
        if (!$value$plusargs("rep_from=%d", rep_from)) rep_from = 0;
        if (!$value$plusargs("rep_to=%d", rep_to)) rep_to = NB;
        for (int l = rep_from; l < rep_to; l++) begin
          kind = l % 5;
          case (kind)
            0:       begin mode_l[l] = 1;            want = FAIL_STUCK;    end
            1:       begin pd_l[l] = {128{1'b1}};    want = FAIL_RANGE_LO; end
            2:       begin pd_l[l] = {128{1'b0}};    want = FAIL_RANGE_HI; end
            3:       begin pass_l[l] = 64'h0;        want = FAIL_NO_PASS;  end
            default: want = FAIL_VERIFY;
          endcase
          t_break = -1;
          train_start(-1);
          while (!train_over()) begin
            train_step();
            // errors at the trained code: the lane's line changes once its scan is over (in the
            // window search), so the code it chose fails its verification
            if (kind == 4 && t_break < 0 && dsk_st[l] == 3'd2) begin
              pass_l[l] = 64'h0;  t_break = train_wc;
            end
          end
          reg_read(A_TTIME, d);
          reg_read(A_REPAIR, rp);
          lane_read(l, R_LSTAT, ls);
          fig($sformatf("repair_lane%0d_word_clocks", l), d);
          check(trained && fail_code == FAIL_NONE && rp == {4'h0, 4'(want), 1'b1, 2'b00, 5'(l)} &&
                ls[B_OUT] && !ls[B_VALID] && (kind != 4 || t_break > 0) && d <= 4096,
                $sformatf("lane%0d_repaired", l),
                $sformatf("trained %0d, failure code %0d after %0d word clocks; REPAIR %04h %s %0d %s %0d; LSTAT %04h",
                          trained, fail_code, d, rp, "(want lane", l, "code", want, ls));
          exp_out = l;
          if (trained) check_payload($sformatf("lane%0d_out", l));
          exp_out = -1;
          // the lane mended for the next training
          mode_l[l] = 0;  pd_l[l] = pd_tab[l % LANES];  pass_l[l] = pass_tab[l % LANES];
        end
        // two lanes fail at one clock (both DLLs pinned at code 0): the lower is taken out, the
        // other's failure is the second and ends training in its code (unless +second=0)
        if (!$test$plusargs("second=0")) begin
          pd_l[2] = {128{1'b1}};  pd_l[12] = {128{1'b1}};
          train_to_failure(FAIL_RANGE_LO, 12, wc);
          reg_read(A_REPAIR, rp);
          check(rp == {4'h0, FAIL_RANGE_LO, 1'b1, 2'b00, 5'd2}, "second_failure_map",
                $sformatf("REPAIR %04h (want 0182: lane 2 out, code 1)", rp));
        end
      end

      C_PAIRBIT: begin
        // training; then bit 6 alone and bit 7 alone (clock path 3) retrained, each with its pass
        // map turned by 8 codes, while the other fifteen positions carry traffic; path 3's DLL
        // must keep running and locked, its code within +-2 of where it was
        int b, dac0, dac_off, unlocked, stops, seen_low;
        train(wc);
        check(trained && fail_code == FAIL_NONE, "trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks", trained, fail_code, wc));
        check_codes("");
        if (trained) check_payload("before");
        for (int j = 0; j < 2; j++) begin
          b = 6 + j;
          pass_l[b] = (pass_l[b] << 8) | (pass_l[b] >> 56);
          centre_l[b] = (centre_l[b] + 8) % 32;
          mon_skip = b;  mon_words = 0;  mon_bad = 0;  mon_invalid = 0;  mon_clocks = 0;
          dac0 = dac_code[7*3 +: 7];  dac_off = 0;  unlocked = 0;  stops = 0;  seen_low = 0;
          @(negedge clk125);
          mon_on = 1;
          train_start(b);
          while (!train_over()) begin
            train_step();
            if (dac_code[7*3 +: 7] > dac0 + 2 || dac_code[7*3 +: 7] + 2 < dac0) dac_off++;
            if (!`LANE(6).u_dll.locked) unlocked++;
            if (!`LANE(6).dll_run) stops++;
            if (rx_valid[b] !== 1'b1) seen_low++;
          end
          @(negedge clk125);
          mon_on = 0;
          reg_read(A_TTIME, d);
          fig($sformatf("bit%0d_train_word_clocks", b), d);
          check(trained && fail_code == FAIL_NONE && seen_low > 0, $sformatf("bit%0d_trained", b),
                $sformatf("trained %0d, failure code %0d after %0d word clocks, bit out of service %0d",
                          trained, fail_code, train_wc, seen_low));
          check(unlocked == 0 && stops == 0 && dac_off == 0, $sformatf("bit%0d_dll_held", b),
                $sformatf("path 3's DLL: %0d word clocks unlocked, %0d stopped, %0d off %0d by more than 2",
                          unlocked, stops, dac_off, dac0));
          check(mon_clocks > train_wc && mon_words == (LANES - 1) * mon_clocks && mon_bad == 0 &&
                mon_invalid == 0, $sformatf("bit%0d_traffic_held", b),
                $sformatf("%0d words of the other 15 positions over %0d word clocks, %0d wrong, %0d %s",
                          mon_words, mon_clocks, mon_bad, mon_invalid, "without rx_valid"));
          check_codes($sformatf("after_bit%0d_", b));
          check_payload($sformatf("after_bit%0d", b));
        end
        mon_skip = -1;
      end

      C_PAIRRANGE: begin
        // path 4's DLL pinned at code 0: repair off, both bits answer and training ends in code 1 on
        // bit 8; with repair the pair is taken out and the spare pair carries positions 8..15
        logic [15:0] rp, l8, l9;
        norep = 1;
        train_to_failure(FAIL_RANGE_LO, 8, wc);
        lane_read(8, R_LSTAT, l8);
        lane_read(9, R_LSTAT, l9);
        check(l8[B_FAIL_LO] && l9[B_FAIL_LO] && !l8[B_LOCKED] && !l9[B_LOCKED], "both_bits",
              $sformatf("LSTAT bit 8 %04h, bit 9 %04h (range failure at code 0 on both)", l8, l9));
        norep = 0;
        train(wc);
        reg_read(A_REPAIR, rp);
        lane_read(8, R_LSTAT, l8);
        lane_read(9, R_LSTAT, l9);
        check(trained && fail_code == FAIL_NONE && rp == {4'h0, FAIL_RANGE_LO, 1'b1, 2'b00, 5'd8} &&
              l8[B_OUT] && l9[B_OUT], "pair_repaired",
              $sformatf("trained %0d, failure code %0d after %0d word clocks; REPAIR %04h %s; LSTAT %04h %04h",
                        trained, fail_code, wc, rp, "(want 0188: bit 8 out, code 1)", l8, l9));
        exp_out = 8;
        check_codes("repaired_");
        if (trained) check_payload("pair_out");
        exp_out = -1;
      end

      default: ;
    endcase

    fig("failures", failures);
    fig("checks", checks);
    $display("END %s", case_name);
    $finish(0);
  end

  // ---------------------------------------------------------------- reset-X monitor
  // every output bit of rx_top, at every word clock from the second after reset to 384 after its
  // release, while the bench reads every register address: a bit counts once if it is ever X or Z
  initial begin
    logic [NP*7 + NB*6 + LANES*16 + LANES + 1 + 4 + 16 - 1:0] outs, ever;
    string c;
    if (!$value$plusargs("case=%s", c)) c = "normal";
    if (c == "resetx") begin
      ever = '0;
      repeat (2) @(posedge clk125);
      while (reset) begin
        @(negedge clk125);
        outs = {dac_code, pi_code, rx_word, rx_valid, trained, fail_code, reg_rdata};
        for (int i = 0; i < $bits(outs); i++) if (outs[i] === 1'bx || outs[i] === 1'bz) ever[i] = 1;
      end
      repeat (384) begin
        @(negedge clk125);
        outs = {dac_code, pi_code, rx_word, rx_valid, trained, fail_code, reg_rdata};
        for (int i = 0; i < $bits(outs); i++) if (outs[i] === 1'bx || outs[i] === 1'bz) ever[i] = 1;
      end
      fig("reset_unknowns", $countones(ever));
      fig("output_bits", $bits(outs));
      $display("END resetx");
      $finish(0);
    end
  end

endmodule
