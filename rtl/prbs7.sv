// PRBS7 word generator and self-locking checker, sixteen bits a word with bit 0 first.
module prbs7 #(
  parameter int LOCK_WORDS = 4,     // clean words in a row before lock
  parameter int BURST_BITS = 4      // errors in one word that force a re-seed
) (
  // GENERATOR
  input  logic        tx_clk,
  input  logic        tx_rst_n,
  output logic [15:0] tx_word,

  // CHECKER
  input  logic        rx_clk,
  input  logic        rx_rst_n,
  input  logic        rx_valid,
  input  logic [15:0] rx_word,
  input  logic        clear,
  output logic [4:0]  mismatches,   // wrong bits of the last checked word, 0 for a seed
  output logic        checked,      // mismatches is new, three cycles after rx_valid
  output logic        locked,
  output logic [15:0] errors        // saturating
);

  // x^7 + x^6 + 1: the state holds the last seven bits, the oldest in bit 6
  function automatic logic [22:0] next_word(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] w;
    s = state;
    w = '0;
    for (int i = 0; i < 16; i++) begin
      w[i] = s[6] ^ s[5];
      s    = {s[5:0], w[i]};
    end
    next_word = {s, w};
  endfunction

  function automatic logic [6:0] state_of(input logic [15:0] word);
    logic [6:0] s;
    for (int j = 0; j < 7; j++)
      s[j] = word[15 - j];
    state_of = s;
  endfunction

  function automatic logic [2:0] count_ones(input logic [3:0] b);
    logic [1:0] low, high;
    low        = {1'b0, b[0]} + {1'b0, b[1]};
    high       = {1'b0, b[2]} + {1'b0, b[3]};
    count_ones = {1'b0, low} + {1'b0, high};
  endfunction

  // GENERATOR
  logic [6:0]  tx_state;
  logic [22:0] tx_next;

  assign tx_next = next_word(tx_state);

  always_ff @(posedge tx_clk or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      tx_state <= 7'h7F;
      tx_word  <= '0;
    end else begin
      tx_state <= tx_next[22:16];
      tx_word  <= tx_next[15:0];
    end
  end

  // CHECKER
  // The compare runs as a pipeline over three rck2 cycles: the ones of each nibble
  // of the difference from the prediction, the ones of each byte, then their sum.
  // Lock and burst follow from the registered sum. The prediction of the next word
  // is made in the cycle after each word, which is free because rx_valid never
  // comes two cycles in a row. The state runs free from its own prediction, so a
  // single wrong bit counts once, and a burst seeds the state again from the next
  // word.
  typedef enum logic [1:0] {SEED, NORMAL, DEAD} kind_t;

  logic [6:0]  rx_state;            // last seven bits of the last word
  logic        seeded;
  logic        reseed;              // a burst waits for the next word
  logic [3:0]  clean_words;
  logic [15:0] prediction;
  logic [15:0] expected;            // prediction of the next word
  logic [3:0][2:0] nibble_ones;
  kind_t       kind_difference;
  logic        stage_count;
  kind_t       kind_count;
  logic [3:0]  ones_low;
  logic [3:0]  ones_high;
  logic        stage_sum;
  kind_t       kind_sum;
  logic [4:0]  count;
  logic        burst;
  logic        seed_now;
  logic [4:0]  errors_low;
  logic [10:0] errors_high;
  logic [10:0] high_next;           // each field of errors_high + 1, a cycle old
  logic        low_field_top;       // errors_high[4:0] is at its top, a cycle old
  logic        high_top;            // errors_high is at its top, a cycle old
  logic [10:0] high_carried;        // errors_high after a carry
  logic        errors_carry;
  logic        errors_full;
  logic [5:0]  low_sum;

  assign prediction = 16'(next_word(rx_state));

  // A seed of seven zeros is no PRBS7 state, so a dead input counts every bit of
  // every word wrong and seeds again from each word until the data returns.
  always_comb begin
    case (kind_count)
      SEED:    count = 5'd0;
      DEAD:    count = 5'd16;
      default: count = {1'b0, ones_low} + {1'b0, ones_high};
    endcase
  end

  assign burst        = checked && kind_sum == NORMAL && mismatches >= 5'(BURST_BITS);
  assign seed_now     = !seeded || reseed || burst;
  assign low_sum      = {1'b0, errors_low} + {1'b0, mismatches};
  assign high_carried = {low_field_top ? high_next[10:5] : errors_high[10:5], high_next[4:0]};

  always_ff @(posedge rx_clk or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      rx_state        <= '0;
      expected        <= '0;
      seeded          <= 1'b0;
      reseed          <= 1'b0;
      clean_words     <= '0;
      locked          <= 1'b0;
      nibble_ones     <= '0;
      kind_difference <= SEED;
      stage_count     <= 1'b0;
      kind_count      <= SEED;
      ones_low        <= '0;
      ones_high       <= '0;
      stage_sum       <= 1'b0;
      kind_sum        <= SEED;
      mismatches      <= '0;
      checked         <= 1'b0;
      errors_low      <= '0;
      errors_high     <= '0;
      high_next       <= '0;
      low_field_top   <= 1'b0;
      high_top        <= 1'b0;
      errors_carry    <= 1'b0;
      errors_full     <= 1'b0;
      errors          <= '0;
    end else begin
      stage_count <= rx_valid;
      stage_sum   <= stage_count;
      checked     <= stage_sum;

      if (rx_valid) begin
        for (int n = 0; n < 4; n++)
          nibble_ones[n] <= count_ones(rx_word[4*n +: 4] ^ expected[4*n +: 4]);
        if (seed_now || rx_state == 7'd0) begin
          rx_state <= state_of(rx_word);
          seeded   <= 1'b1;
          if (seed_now)
            kind_difference <= SEED;
          else
            kind_difference <= DEAD;
        end else begin
          rx_state        <= state_of(expected);
          kind_difference <= NORMAL;
        end
      end else begin
        expected <= prediction;
      end

      if (rx_valid && seed_now)
        reseed <= 1'b0;
      else if (burst)
        reseed <= 1'b1;

      if (stage_count) begin
        ones_low   <= {1'b0, nibble_ones[0]} + {1'b0, nibble_ones[1]};
        ones_high  <= {1'b0, nibble_ones[2]} + {1'b0, nibble_ones[3]};
        kind_count <= kind_difference;
      end

      if (stage_sum) begin
        mismatches <= count;
        kind_sum   <= kind_count;
      end

      if (checked) begin
        if (burst || kind_sum == DEAD) begin
          clean_words <= '0;
          locked      <= 1'b0;
        end else if (kind_sum == SEED || mismatches != 5'd0) begin
          clean_words <= '0;
        end else if (clean_words == 4'(LOCK_WORDS - 1)) begin
          locked <= 1'b1;
        end else begin
          clean_words <= clean_words + 4'd1;
        end
      end

      // The error count is a low part of five bits, as wide as a word's count, and a
      // high part of eleven, so the add on checked stays short. The carry reaches the
      // high part one cycle later; checked never comes two cycles in a row. The
      // output copy takes the carried high part in that cycle. The high part's
      // increment is made a cycle ahead, which holds because a carry comes at least
      // two cycles after the last change of the high part. It is made in two fields
      // of five and six bits, since synthesis builds an increment as a ripple of
      // half adders and eleven of them miss the cycle.
      if (errors_full || (errors_carry && high_top))
        errors <= 16'hFFFF;
      else if (errors_carry)
        errors <= {high_carried, errors_low};
      else
        errors <= {errors_high, errors_low};

      high_next     <= {errors_high[10:5] + 6'd1, errors_high[4:0] + 5'd1};
      low_field_top <= &errors_high[4:0];
      high_top      <= &errors_high;
      errors_carry  <= 1'b0;
      if (clear) begin
        errors_low <= '0;
      end else if (checked && !errors_full) begin
        errors_low   <= low_sum[4:0];
        errors_carry <= low_sum[5];
      end

      // A carry never meets checked, so the high part does not wait for it.
      if (clear) begin
        errors_high <= '0;
        errors_full <= 1'b0;
      end else if (errors_carry) begin
        if (high_top)
          errors_full <= 1'b1;
        else
          errors_high <= high_carried;
      end
    end
  end

endmodule
