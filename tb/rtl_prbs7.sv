// Unit bench of prbs7 against the lane bench's PRBS7 bits.
`timescale 1ps/1ps
module rtl_prbs7;

  localparam int REFERENCE_BITS = 512;
  localparam int PERIOD = 127;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic        rst_n = 1'b0;
  logic [15:0] tx_word;
  logic        rx_valid = 1'b0;
  logic [15:0] rx_word = '0;
  logic        clear = 1'b0;
  logic [4:0]  mismatches;
  logic        checked;
  logic        locked;
  logic [15:0] errors;

  prbs7 dut (
    .tx_clk     (clk),
    .tx_rst_n   (rst_n),
    .tx_word    (tx_word),
    .rx_clk     (clk),
    .rx_rst_n   (rst_n),
    .rx_valid   (rx_valid),
    .rx_word    (rx_word),
    .clear      (clear),
    .mismatches (mismatches),
    .checked    (checked),
    .locked     (locked),
    .errors     (errors)
  );

  logic reference [0:REFERENCE_BITS-1];
  int   failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  // RECEIVE STIMULUS
  // Words are cut from the reference at any bit offset, one every fifth cycle so
  // that each word's count and lock are settled when send returns.
  int offset = 5;
  int word_index = 0;

  function automatic logic [15:0] stream_word(input int index, input int start);
    logic [15:0] w;
    for (int i = 0; i < 16; i++)
      w[i] = reference[(start + 16 * index + i) % PERIOD];
    return w;
  endfunction

  task automatic send(input logic [15:0] flip, input bit dead);
    @(negedge clk);
    rx_word  = dead ? 16'h0000 : stream_word(word_index, offset) ^ flip;
    rx_valid = 1'b1;
    @(negedge clk);
    rx_valid = 1'b0;
    repeat (4) @(negedge clk);
    word_index++;
  endtask

  task automatic send_clean(input int count);
    repeat (count) send(16'h0000, 1'b0);
  endtask

  // SEQUENCE
  logic [15:0] expected;
  int          mismatch_words;
  int          known;
  int          previous;
  string       path;

  initial begin
    if (!$value$plusargs("bits=%s", path)) begin
      $display("FAIL no +bits=FILE with the reference bits");
      $fatal(1, "reference missing");
    end
    for (int i = 0; i < REFERENCE_BITS; i++)
      reference[i] = 1'bx;
    $readmemb(path, reference);
    known = 0;
    for (int i = 0; i < REFERENCE_BITS; i++)
      if (reference[i] === 1'b0 || reference[i] === 1'b1)
        known++;
    check(known == REFERENCE_BITS, $sformatf("reference holds %0d known bits of %0d", known, REFERENCE_BITS));
    if (known != REFERENCE_BITS)
      $fatal(1, "reference unreadable");

    // Generator against the reference, from the first word after reset release
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    mismatch_words = 0;
    for (int w = 0; w < REFERENCE_BITS / 16; w++) begin
      @(posedge clk);
      #1;
      for (int i = 0; i < 16; i++)
        expected[i] = reference[16 * w + i];
      if (tx_word !== expected) begin
        mismatch_words++;
        if (mismatch_words < 4)
          $display("     word %0d: %h, reference %h", w, tx_word, expected);
      end
    end
    check(mismatch_words == 0, $sformatf("generator matches %0d reference words (%0d differ)", REFERENCE_BITS / 16, mismatch_words));

    // Lock on a clean stream at an odd offset
    send_clean(3);
    check(!locked, "no lock after the seed and two clean words");
    send_clean(3);
    check(locked, "lock after a clean stretch");
    check(errors == 16'd0, $sformatf("no errors on a clean stream (%0d)", errors));

    // Single errors count exactly
    send(16'h0001, 1'b0);
    send_clean(2);
    send(16'h0080, 1'b0);
    send_clean(2);
    send(16'h8000, 1'b0);
    send_clean(2);
    send(16'h0400, 1'b0);
    send_clean(2);
    send(16'h0020, 1'b0);
    send_clean(2);
    check(errors == 16'd5, $sformatf("five single errors count 5 (%0d)", errors));
    check(locked, "lock held through single errors");

    // Two and three errors in one word stay below a burst
    send(16'h0101, 1'b0);
    send(16'h7000, 1'b0);
    send_clean(2);
    check(errors == 16'd10, $sformatf("two and three errors in one word count 10 in all (%0d)", errors));
    check(locked, "lock held below the burst size");

    // A one-bit slip is a burst: lock drops, the checker re-seeds and locks again
    previous = errors;
    offset = offset + 1;
    send_clean(1);
    check(!locked, "lock dropped after a one-bit slip");
    check(mismatches >= 5'd4, $sformatf("the slip word has %0d wrong bits", mismatches));
    check(errors >= previous + 4, $sformatf("the burst word counts at least 4 errors (%0d)", errors - previous));
    send_clean(6);
    check(locked, "lock again after the slip");
    previous = errors;
    send_clean(20);
    check(errors == previous, "no errors after re-locking");

    // Clear
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    @(negedge clk);
    check(errors == 16'd0, "CHK_CLR clears the count");

    // Dead input: the first word is a burst, the second seeds zeros, then sixteen
    // errors a word
    send(16'h0000, 1'b1);
    send(16'h0000, 1'b1);
    previous = errors;
    check(previous >= 4, $sformatf("the first dead word is a burst (%0d)", previous));
    send(16'h0000, 1'b1);
    send(16'h0000, 1'b1);
    check(errors == previous + 32, $sformatf("a dead input counts 16 a word (%0d in two words)", errors - previous));
    check(!locked, "no lock on a dead input");

    // Exact across the byte carry
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    repeat (20) send(16'h0000, 1'b1);
    check(errors == 16'd320, $sformatf("twenty dead words count 320 (%0d)", errors));

    // Saturation
    repeat (4200) send(16'h0000, 1'b1);
    check(errors == 16'hFFFF, $sformatf("count saturates at 65535 (%0d)", errors));

    $display("rtl_prbs7 failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "rtl_prbs7 failed");
    $finish;
  end

endmodule
