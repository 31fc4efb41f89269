// Driver impedance calibration by swapped binary searches of the replicas.
module zq_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  settle,         // cycles from a code change to the strobe
  input  logic [3:0]  budget,         // codes between a search and its swapped repeat
  input  logic [15:0] timeout,        // units of 256 cycles
  input  logic        zq_cmp,

  output logic        zq_en,
  output logic        zq_sel,
  output logic        zq_swap,
  output logic        zq_strobe,
  output logic [5:0]  search_zpu,     // replica codes while busy
  output logic [5:0]  search_zpd,
  output logic [5:0]  zpu,            // results
  output logic [5:0]  zpd,
  output logic        busy,
  output logic        done,
  output logic        timed_out,
  output logic [7:0]  tries
);

  localparam logic [5:0] RESET_CODE = 6'd32;
  localparam logic [5:0] MID_CODE   = 6'b10_0000;
  localparam logic [7:0] READ_WAIT  = 8'd2;

  typedef enum logic [2:0] {IDLE, SETTLE, STROBE, READ, CHECK, DECIDE} state_t;

  state_t     state;
  logic       replica;                // 0: pull-up against rzq, 1: pull-down against pull-up
  logic       pair;
  logic       swap;
  logic [2:0] bit_index;
  logic [5:0] code;
  logic [5:0] first;                  // result of the unswapped search
  logic [6:0] pair_sum;               // first pair, half codes
  logic [5:0] pu_code;
  logic [7:0] wait_count;
  logic [7:0] prescale;
  logic [15:0] units;
  logic       cmp_meta;
  logic       cmp_sync;

  // DECISION
  logic       node_high;
  logic       keep;
  logic [5:0] bit_mask;
  logic [5:0] trial;

  assign node_high = cmp_sync ^ swap;
  assign keep      = replica ? node_high : ~node_high;
  assign bit_mask  = 6'd1 << bit_index;
  assign trial     = keep ? code : (code & ~bit_mask);

  // PAIR CHECKS
  // The pair is checked against first + code without forming that sum first: the
  // distance test is pair_sum - first - code + 2 <= 4 as one three-input add.
  logic [6:0] search_sum;
  logic [5:0] search_diff;
  logic [8:0] pair_offset;
  logic [5:0] average;

  assign search_sum  = {1'b0, first} + {1'b0, code};
  assign search_diff = (first > code) ? first - code : code - first;
  assign pair_offset = {2'b00, pair_sum} + 9'd2 - {3'b000, first} - {3'b000, code};
  assign average     = 6'(({1'b0, pair_sum} + {2'b00, first} + {2'b00, code} + 8'd2) >> 2);

  logic search_ok;
  logic pair_ok;
  logic average_ok;

  assign search_ok  = search_diff <= {2'b00, budget};
  assign pair_ok    = pair_offset <= 9'd4;
  assign average_ok = (average != 6'd0) && (average != 6'd63);

  // The checks are registered in CHECK and acted on in DECIDE
  logic       search_ok_q;
  logic       pair_ok_q;
  logic       average_ok_q;
  logic [5:0] average_q;
  logic [6:0] search_sum_q;

  // COMPARATOR SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= zq_cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      replica      <= 1'b0;
      pair         <= 1'b0;
      swap         <= 1'b0;
      bit_index    <= '0;
      code         <= MID_CODE;
      first        <= '0;
      pair_sum     <= '0;
      pu_code      <= RESET_CODE;
      wait_count   <= '0;
      prescale     <= '0;
      units        <= '0;
      zq_strobe    <= 1'b0;
      zpu          <= RESET_CODE;
      zpd          <= RESET_CODE;
      busy         <= 1'b0;
      done         <= 1'b0;
      timed_out    <= 1'b0;
      tries        <= '0;
      search_ok_q  <= 1'b0;
      pair_ok_q    <= 1'b0;
      average_ok_q <= 1'b0;
      average_q    <= '0;
      search_sum_q <= '0;
    end else if (state == IDLE) begin
      // The time-out count is held clear while idle, which keeps start off its path.
      prescale <= '0;
      units    <= '0;
      if (start) begin
        state      <= SETTLE;
        replica    <= 1'b0;
        pair       <= 1'b0;
        swap       <= 1'b0;
        bit_index  <= 3'd5;
        code       <= MID_CODE;
        wait_count <= settle;
        busy       <= 1'b1;
        done       <= 1'b0;
        timed_out  <= 1'b0;
        tries      <= 8'd1;
      end
    end else if (units == timeout) begin
      // Time-out ends every state and leaves the driver at its reset codes.
      state     <= IDLE;
      replica   <= 1'b0;
      swap      <= 1'b0;
      zq_strobe <= 1'b0;
      zpu       <= RESET_CODE;
      zpd       <= RESET_CODE;
      busy      <= 1'b0;
      timed_out <= 1'b1;
    end else begin
      prescale <= prescale + 8'd1;
      if (prescale == 8'hFF)
        units <= units + 16'd1;

      case (state)
        SETTLE: begin
          if (wait_count != 8'd0) begin
            wait_count <= wait_count - 8'd1;
          end else begin
            zq_strobe <= 1'b1;
            state     <= STROBE;
          end
        end

        STROBE: begin
          zq_strobe  <= 1'b0;
          wait_count <= READ_WAIT;
          state      <= READ;
        end

        READ: begin
          if (wait_count != 8'd0) begin
            wait_count <= wait_count - 8'd1;
          end else if (bit_index == 3'd0) begin
            code  <= trial;
            state <= CHECK;
          end else begin
            code       <= trial | (bit_mask >> 1);
            bit_index  <= bit_index - 3'd1;
            wait_count <= settle;
            state      <= SETTLE;
          end
        end

        CHECK: begin
          search_ok_q  <= search_ok;
          pair_ok_q    <= pair_ok;
          average_ok_q <= average_ok;
          average_q    <= average;
          search_sum_q <= search_sum;
          state        <= DECIDE;
        end

        DECIDE: begin
          bit_index  <= 3'd5;
          code       <= MID_CODE;
          wait_count <= settle;
          state      <= SETTLE;
          if (!swap) begin
            first <= code;
            swap  <= 1'b1;
          end else if (!search_ok_q || (pair && (!pair_ok_q || !average_ok_q))) begin
            replica <= 1'b0;
            pair    <= 1'b0;
            swap    <= 1'b0;
            if (tries != 8'hFF)
              tries <= tries + 8'd1;
          end else if (!pair) begin
            pair_sum <= search_sum_q;
            pair     <= 1'b1;
            swap     <= 1'b0;
          end else if (!replica) begin
            pu_code <= average_q;
            replica <= 1'b1;
            pair    <= 1'b0;
            swap    <= 1'b0;
          end else begin
            zpu     <= pu_code;
            zpd     <= average_q;
            replica <= 1'b0;
            pair    <= 1'b0;
            swap    <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b1;
            state   <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // OUTPUTS
  assign zq_en      = busy;
  assign zq_sel     = replica;
  assign zq_swap    = swap;
  assign search_zpu = replica ? pu_code : code;
  assign search_zpd = replica ? code : RESET_CODE;

endmodule
