// regs: the receiver's register block: a synchronous address/data port on the word clock.
// The port's inputs (addr, we, wdata) are registered first: the host's budget leaves them half the
// word period (the constraints' input delay, 4 ns), and the address decode and the read
// multiplexer behind them took about 4.5 ns at the slow Liberty corner. So a write takes effect at
// the clock edge after the one with we high, and a read returns its data two clocks after the
// address (a read issued at the clock after a write sees the written value). Unused addresses
// read 0.
//
//   addr        name     access  bits
//   0x00        CTRL     rw      0 start (write 1: pulse, reads 0), 1 freeze, 2 manual,
//                                3 count clear (WORDS, ERRS, LOSTLK; write 1: pulse, reads 0), 4 realign (write 1:
//                                pulse, reads 0)
//   0x01        MANUAL   rw      6:0 DAC code, 13:8 PI code (all lanes, while CTRL.manual)
//   0x02        STATUS   r       0 all DLLs locked, 1 trained, 2 busy, 3 a DLL lost lock (any bit
//                                of LOSTLK), 7:4 failure code, 11:8 failing lane
//   0x03        WORDS    r       words counted since count clear (saturates)
//   0x04        LOCKED   r       lane l's DLL lock in bit l
//   0x05        TTIME    r       word clocks of the last training
//   0x06        DSKFAIL  r       lane l's deskew failed (no passing code, or errors at its code)
//   0x07        LOSTLK   r       lane l's DLL lost lock (dll_ctrl: LOSS_RUN updates of one PD sign
//                                after lock) since the training start or the last count clear;
//                                sticky, while its tracking runs on
//   0x20 + l    CODES_l  r       lane l: 6:0 DAC code, 13:8 PI code
//   0x30 + l    ERRS_l   r       lane l: payload words in error since count clear (saturates)
//   0x40 + l    ALIGN_l  r       lane l: 3:0 bit-slip, 4 capture on the falling edge, 13:8 length
//                                of the chosen pass window (PI codes, modulo 32)
module regs #(
  parameter int LANES = 16
) (
  input  logic                 clk,      // word clock
  input  logic                 rst,      // active high
  input  logic [7:0]           addr,
  input  logic                 we,
  input  logic [15:0]          wdata,
  output logic [15:0]          rdata,
  // control
  output logic                 start,    // one-clock pulse
  output logic                 freeze,
  output logic                 manual,
  output logic                 cnt_clr,  // one-clock pulse
  output logic                 realign,  // one-clock pulse
  output logic [6:0]           man_dac,
  output logic [5:0]           man_pi,
  // status
  input  logic [LANES-1:0]     locked,
  input  logic [LANES-1:0]     lost,
  input  logic [LANES-1:0]     dsk_fail,
  input  logic                 trained,
  input  logic                 busy,
  input  logic [3:0]           fail_code,
  input  logic [3:0]           fail_lane,
  input  logic [15:0]          words,
  input  logic [15:0]          train_clks,
  input  logic [LANES*7-1:0]   dac_code,
  input  logic [LANES*6-1:0]   pi_code,
  input  logic [LANES*16-1:0]  err_cnt,
  input  logic [LANES*4-1:0]   slip,
  input  logic [LANES-1:0]     edge_fall,
  input  logic [LANES*6-1:0]   win_len
);

  // the port's inputs, registered (see the header); and edge_fall, which comes from the clk250
  // domain (retime_2to1), registered on the word clock before the read multiplexer: through the
  // multiplexer it had one clk250 period (4 ns) and missed it at the slow Liberty corner. It is a
  // status bit that changes only at a capture-edge choice, so the word clock's lag does not matter.
  logic [7:0]       a_r;
  logic             we_r;
  logic [15:0]      wd_r;
  logic [LANES-1:0] ef_r;
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      a_r <= 8'h00;  we_r <= 1'b0;  wd_r <= 16'h0;  ef_r <= '0;
    end else begin
      a_r <= addr;  we_r <= we;  wd_r <= wdata;  ef_r <= edge_fall;
    end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      start <= 1'b0;  cnt_clr <= 1'b0;  realign <= 1'b0;  freeze <= 1'b0;  manual <= 1'b0;
      man_dac <= 7'd0;  man_pi <= 6'd0;
    end else begin
      start   <= we_r && a_r == 8'h00 && wd_r[0];
      cnt_clr <= we_r && a_r == 8'h00 && wd_r[3];
      realign <= we_r && a_r == 8'h00 && wd_r[4];
      if (we_r && a_r == 8'h00) begin
        freeze <= wd_r[1];
        manual <= wd_r[2];
      end
      if (we_r && a_r == 8'h01) begin
        man_dac <= wd_r[6:0];
        man_pi  <= wd_r[13:8];
      end
    end

  logic [15:0] rd;
  logic [3:0]  page, l;
  assign page = a_r[7:4];
  assign l    = a_r[3:0];
  always_comb begin
    rd = 16'h0;
    case (page)
      4'h0:
        case (l)
          4'h0: rd = {12'h0, 1'b0, manual, freeze, 1'b0};
          4'h1: rd = {2'b00, man_pi, 1'b0, man_dac};
          4'h2: rd = {4'h0, fail_lane, fail_code, |lost, busy, trained, &locked};
          4'h3: rd = words;
          4'h4: rd = 16'(locked);
          4'h5: rd = train_clks;
          4'h6: rd = 16'(dsk_fail);
          4'h7: rd = 16'(lost);
          default: rd = 16'h0;
        endcase
      4'h2: if (int'(l) < LANES) rd = {2'b00, pi_code[l*6 +: 6], 1'b0, dac_code[l*7 +: 7]};
      4'h3: if (int'(l) < LANES) rd = err_cnt[l*16 +: 16];
      4'h4: if (int'(l) < LANES) rd = {2'b00, win_len[l*6 +: 6], 3'b000, ef_r[l], slip[l*4 +: 4]};
      default: rd = 16'h0;
    endcase
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) rdata <= 16'h0;
    else     rdata <= rd;

endmodule
