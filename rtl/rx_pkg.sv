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

  // Failure codes of train_seq (status register, bits 7:4).
  localparam logic [3:0] FAIL_NONE      = 4'd0;
  localparam logic [3:0] FAIL_RANGE_LO  = 4'd1;  // a DLL pinned at code 0: line too slow at code 0
  localparam logic [3:0] FAIL_RANGE_HI  = 4'd2;  // a DLL pinned at code 127: line too fast at 127
  localparam logic [3:0] FAIL_LOCK_TMO  = 4'd3;  // not all DLLs locked before the lock time-out
  localparam logic [3:0] FAIL_NO_PASS   = 4'd4;  // a lane has no passing PI code: calibration can't succeed
  localparam logic [3:0] FAIL_SCAN_TMO  = 4'd5;  // deskew scan did not finish before its time-out
  localparam logic [3:0] FAIL_VERIFY    = 4'd6;  // errors at a lane's trained PI code
  localparam logic [3:0] FAIL_ALIGN_TMO = 4'd7;  // word marker not found twice at one offset in time

endpackage
