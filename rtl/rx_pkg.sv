// rx_pkg: constants shared by the receive logic of pulseringlane.
//
// Word marker. During alignment and in service the far end replaces one word in every MK_PERIOD
// words of its PRBS7 stream by MARKER. Bits are in time order, bit 0 first on the wire:
// eight zeros, then eight ones (16'hFF00 with bit 0 as LSB). PRBS7 (x^7 + x^6 + 1) has at most
// six zeros in a row, so no 16-bit window of payload, nor any window that mixes payload and marker
// bits at another offset, equals MARKER: the eight zeros fix the offset, the eight ones follow
// them at once. The PRBS7 generator pauses on marker words, so the payload alone is PRBS7.
package rx_pkg;

  localparam logic [15:0] MARKER    = 16'hFF00;
  localparam int          MK_PERIOD = 64;   // words from one marker to the next (far end)

  // Failure codes of train_seq (STATUS bits 7:4).
  localparam logic [3:0] FAIL_NONE      = 4'd0;
  localparam logic [3:0] FAIL_RANGE_LO  = 4'd1;  // a DLL pinned at code 0: line too slow at code 0
  localparam logic [3:0] FAIL_RANGE_HI  = 4'd2;  // a DLL pinned at code 127: line too fast at 127
  localparam logic [3:0] FAIL_LOCK_TMO  = 4'd3;  // not all DLLs locked before the lock time-out
  localparam logic [3:0] FAIL_NO_PASS   = 4'd4;  // a lane has no passing PI code: calibration can't succeed
  localparam logic [3:0] FAIL_SCAN_TMO  = 4'd5;  // deskew scan did not finish before its time-out
  localparam logic [3:0] FAIL_VERIFY    = 4'd6;  // errors at a lane's trained PI code
  localparam logic [3:0] FAIL_ALIGN_TMO = 4'd7;  // word marker not found twice at one offset in time
  localparam logic [3:0] FAIL_LOCK_LOST = 4'd8;  // a DLL lost lock after the lock step
  localparam logic [3:0] FAIL_STUCK     = 4'd9;  // a lane's words did not change over STUCK_WC word clocks

  // A lane is stuck when its word register holds one value for STUCK_WC word clocks in the clear
  // step: PRBS7 words and the marker never repeat at once, and a failing PI code flips bits.
  localparam int STUCK_WC = 32;

  // Training steps, rx_ctrl to the lanes (`step`). A lane takes part in a step when `tsel` names
  // it: tsel[5] set for every lane, else tsel[4:0] is the one lane. STEP_OUT is no step of its
  // own: for one word clock it names the first bit-lane of the unit (a lane, or a clock path's two
  // bits) that training takes out of service; the lanes keep the step they were in, the named unit
  // stops, and the repair mux maps the spare in (rx_top). A clear step naming every lane, or the
  // lane itself, brings it back.
  localparam logic [2:0] STEP_IDLE  = 3'd0;  // no step: every lane keeps its state
  localparam logic [2:0] STEP_CLEAR = 3'd1;  // DLL stopped, deskew idle, flags and counts cleared, out of service
  localparam logic [2:0] STEP_LOCK  = 3'd2;  // DLL acquires from code 0
  localparam logic [2:0] STEP_SCAN  = 3'd3;  // PI code scan, window, walk to the centre and verify
  localparam logic [2:0] STEP_ALIGN = 3'd4;  // word-marker search and bit-slip, out of service
  localparam logic [2:0] STEP_SERVE = 3'd5;  // into service (rx_valid)
  localparam logic [2:0] STEP_OUT   = 3'd6;  // the unit named is taken out (one word clock)
  localparam logic [5:0] TSEL_ALL   = 6'b10_0000;

  // Lane status to rx_ctrl (`sts`), from a flop in the lane: sts[2] is the DLL's lock flag. sts[1:0]
  // answers the step when the lane takes part in one: busy, done, or one of the step's two
  // failures; otherwise it is {lost lock since the run start or count clear, in service}.
  //   step   ANS_FAIL1                  ANS_FAIL2
  //   CLEAR  stuck lane                 -
  //   LOCK   range failure at code 0    range failure at code 127
  //   SCAN   no passing PI code         errors at the trained code
  // The lane registers step and tsel before it answers, and rx_ctrl registers the answers, so an
  // answer is read three word clocks after the step that it answers.
  localparam logic [1:0] ANS_BUSY  = 2'd0;
  localparam logic [1:0] ANS_DONE  = 2'd1;
  localparam logic [1:0] ANS_FAIL1 = 2'd2;
  localparam logic [1:0] ANS_FAIL2 = 2'd3;

endpackage
