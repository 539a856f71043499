// regs: the receiver's register block, a synchronous address/data port on the word clock, with
// the lanes' own registers behind a narrow read bus.
//
// The port's inputs (addr, we, wdata) are registered first: the host's budget leaves them half the
// word period (the constraints' input delay, 4 ns). A write takes effect at the clock edge after
// the one with we high. A read returns its data four clocks after the address: the address is
// registered and sent to the lanes, the selected lane registers its data, rx_top registers the OR of
// each row of lanes, and the block registers the rows' OR (or its own register, read two clocks
// earlier and held one to match). Unused addresses read 0.
//
//   addr          name     access  bits
//   0x00          CTRL     rw      0 start (write 1: pulse, reads 0), 1 freeze, 2 manual,
//                                  3 count clear (every lane's WORDS, ERRS and lost flag; pulse,
//                                  reads 0), 4 realign (pulse, reads 0), 5 one lane: start and
//                                  realign act on lane LANE alone, 6 no repair: a training's first
//                                  failure ends it, 12:8 LANE
//   0x01          MANUAL   rw      6:0 DAC code, 13:8 PI code (every lane, while CTRL.manual)
//   0x02          STATUS   r       0 every DLL locked, 1 trained (every lane in service), 2 busy,
//                                  3 a DLL lost lock (any lane's LSTAT bit 1), 7:4 failure code,
//                                  11:8 failing lane bits 3:0, 14:12 training step (rx_pkg),
//                                  15 failing lane bit 4
//   0x03          TTIME    r       word clocks of the last training
//   0x04          REPAIR   r       the unit out of service, cleared by a start of every lane:
//                                  4:0 its first bit-lane, 7 a unit is out (the spare in use
//                                  unless the spare itself is out), 11:8 its failure code (rx_pkg:
//                                  1, 2 DLL range, 4 no passing code, 6 errors at the trained
//                                  code, 9 stuck)
//   0x05          LPAGE    rw      0 lane page: the lane window below shows lanes 16 + l
//   0x80 + 8l + r lane l (lane 16 + l on lane page 1), register r:
//     r = 0       LSTAT    r       0 DLL locked, 1 DLL lost lock since the training start or the
//                                  last count clear (sticky while tracking runs on), 2 in service
//                                  (rx_valid), 3 DLL range failure at code 0, 4 at code 127, 5 no
//                                  passing PI code, 6 errors at the trained code, 7 trained code
//                                  verified, 8 word marker aligned, 9 stuck, 10 out of service
//                                  (bits 0, 1, 3, 4: the clock path's DLL, in the pair setting)
//     r = 1       CODES    r       6:0 DAC code, 13:8 PI code
//     r = 2       ERRS     r       payload words in error since count clear (saturates)
//     r = 3       WORDS    r       payload words judged since count clear (saturates)
//     r = 4       ALIGN    r       3:0 bit-slip, 4 capture on clk250's falling edge
//     r = 5       WINDOW   r       4:0 start and 13:8 length of the chosen pass window (PI codes,
//                                  modulo 32)
//     r = 6, 7    PMAP     r       folded pass map of the last scan, bits 15:0 and 31:16
module regs import rx_pkg::*; (
  input  logic        clk,        // word clock
  input  logic        rst,        // active high
  input  logic [7:0]  addr,
  input  logic        we,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // control
  output logic        start,      // one-clock pulse
  output logic        realign,    // one-clock pulse
  output logic        one,
  output logic        norep,
  output logic [4:0]  lane,
  output logic        freeze,
  output logic        manual,
  output logic        cnt_clr,    // one-clock pulse
  output logic [6:0]  man_dac,
  output logic [5:0]  man_pi,
  // lane read bus
  output logic [4:0]  rd_lane,
  output logic [2:0]  rd_addr,
  input  logic [15:0] rd_data,
  // status
  input  logic        all_locked,
  input  logic        trained,
  input  logic        busy,
  input  logic        any_lost,
  input  logic [3:0]  fail_code,
  input  logic [4:0]  fail_lane,
  input  logic        rep_valid,
  input  logic [4:0]  rep_lane,
  input  logic [3:0]  rep_code,
  input  logic [2:0]  step,
  input  logic [15:0] train_clks
);

  // the port's inputs, registered; the lane page's address goes to the lanes at once
  logic [7:0]  a_r;
  logic        we_r, page_r, lpage;
  logic [15:0] wd_r;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      a_r <= 8'h00;  we_r <= 1'b0;  wd_r <= 16'h0;  rd_lane <= 5'd0;  rd_addr <= 3'd0;
    end else begin
      a_r <= addr;  we_r <= we;  wd_r <= wdata;
      rd_lane <= {lpage, addr[6:3]};
      rd_addr <= addr[2:0];
    end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      start <= 1'b0;  cnt_clr <= 1'b0;  realign <= 1'b0;  one <= 1'b0;  norep <= 1'b0;
      lane <= 5'd0;  lpage <= 1'b0;
      freeze <= 1'b0;  manual <= 1'b0;  man_dac <= 7'd0;  man_pi <= 6'd0;
    end else begin
      start   <= we_r && a_r == 8'h00 && wd_r[0];
      cnt_clr <= we_r && a_r == 8'h00 && wd_r[3];
      realign <= we_r && a_r == 8'h00 && wd_r[4];
      if (we_r && a_r == 8'h00) begin
        freeze <= wd_r[1];
        manual <= wd_r[2];
        one    <= wd_r[5];
        norep  <= wd_r[6];
        lane   <= wd_r[12:8];
      end
      if (we_r && a_r == 8'h05) lpage <= wd_r[0];
      if (we_r && a_r == 8'h01) begin
        man_dac <= wd_r[6:0];
        man_pi  <= wd_r[13:8];
      end
    end

  // own registers one clock after the address, held one clock; the lanes' two clocks later
  logic [15:0] own, own_r;
  logic        page_p;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      own <= 16'h0;  own_r <= 16'h0;  page_r <= 1'b0;  page_p <= 1'b0;  rdata <= 16'h0;
    end else begin
      page_p <= a_r[7];
      page_r <= page_p;
      own_r  <= own;
      case (a_r)
        8'h00:   own <= {3'h0, lane, 1'b0, norep, one, 2'b00, manual, freeze, 1'b0};
        8'h01:   own <= {2'b00, man_pi, 1'b0, man_dac};
        8'h02:   own <= {fail_lane[4], step, fail_lane[3:0], fail_code, any_lost, busy, trained,
                         all_locked};
        8'h03:   own <= train_clks;
        8'h04:   own <= {4'h0, rep_code, rep_valid, 2'b00, rep_lane};
        8'h05:   own <= {15'h0, lpage};
        default: own <= 16'h0;
      endcase
      rdata <= page_r ? rd_data : own_r;
    end

endmodule
