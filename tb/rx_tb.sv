// rx_tb: self-checking bench of rx_top with 16 lane stand-ins reading the model's tables.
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

  localparam int LANES = 16;
  int MAXWC = 4500;                  // word clocks a training may take before the bench gives up (+maxwc=N)

  // ---------------------------------------------------------------- clocks, DUT
  logic clk250 = 0, clk250q = 0, clk125 = 0, reset = 1;
  initial begin #2000; forever begin clk250  = 1; #2000; clk250  = 0; #2000; end end
  initial begin #3000; forever begin clk250q = 1; #2000; clk250q = 0; #2000; end end
  initial begin #2000; forever begin clk125  = 1; #4000; clk125  = 0; #4000; end end

  logic [LANES*8-1:0]  q;
  logic [LANES-1:0]    clk_lane, late;
  logic [LANES*7-1:0]  dac_code;
  logic [LANES*6-1:0]  pi_code;
  logic [LANES*16-1:0] rx_word;
  logic [LANES-1:0]    rx_valid;
  logic                trained;
  logic [3:0]          fail_code;
  logic [7:0]          reg_addr = 8'h00;
  logic                reg_we = 1'b0;
  logic [15:0]         reg_wdata = 16'h0, reg_rdata;

  rx_top #(.LANES(LANES)) dut (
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

  logic [127:0] pd_l   [0:LANES-1];
  logic [63:0]  pass_l [0:LANES-1];
  logic [767:0] dev_l  [0:LANES-1];
  int centre_l [0:LANES-1];
  int clkdly_l [0:LANES-1];
  int k_l      [0:LANES-1];
  int base_l   [0:LANES-1];
  int mode_l   [0:LANES-1];
  int noise_l  [0:LANES-1];          // phase detector's noisy band, +-codes (lockloss)

  initial far_init();   // the far end's stream, before the lanes start

  // The stand-ins' outputs go through variables into the packed buses: a bus driven by sixteen
  // port connections is a net that Icarus rebuilds whole at every change of any lane.
  for (genvar l = 0; l < LANES; l++) begin : g_lane
    logic [7:0] lq;
    logic       lclk, llate;
    lane_standin #(.LANE(l)) u_lane (
      .dac(dac_code[7*l +: 7]), .pi(pi_code[6*l +: 6]), .pd_row(pd_l[l]), .pass_row(pass_l[l]),
      .dev_row(dev_l[l]), .centre(centre_l[l]), .clkdly(clkdly_l[l]), .k0(k_l[l]),
      .base(base_l[l]), .mode(mode_l[l]), .q(lq), .clk_lane(lclk), .late(llate)
    );
    always @(lq)    q[8*l +: 8] = lq;
    always @(lclk)  clk_lane[l] = lclk;
    always @(llate) late[l] = llate;
    always @(noise_l[l]) u_lane.pd_noise = noise_l[l];
  end

  // lanes' DLL lock and deskew scan, from the hierarchy
  logic [LANES-1:0] dll_locked, dsk_scanning;
  for (genvar l = 0; l < LANES; l++) begin : g_probe
    assign dll_locked[l]   = `LANE(l).u_dll.locked;
    assign dsk_scanning[l] = `LANE(l).u_dsk.scanning;
  end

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
  for (genvar l = 0; l < LANES; l++) begin : g_edge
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
  for (genvar l = 0; l < LANES; l++) begin : g_run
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
  localparam logic [7:0] A_CTRL = 8'h00, A_MANUAL = 8'h01, A_STATUS = 8'h02, A_TTIME = 8'h03;
  localparam int R_LSTAT = 0, R_CODES = 1, R_ERRS = 2, R_WORDS = 3, R_ALIGN = 4, R_WINDOW = 5;
  localparam int B_LOCKED = 0, B_LOST = 1, B_NO_PASS = 5, B_VFAIL = 6;

  task automatic reg_write(input logic [7:0] a, input logic [15:0] d);
    @(negedge clk125);
    reg_addr = a;  reg_wdata = d;  reg_we = 1'b1;
    @(negedge clk125);
    reg_we = 1'b0;
  endtask

  // data three word clocks after the address
  task automatic reg_read(input logic [7:0] a, output logic [15:0] d);
    @(negedge clk125);
    reg_addr = a;  reg_we = 1'b0;
    repeat (3) @(negedge clk125);
    d = reg_rdata;
  endtask

  task automatic lane_read(input int l, input int r, output logic [15:0] d);
    reg_read(8'h80 + 8'(8 * l + r), d);
  endtask

  // register r of every lane into lane_rd[], the reads pipelined (an address a word clock)
  logic [15:0] lane_rd [0:LANES-1];
  task automatic read_lanes(input int r);
    for (int i = 0; i < LANES + 3; i++) begin
      @(negedge clk125);
      if (i >= 3) lane_rd[i - 3] = reg_rdata;
      if (i < LANES) begin
        reg_addr = 8'h80 + 8'(8 * i + r);  reg_we = 1'b0;
      end
    end
  endtask

  // bit b of every lane's LSTAT, lane l in bit l
  task automatic lane_bits(input int b, output logic [15:0] v);
    read_lanes(R_LSTAT);
    for (int l = 0; l < LANES; l++) v[l] = lane_rd[l][b];
  endtask

  // lanes whose deskew failed (no passing code, or errors at the trained code)
  task automatic dsk_fail_lanes(output logic [15:0] v);
    read_lanes(R_LSTAT);
    for (int l = 0; l < LANES; l++) v[l] = lane_rd[l][B_NO_PASS] | lane_rd[l][B_VFAIL];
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
  int lock_wc, train_wc;
  logic [LANES-1:0] unlocked_seen;
  integer trace_fd = 0;

  task automatic train_start(input int one_lane);
    lock_wc = -1;  train_wc = 0;  unlocked_seen = '0;
    if (one_lane < 0) reg_write(A_CTRL, 16'h0001);
    else              reg_write(A_CTRL, 16'h0021 | (16'(one_lane) << 8));
  endtask

  task automatic train_step();
    @(posedge clk125);
    #1;
    train_wc++;
    unlocked_seen |= ~dll_locked;
    if (lock_wc < 0 && &unlocked_seen && &dll_locked) lock_wc = train_wc;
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
    check(!trained && fail_code == want_code && d[7:4] == want_code && d[11:8] == want_lane,
          "failure_code", $sformatf("code %0d lane %0d after %0d word clocks (want %0d lane %0d)",
                                    d[7:4], d[11:8], wc, want_code, want_lane));
  endtask

  // codes after training, against the model's tables
  task automatic check_codes(input string tag);
    int dac, pic;
    read_lanes(R_CODES);
    for (int l = 0; l < LANES; l++) begin
      dac = lane_rd[l][6:0];  pic = lane_rd[l][13:8];
      check(dac >= int'(lock_tab[l]) - 1 && dac <= int'(lock_tab[l]) + 1,
            $sformatf("%slane%0d_dac_code", tag, l),
            $sformatf("trained %0d, model %0d (+-1)", dac, lock_tab[l]));
      check(mod32dist(pic, centre_l[l]) <= 2, $sformatf("%slane%0d_pi_code", tag, l),
            $sformatf("trained %0d, model centre %0d (+-2 modulo 32)", pic, centre_l[l]));
      fig($sformatf("dac_code_lane%0d", l), dac);
      fig($sformatf("pi_code_lane%0d", l), pic);
    end
  endtask

  // delivered payload against the words sent, every lane; leaves the lanes' bit-slips in slips
  // and each lane's far-end word index less wclk in mon_off
  int slips [0:LANES-1];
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
    for (int l = 0; l < LANES; l++) slips[l] = lane_rd[l][3:0];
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
      else $display("NOTE %s lane %0d: marker at word %0d, frame %0d, %0d of %0d words differ",
                    tag, l, m, i0, bad, cmp);
    end
    check(ok_lanes == LANES && invalid == 0, {tag, "_payload"},
          $sformatf("%0d of %0d lanes deliver the 64 words after a marker as sent, %0d %s", ok_lanes,
                    LANES, invalid, "words without rx_valid"));
    read_lanes(R_ERRS);
    errs = 0;
    for (int l = 0; l < LANES; l++) errs += lane_rd[l];
    read_lanes(R_WORDS);
    words_min = 16'hFFFF;
    for (int l = 0; l < LANES; l++) if (lane_rd[l] < words_min) words_min = lane_rd[l];
    check(errs == 0 && words_min > 64, {tag, "_checker"},
          $sformatf("%0d checker errors on 16 lanes, at least %0d words a lane", errs, words_min));
  endtask

  // the chosen pass windows' lengths
  task automatic window_figs();
    read_lanes(R_WINDOW);
    for (int l = 0; l < LANES; l++) fig($sformatf("win_len_lane%0d", l), lane_rd[l][13:8]);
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
                 C_RETRAIN = 11, C_FREEZE = 12, C_SCANLOSS = 13, C_LANETRAIN = 14;
  int cid;
  function automatic int case_id(input string n);
    if (n == "normal")    return C_NORMAL;
    if (n == "train")     return C_TRAIN;
    if (n == "pinlow")    return C_PINLOW;
    if (n == "pinhigh")   return C_PINHIGH;
    if (n == "nocode")    return C_NOCODE;
    if (n == "replay")    return C_REPLAY;
    if (n == "resetx")    return C_RESETX;
    if (n == "locktmo")   return C_LOCKTMO;
    if (n == "scantmo")   return C_SCANTMO;
    if (n == "lockloss")  return C_LOCKLOSS;
    if (n == "retrain")   return C_RETRAIN;
    if (n == "freeze")    return C_FREEZE;
    if (n == "scanloss")  return C_SCANLOSS;
    if (n == "lanetrain") return C_LANETRAIN;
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

    // lanes as the tables give them; divider start states and word offsets from the seed
    for (int l = 0; l < LANES; l++) begin
      pd_l[l] = pd_tab[l];  pass_l[l] = pass_tab[l];
      centre_l[l] = cen_tab[l];  clkdly_l[l] = dly_tab[l];
      for (int c = 0; c < 64; c++) dev_l[l][12*c +: 12] = dev_tab[64*l + c];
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
      C_PINLOW, C_RETRAIN: pd_l[3] = {128{1'b1}};    // late at every code: too slow at code 0
      C_PINHIGH: pd_l[9] = {128{1'b0}};       // never late: line faster than T/2 at code 127
      C_NOCODE: begin
        pass_l[6] = 64'h0;                    // no PI code passes
        mode_l[11] = 1;                       // data stuck at 0 (second review, case 3)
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
            for (int l = 0; l < LANES; l++) slips_met |= 1 << slips[l];
            r = 0;
            while ((slips_met != 16'hFFFF || r < 4) && r < 16) begin
              r++;
              for (int l = 0; l < LANES; l++) base_l[l] = base_l[l] + 1;
              reg_write(A_CTRL, 16'h0010);
              wc = 0;
              while (wc < 400 && !(trained && wc > 3)) begin @(posedge clk125); #1; wc++; end
              check(trained && fail_code == FAIL_NONE, $sformatf("realign%0d", r),
                    $sformatf("aligned after %0d word clocks, failure code %0d", wc, fail_code));
              check_payload($sformatf("align%0d", r));
              for (int l = 0; l < LANES; l++) slips_met |= 1 << slips[l];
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
            lane_bits(B_LOST, d);
            check(d == 16'h0, "no_lock_loss", $sformatf("lock-loss flags %04h (want 0000)", d));
            // lane 3 stops sending the marker: a realign ends in the alignment time-out
            mode_l[3] = 3;
            reg_write(A_CTRL, 16'h0010);
            wc = 0;
            while (wc < 400 && fail_code == FAIL_NONE) begin @(posedge clk125); #1; wc++; end
            reg_read(A_STATUS, d);
            check(fail_code == FAIL_ALIGN_TMO && d[11:8] == 4'd3, "align_timeout",
                  $sformatf("failure code %0d lane %0d after %0d word clocks (want %0d lane 3)",
                            fail_code, d[11:8], wc, FAIL_ALIGN_TMO));
          end else
            for (int l = 0; l < LANES; l++) fig($sformatf("slip_lane%0d", l), slips[l]);
        end
      end

      C_PINLOW, C_PINHIGH, C_NOCODE: begin
        int want_code, want_lane;
        case (cid)
          C_PINLOW:  begin want_code = FAIL_RANGE_LO;  want_lane = 3;  end
          C_PINHIGH: begin want_code = FAIL_RANGE_HI;  want_lane = 9;  end
          default:   begin want_code = FAIL_NO_PASS;   want_lane = 6;  end
        endcase
        train_to_failure(want_code, want_lane, wc);
        if (cid == C_PINLOW || cid == C_PINHIGH) begin
          lane_read(want_lane, R_CODES, d);
          check(d[6:0] == ((cid == C_PINLOW) ? 7'd0 : 7'd127), "rail_code",
                $sformatf("lane %0d DAC code %0d", want_lane, d[6:0]));
          lane_bits(B_LOCKED, d);
          check(d[want_lane] == 1'b0, "no_lock_at_rail", $sformatf("lock bits %04h", d));
        end
        if (cid == C_NOCODE) begin
          // both lanes, and no other, end without a code: the lane with no passing code and the
          // stuck lane, whose all-zero words count as errors
          dsk_fail_lanes(d);
          check(d == 16'h0840, "no_code_lanes",
                $sformatf("deskew failed on lanes %04h (want 6 and 11: 0840)", d));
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
          lane_bits(B_LOCKED, d);
          check(d == 16'hFBFF, "lock_bits", $sformatf("lock bits %04h (want FBFF)", d));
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
          dsk_fail_lanes(d);
          check(d == 16'h0, "no_deskew_verdict", $sformatf("deskew failed on lanes %04h (want 0000)", d));
        end
      end

      C_LOCKLOSS: begin
        int noise_wc, t_step, t_lost, c4, c2;
        logic [15:0] st, lk;
        train(wc);
        fig("train_word_clocks", wc);
        check(trained && fail_code == FAIL_NONE, "trained",
              $sformatf("trained %0d, failure code %0d after %0d word clocks", trained, fail_code, wc));
        lane_bits(B_LOST, d);
        reg_read(A_STATUS, st);
        check(d == 16'h0 && st[3] == 1'b0, "no_loss_in_training",
              $sformatf("lock-loss flags %04h, status bit 3 %0d (want 0000, 0)", d, st[3]));

        // 1. a noisy phase detector on every lane: offsets -2..+2 codes, twice the band that the
        // architecture's 1.5 ps rms clock jitter gives at about 4 ps a code; runs of one sign up to
        // 2 * 2 + 1 = 5 updates, against the 8 that declare a loss
        noise_wc = 4000;                     // 500 updates a lane, 8000 over the lanes
        @(negedge clk125);
        for (int l = 0; l < LANES; l++) noise_l[l] = 2;
        count_runs = 1;
        repeat (noise_wc) @(posedge clk125);
        count_runs = 0;
        for (int l = 0; l < LANES; l++) noise_l[l] = 0;
        fig("noise_longest_run", pd_run_max);
        lane_bits(B_LOST, d);
        lane_bits(B_LOCKED, lk);
        check(d == 16'h0 && lk == 16'hFFFF && trained, "no_false_loss",
              $sformatf("lock-loss flags %04h, lock bits %04h after %0d word clocks of noisy detectors",
                        d, lk, noise_wc));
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
        lane_bits(B_LOST, d);
        reg_read(A_STATUS, st);
        check(d == 16'h0010 && st[3] == 1'b1, "step_loss",
              $sformatf("lock-loss flags %04h, status bit 3 %0d (want 0010, 1)", d, st[3]));
        check(t_lost > 0 && t_lost <= 10 * 8, "detect_time",
              $sformatf("lane 4's loss flagged %0d word clocks after the step (want <= 80: %s)",
                        t_lost, "8 updates and the synchroniser"));
        lane_read(4, R_CODES, d);  c4 = d[6:0];
        lane_read(2, R_CODES, d);  c2 = d[6:0];
        lane_bits(B_LOCKED, lk);
        check(lk == 16'hFFFF && trained && fail_code == FAIL_NONE &&
              c4 >= int'(lock_tab[4]) + 11 && c4 <= int'(lock_tab[4]) + 13 &&
              c2 >= int'(lock_tab[2]) - 5 && c2 <= int'(lock_tab[2]) - 3, "step_tracked",
              $sformatf("lock bits %04h, trained %0d, lane 4 code %0d (model %0d + 12), lane 2 %0d (%0d - 4)",
                        lk, trained, c4, lock_tab[4], c2, lock_tab[2]));

        // 3. count clear clears the flags
        reg_write(A_CTRL, 16'h0008);
        lane_bits(B_LOST, d);
        reg_read(A_STATUS, st);
        check(d == 16'h0 && st[3] == 1'b0, "clear",
              $sformatf("after count clear: lock-loss flags %04h, status bit 3 %0d", d, st[3]));

        // 4. lane 9's line too fast even at code 127 (drift beyond the DAC's range): the code
        // pins at 127 and the loss is flagged, with no range failure in service; then back
        @(negedge clk125);
        pd_l[9] = '0;
        repeat (560) @(posedge clk125);     // 127 - 78 = 49 updates up, 392 word clocks
        lane_bits(B_LOST, d);
        lane_read(9, R_CODES, st);
        lane_bits(B_LOCKED, lk);
        check(d == 16'h0200 && st[6:0] == 7'd127 && lk == 16'hFDFF && trained &&
              fail_code == FAIL_NONE, "rail_loss",
              $sformatf("lock-loss flags %04h, lane 9 code %0d, lock bits %04h, trained %0d, %s %0d",
                        d, st[6:0], lk, trained, "failure code", fail_code));
        pd_l[9] = pd_tab[9];
        repeat (560) @(posedge clk125);     // 49 down and 8 to lock again, 456 word clocks
        lane_read(9, R_CODES, st);
        lane_bits(B_LOCKED, lk);
        check(lk == 16'hFFFF && st[6:0] >= lock_tab[9] - 1 && st[6:0] <= lock_tab[9] + 1,
              "rail_recovered", $sformatf("lock bits %04h, lane 9 code %0d (model %0d +-1)", lk, st[6:0],
                                          lock_tab[9]));
      end

      C_RETRAIN: begin
        // 1. lane 3's DLL pinned at code 0: range failure, as in pinlow
        int t_scan, t_relock, bad_dac;
        logic [LANES-1:0] unl;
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
            for (int l = 0; l < LANES; l++)
              if (dac_code[7*l +: 7] < lock_tab[l] - 1 || dac_code[7*l +: 7] > lock_tab[l] + 1)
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
              st[11:8] == 4'd4, "failure_code",
              $sformatf("code %0d lane %0d %0d word clocks after the step (want %0d lane 4)",
                        st[7:4], st[11:8], t_fail, FAIL_LOCK_LOST));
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
    logic [LANES*7 + LANES*6 + LANES*16 + LANES + 1 + 4 + 16 - 1:0] outs, ever;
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
