// Link training: phase scan, emphasis search, re-centring and word alignment.
module train_seq #(
  parameter logic [15:0] ALIGN_WORD  = 16'h12EB,
  parameter logic [15:0] ALIGN_WORDS = 16'd8      // matching words in a row for alignment
) (
  input  logic        clk,            // ck1
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dwell_words,
  input  logic [7:0]  dwell_settle,
  input  logic [15:0] timeout,        // units of 256 cycles

  // CALIBRATION
  input  logic        cal_done,
  input  logic        cal_busy,
  output logic        cal_request,

  // CODES AND STATUS
  output logic [3:0]  pe1,
  output logic [2:0]  pe2,
  output logic [2:0]  pe3,
  output logic [2:0]  phsel,
  output logic [2:0]  fine,
  output logic [3:0]  slip,
  output logic        send_align,
  output logic        busy,
  output logic        done,
  output logic        timed_out,
  output logic        link_up,

  // RECEIVE SIDE
  input  logic        rck2,
  input  logic        rx_rst_n,
  input  logic        rx_valid,
  input  logic [15:0] rx_word,
  input  logic [4:0]  mismatches,
  input  logic        checked
);

  // BAND OF ONE FINE SCAN
  // Returns {found, lo, hi}: the first run of erroring points with a clean point on each side.
  function automatic logic [6:0] find_band(input logic [7:0] flags);
    logic       found;
    logic       clean_seen;
    logic       in_run;
    logic [2:0] run_start;
    logic [2:0] lo;
    logic [2:0] hi;
    logic [2:0] index;
    found      = 1'b0;
    clean_seen = 1'b0;
    in_run     = 1'b0;
    run_start  = '0;
    lo         = '0;
    hi         = '0;
    for (int f = 0; f < 8; f++) begin
      index = f[2:0];
      if (!found) begin
        if (flags[f]) begin
          if (clean_seen && !in_run) begin
            in_run    = 1'b1;
            run_start = index;
          end
        end else begin
          if (in_run) begin
            found = 1'b1;
            lo    = run_start;
            hi    = index - 3'd1;
          end
          clean_seen = 1'b1;
          in_run     = 1'b0;
        end
      end
    end
    find_band = {found, lo, hi};
  endfunction

  // FIRST RUN OF ONE FINE SCAN
  // Returns {found, lo, hi} of the first run of erroring points, bounded or not.
  function automatic logic [6:0] find_run(input logic [7:0] flags);
    logic       found;
    logic       ended;
    logic [2:0] lo;
    logic [2:0] hi;
    found = 1'b0;
    ended = 1'b0;
    lo    = '0;
    hi    = '0;
    for (int f = 0; f < 8; f++) begin
      if (flags[f] && !found) begin
        found = 1'b1;
        lo    = f[2:0];
        hi    = f[2:0];
      end else if (flags[f] && !ended) begin
        hi = f[2:0];
      end else if (found) begin
        ended = 1'b1;
      end
    end
    find_run = {found, lo, hi};
  endfunction

  // SUM AND HALF PLUS FOUR
  // A 17-bit ripple sum misses a ck1 cycle at the slow corner, so x + x/2 + 4 is
  // taken in two steps: the low ten bits first, then the upper bits with their carry.
  function automatic logic [11:0] reach_low(input logic [10:0] lower);
    reach_low = {2'b0, lower[9:0]} + {2'b0, lower[10:1]} + 12'd4;
  endfunction

  function automatic logic [17:0] reach_high(input logic [6:0] upper, input logic [11:0] low);
    logic [7:0] sum;
    sum        = {1'b0, upper} + {2'b0, upper[6:1]} + {6'b0, low[11:10]};
    reach_high = {sum, low[9:0]};
  endfunction

  // SUM AND A QUARTER PLUS FOUR
  // x + x/4 + 4 in the same two steps as the half above.
  function automatic logic [11:0] quarter_low(input logic [11:0] lower);
    quarter_low = {2'b0, lower[9:0]} + {2'b0, lower[11:2]} + 12'd4;
  endfunction

  function automatic logic [17:0] quarter_high(input logic [5:0] upper, input logic [11:0] low);
    logic [7:0] sum;
    sum          = {2'b0, upper} + {4'b0, upper[5:2]} + {6'b0, low[11:10]};
    quarter_high = {sum, low[9:0]};
  endfunction

  // MEASUREMENT HANDSHAKE, CK1 SIDE
  logic        request;               // toggles to start a count
  logic        acknowledge;           // rck2 side, toggles when the count is ready
  logic        ack_meta;
  logic        ack_sync;
  logic        measure_align;         // count words unequal to ALIGN_WORD, not bit errors
  logic [15:0] measure_words;
  logic [7:0]  measure_settle;
  logic [15:0] result;                // rck2 side, held while request equals acknowledge
  logic        idle;

  assign idle = ack_sync == request;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
    end else begin
      ack_meta <= acknowledge;
      ack_sync <= ack_meta;
    end
  end

  // SEQUENCE
  typedef enum logic [2:0] {IDLE, CAL_KICK, CAL_WAIT, MEASURE, WAIT, DECIDE, RESULT} state_t;
  typedef enum logic [1:0] {FIRST_SCAN, EMPHASIS, SECOND_SCAN, ALIGN} step_t;

  state_t      state;
  step_t       step;
  logic [7:0]  flags;                 // erroring fine codes of the current scan
  logic [2:0]  band_lo;
  logic [2:0]  band_hi;
  logic [1:0]  tap;                   // 1 to 3
  logic [3:0]  try_code;
  logic        at_neighbour;          // measuring at the clean point after the band
  logic [15:0] late_errors;           // at the band's late end
  logic [16:0] best_sum;
  logic [16:0] zero_sum;              // at code 0
  logic [15:0] best_late;             // late end errors at the least sum
  logic [3:0]  run_lo;                // first run of codes at the least sum
  logic [3:0]  run_hi;
  logic        run_open;              // the last code tried is in that run
  logic        rise_late;             // the run ended on a rise at the late end
  logic        peak_found;            // a late end count a quarter above the floor inside the run
  logic        peak_fell;             // a later count in the run below the mean of that peak and the least
  logic [3:0]  rise_code;             // the code before the first such count
  logic [3:0]  peak_code;
  logic [15:0] peak_late;
  logic [7:0]  prescale;
  logic [15:0] units;
  logic [2:0]  scanned;               // phases of the first scan so far, up to 7
  logic        spare_found;           // a scan with errors but no whole band
  logic        spare_bounded;         // that scan has a clean point on the side that matters
  logic        widened;               // first scan repeated with every tap at full code
  logic [2:0]  spare_phase;
  logic [2:0]  spare_lo;
  logic [2:0]  spare_hi;
  logic [2:0]  decide_cycles;

  // DECISION PIPELINE
  // Every stage registers each cycle from registers that change only in RESULT, so
  // the whole decision is valid eight cycles after the count is sampled, and DECIDE
  // waits seven cycles after WAIT. The count is sampled from the rck2 side once the
  // acknowledge shows it is held.
  localparam logic [2:0] DECIDE_CYCLES = 3'd7;

  logic [15:0] count;                 // stage 1
  logic [7:0]  flags_now;             // stage 2
  logic [9:0]  end_low;
  logic [11:0] best_reach_low;
  logic [11:0] late_reach_low;
  logic [6:0]  band;                  // stage 3
  logic [6:0]  run;
  logic [16:0] end_sum;
  logic [18:0] best_reach;
  logic [17:0] late_reach;
  logic [11:0] end_reach_low;         // stage 4
  logic        end_less;
  logic        end_within;
  logic        late_rise;
  logic [18:0] end_reach;             // stage 5, end_sum and its margin
  logic [11:0] bump_reach_low;        // stage 2, best_late and a quarter
  logic [17:0] bump_reach;            // stage 3
  logic        late_bump;             // stage 4
  logic        late_above_peak;
  logic [10:0] fall_low;              // stage 2, peak and least late end counts summed
  logic [16:0] fall_sum;              // stage 3
  logic        late_fell;             // stage 4, the late end below their mean
  logic        next_peak_found;       // stage 7
  logic        next_peak_fell;
  logic [3:0]  next_rise_code;
  logic [3:0]  next_peak_code;
  logic [15:0] next_peak_late;
  logic        better;                // stage 6
  logic        tied;                  // stage 7
  logic        improved;
  logic [16:0] next_best;
  logic        next_rise_late;
  logic [3:0]  next_lo;
  logic [3:0]  next_hi;
  logic        floor_seen;            // stage 8, the least sum keeps an eighth of the sum at code 0
  logic [3:0]  run_middle;
  logic [3:0]  before_run;

  logic [7:0]  flags_seen;
  logic        tied_now;
  logic [2:0]  centre;
  logic [2:0]  first_centre;
  logic        run_bounded;
  logic        take_run;
  logic [3:0]  winner;
  logic [3:0]  last_code;
  logic        open_end;              // no clean point after the band in this scan
  logic [2:0]  late_end;
  logic [2:0]  neighbour;

  always_comb begin
    flags_seen       = flags;
    flags_seen[fine] = count != 16'd0;
  end

  assign tied_now = !better && run_open && end_within;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count          <= '0;
      flags_now      <= '0;
      end_low        <= '0;
      best_reach_low <= '0;
      late_reach_low <= '0;
      end_sum        <= '0;
      best_reach     <= '0;
      late_reach     <= '0;
      band           <= '0;
      run            <= '0;
      end_reach_low  <= '0;
      end_reach      <= '0;
      end_less       <= 1'b0;
      end_within     <= 1'b0;
      late_rise      <= 1'b0;
      better         <= 1'b0;
      tied           <= 1'b0;
      improved       <= 1'b0;
      next_best      <= '0;
      next_rise_late <= 1'b0;
      next_lo        <= '0;
      next_hi        <= '0;
      floor_seen     <= 1'b0;
      run_middle     <= '0;
      before_run     <= '0;
      bump_reach_low <= '0;
      bump_reach     <= '0;
      late_bump      <= 1'b0;
      late_above_peak <= 1'b0;
      fall_low       <= '0;
      fall_sum       <= '0;
      late_fell      <= 1'b0;
      next_peak_found <= 1'b0;
      next_peak_fell <= 1'b0;
      next_rise_code <= '0;
      next_peak_code <= '0;
      next_peak_late <= '0;
    end else begin
      count <= result;

      flags_now      <= flags_seen;
      end_low        <= {1'b0, late_errors[8:0]} + {1'b0, count[8:0]};
      best_reach_low <= reach_low(best_sum[10:0]);
      late_reach_low <= reach_low(best_late[10:0]);
      bump_reach_low <= quarter_low(best_late[11:0]);
      fall_low       <= {1'b0, peak_late[9:0]} + {1'b0, best_late[9:0]};

      band       <= find_band(flags_now);
      run        <= find_run(flags_now);
      end_sum    <= {{1'b0, late_errors[15:9]} + {1'b0, count[15:9]} + {7'b0, end_low[9]}, end_low[8:0]};
      best_reach <= {1'b0, reach_high(best_sum[16:10], best_reach_low)};
      late_reach <= reach_high({1'b0, best_late[15:10]}, late_reach_low);
      bump_reach <= quarter_high(best_late[15:10], bump_reach_low);
      fall_sum   <= {{1'b0, peak_late[15:10]} + {1'b0, best_late[15:10]} + {6'b0, fall_low[10]}, fall_low[9:0]};

      end_reach_low <= reach_low(end_sum[10:0]);
      end_less      <= end_sum < best_sum;
      end_within    <= {2'b0, end_sum} <= best_reach;
      late_rise     <= {2'b0, late_errors} > late_reach;
      late_bump     <= {2'b0, late_errors} > bump_reach;
      late_above_peak <= late_errors > peak_late;
      late_fell     <= {late_errors, 1'b0} < fall_sum;

      end_reach <= {1'b0, reach_high(end_sum[16:10], end_reach_low)};

      better <= (try_code == 4'd0) || (end_reach < {2'b0, best_sum});

      tied           <= tied_now;
      improved       <= better || (tied_now && end_less);
      next_best      <= (better || (tied_now && end_less)) ? end_sum : best_sum;
      next_rise_late <= better ? 1'b0 : (run_open && !tied_now) ? late_rise : rise_late;
      next_lo        <= better ? try_code : run_lo;
      next_hi        <= (better || tied_now) ? try_code : run_hi;
      next_peak_found <= !better && (peak_found || (tied_now && late_bump));
      next_peak_fell <= !better && (peak_fell || (peak_found && tied_now && late_fell));
      next_rise_code <= (!better && tied_now && late_bump && !peak_found) ? try_code - 4'd1 : rise_code;
      next_peak_code <= (!better && tied_now && late_bump && (!peak_found || late_above_peak)) ? try_code : peak_code;
      next_peak_late <= (!better && tied_now && late_bump && (!peak_found || late_above_peak)) ? late_errors : peak_late;

      floor_seen <= next_best != 17'd0 && {next_best, 3'b000} >= {3'b000, zero_sum};
      run_middle <= next_lo + ((next_hi - next_lo) >> 1);
      before_run <= (next_lo == 4'd0) ? 4'd0 : next_lo - 4'd1;
    end
  end

  assign centre       = band[5:3] + ((band[2:0] - band[5:3]) >> 1);
  assign first_centre = widened ? band_lo : band_lo + ((band_hi - band_lo) >> 1);
  assign run_bounded  = widened ? run[5:3] != 3'd0 : run[2:0] != 3'd7;
  assign take_run     = run[6] && (!spare_found || (!spare_bounded && run_bounded));
  assign winner       = floor_seen ? (next_rise_late ? next_hi
                                    : (next_lo == 4'd0 && next_peak_found) ? (next_peak_fell ? next_peak_code : next_rise_code)
                                    : before_run)
                      : open_end ? next_lo : run_middle;
  assign last_code    = (tap == 2'd1) ? 4'd15 : 4'd7;

  // Emphasis points
  // A band found only at full emphasis starts where the undelayed edges cross, and
  // at codes 0 every edge lies between its first point and the point before it. Its
  // first point is then the clean neighbour, and it is counted twice.
  assign open_end  = !widened && band_hi == 3'd7;
  assign late_end  = widened ? band_lo : band_hi;
  assign neighbour = widened ? band_lo : open_end ? band_hi : band_hi + 3'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= FIRST_SCAN;
      request        <= 1'b0;
      measure_align  <= 1'b0;
      measure_words  <= 16'd256;
      measure_settle <= 8'd16;
      flags          <= '0;
      band_lo        <= '0;
      band_hi        <= '0;
      tap            <= 2'd1;
      try_code       <= '0;
      at_neighbour   <= 1'b0;
      late_errors    <= '0;
      best_sum       <= '0;
      zero_sum       <= '0;
      best_late      <= '0;
      run_lo         <= '0;
      run_hi         <= '0;
      run_open       <= 1'b0;
      rise_late      <= 1'b0;
      peak_found     <= 1'b0;
      peak_fell      <= 1'b0;
      rise_code      <= '0;
      peak_code      <= '0;
      peak_late      <= '0;
      prescale       <= '0;
      units          <= '0;
      scanned        <= '0;
      spare_found    <= 1'b0;
      spare_bounded  <= 1'b0;
      widened        <= 1'b0;
      spare_phase    <= '0;
      spare_lo       <= '0;
      spare_hi       <= '0;
      decide_cycles  <= '0;
      cal_request    <= 1'b0;
      pe1            <= '0;
      pe2            <= '0;
      pe3            <= '0;
      phsel          <= '0;
      fine           <= '0;
      slip           <= '0;
      send_align     <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      timed_out      <= 1'b0;
      link_up        <= 1'b0;
    end else if (state == IDLE) begin
      if (start) begin
        busy        <= 1'b1;
        done        <= 1'b0;
        timed_out   <= 1'b0;
        link_up     <= 1'b0;
        send_align  <= 1'b0;
        prescale    <= '0;
        units       <= '0;
        pe1         <= '0;
        pe2         <= '0;
        pe3         <= '0;
        phsel       <= '0;
        fine        <= '0;
        slip        <= '0;
        flags       <= '0;
        scanned     <= '0;
        spare_found <= 1'b0;
        widened     <= 1'b0;
        step        <= FIRST_SCAN;
        if (cal_done) begin
          state <= MEASURE;
        end else begin
          cal_request <= 1'b1;
          state       <= CAL_KICK;
        end
      end
    end else if (units == timeout) begin
      state       <= IDLE;
      cal_request <= 1'b0;
      pe1         <= '0;
      pe2         <= '0;
      pe3         <= '0;
      phsel       <= '0;
      fine        <= '0;
      slip        <= '0;
      send_align  <= 1'b0;
      busy        <= 1'b0;
      timed_out   <= 1'b1;
    end else begin
      prescale <= prescale + 8'd1;
      if (prescale == 8'hFF)
        units <= units + 16'd1;

      case (state)
        CAL_KICK: begin
          cal_request <= 1'b0;
          state       <= CAL_WAIT;
        end

        // Training stops when its calibration times out.
        CAL_WAIT: begin
          if (!cal_busy) begin
            if (cal_done) begin
              state <= MEASURE;
            end else begin
              busy  <= 1'b0;
              state <= IDLE;
            end
          end
        end

        MEASURE: begin
          if (idle) begin
            request        <= ~request;
            measure_align  <= step == ALIGN;
            measure_words  <= (step == ALIGN) ? ALIGN_WORDS : dwell_words;
            measure_settle <= dwell_settle;
            state          <= WAIT;
          end
        end

        WAIT: begin
          if (idle) begin
            decide_cycles <= '0;
            state         <= DECIDE;
          end
        end

        DECIDE: begin
          decide_cycles <= decide_cycles + 3'd1;
          if (decide_cycles == DECIDE_CYCLES - 3'd1)
            state <= RESULT;
        end

        RESULT: begin
          state <= MEASURE;
          case (step)
            FIRST_SCAN, SECOND_SCAN: begin
              flags <= flags_now;
              if (fine != 3'd7) begin
                fine <= fine + 3'd1;
              end else if (step == FIRST_SCAN && !band[6]) begin
                // A band narrower than a fine step can fall between the points of
                // most scans and touch the end of the others. After all eight phases
                // the first scan that showed errors stands in for a whole band. One
                // with a clean point after its run is preferred, or before it once the
                // scan is widened, since the emphasis search and the centre use that side.
                if (take_run) begin
                  spare_found   <= 1'b1;
                  spare_bounded <= run_bounded;
                  spare_phase   <= phsel;
                  spare_lo      <= run[5:3];
                  spare_hi      <= run[2:0];
                end
                if (scanned == 3'd7 && (spare_found || run[6])) begin
                  phsel        <= take_run ? phsel : spare_phase;
                  band_lo      <= take_run ? run[5:3] : spare_lo;
                  band_hi      <= take_run ? run[2:0] : spare_hi;
                  fine         <= widened ? (take_run ? run[5:3] : spare_lo)
                                          : (take_run ? run[2:0] : spare_hi);
                  pe1          <= '0;
                  pe2          <= '0;
                  pe3          <= '0;
                  tap          <= 2'd1;
                  try_code     <= '0;
                  at_neighbour <= 1'b0;
                  step         <= EMPHASIS;
                end else if (scanned == 3'd7 && !widened) begin
                  // No scan showed errors at all, so the band is narrower than the
                  // gaps of the whole grid. Full emphasis spreads the edges and widens
                  // it, and the eight phases are scanned again that way.
                  pe1     <= 4'd15;
                  pe2     <= 3'd7;
                  pe3     <= 3'd7;
                  widened <= 1'b1;
                  scanned <= '0;
                  phsel   <= phsel + 3'd1;
                  fine    <= '0;
                  flags   <= '0;
                end else begin
                  phsel <= phsel + 3'd1;
                  fine  <= '0;
                  flags <= '0;
                  if (scanned != 3'd7)
                    scanned <= scanned + 3'd1;
                end
              end else if (step == FIRST_SCAN) begin
                band_lo      <= band[5:3];
                band_hi      <= band[2:0];
                fine         <= widened ? band[5:3] : band[2:0];
                pe1          <= '0;
                pe2          <= '0;
                pe3          <= '0;
                tap          <= 2'd1;
                try_code     <= '0;
                at_neighbour <= 1'b0;
                step         <= EMPHASIS;
              end else begin
                // The eye centre is two phase steps after the band's centre. A band
                // that emphasis made narrower than a fine step can fall between two
                // points of this scan, so the first scan's centre stands in for it.
                // After a widened scan that is the band's first point, because the
                // crossing at codes 0 lies between it and the clean point before it.
                phsel      <= phsel + 3'd2;
                fine       <= band[6] ? centre : first_centre;
                slip       <= '0;
                send_align <= 1'b1;
                step       <= ALIGN;
              end
            end

            // The tap's edges arrive early and each code delays them. Errors at the
            // band's late end stop once they pass it, and errors at the clean point
            // after it start once they pass that, so the codes of least summed errors
            // hold the edges between the two points and their middle is kept.
            // Undelayed edges that cross right at the late end leave a noisy floor
            // there, so a sum within half and 4 errors of the least counts as a tie.
            // A floor of an eighth of the sum at code 0 marks that case, and the
            // code kept is where the tap's edges reach the late end: the run's last
            // code when the run ends on a rise there, else the code before the run.
            // A quarter missed a floor of a fifth of the other edges, and the middle
            // of the run then put the tap's edges most of a fine step late.
            // A late end among the untapped edges keeps its floor from code 0, and
            // the tap's edges passing it raise the count for a code or two by less
            // than the tie margin. A run from code 0 then keeps the code of that
            // bump (a count a quarter and 4 above the least, back below its mean
            // with the least later in the run), or the code before a rise that
            // does not come back down.
            EMPHASIS: begin
              if (!at_neighbour) begin
                late_errors  <= count;
                at_neighbour <= 1'b1;
                fine         <= neighbour;
              end else begin
                at_neighbour <= 1'b0;
                fine         <= late_end;
                run_lo       <= next_lo;
                run_hi       <= next_hi;
                run_open     <= better || tied;
                rise_late    <= next_rise_late;
                peak_found   <= next_peak_found;
                peak_fell    <= next_peak_fell;
                rise_code    <= next_rise_code;
                peak_code    <= next_peak_code;
                peak_late    <= next_peak_late;
                best_sum     <= next_best;
                if (improved)
                  best_late <= late_errors;
                if (try_code == 4'd0)
                  zero_sum <= end_sum;
                if (try_code != last_code) begin
                  try_code <= try_code + 4'd1;
                  case (tap)
                    2'd1:    pe1 <= try_code + 4'd1;
                    2'd2:    pe2 <= try_code[2:0] + 3'd1;
                    default: pe3 <= try_code[2:0] + 3'd1;
                  endcase
                end else begin
                  try_code <= '0;
                  tap      <= tap + 2'd1;
                  case (tap)
                    2'd1:    pe1 <= winner;
                    2'd2:    pe2 <= winner[2:0];
                    default: pe3 <= winner[2:0];
                  endcase
                  if (tap == 2'd3) begin
                    fine  <= '0;
                    flags <= '0;
                    step  <= SECOND_SCAN;
                  end
                end
              end
            end

            default: begin
              if (count == 16'd0) begin
                send_align <= 1'b0;
                link_up    <= 1'b1;
                done       <= 1'b1;
                busy       <= 1'b0;
                state      <= IDLE;
              end else begin
                slip <= slip + 4'd1;
              end
            end
          endcase
        end

        default: state <= IDLE;
      endcase
    end
  end

  // MEASUREMENT, RCK2 SIDE
  // The count settings are stable from the request toggle until the acknowledge.
  // measure_align is taken into an rck2 flop, which has sampled it twice by the
  // time the synchronised request starts a count.
  // Words come at most every other cycle, so each 16-bit count is two bytes whose
  // carry or borrow reaches the upper byte one cycle later, and the word's errors
  // and both zero tests are registered. A word seen while counting is added one
  // cycle later, from a registered sum of the lower nibble and a registered
  // decrement of the word count, and the word count steps with it. The settle count
  // and the upper byte of the sum also step to registered values, which are ready
  // because each changes at most every other cycle, and the zero test of the lower
  // word byte is kept as a flag written with it. No carry chain then spans more
  // than a nibble of the sum in one 2 GHz cycle.
  typedef enum logic [1:0] {RX_IDLE, RX_LOAD, RX_SETTLE, RX_COUNT} rx_state_t;

  rx_state_t   rx_state;
  logic        req_meta;
  logic        req_sync;
  logic        align_count;           // measure_align on the rck2 side
  logic [7:0]  settle_left;
  logic [7:0]  settle_next;
  logic        settle_zero;
  logic [7:0]  words_low;
  logic        low_zero;              // words_low is 0
  logic [7:0]  words_high;
  logic        words_borrow;
  logic        words_zero;
  logic        word_seen;
  logic        word_added;            // one cycle after a word seen while counting
  logic [4:0]  seen_errors;
  logic [7:0]  total_low;
  logic [7:0]  total_high;
  logic [7:0]  high_next;
  logic        high_full;
  logic        total_carry;
  logic        total_full;
  logic        word_done;
  logic [4:0]  word_errors;
  logic [5:0]  nibble_sum;            // lower nibble of total_low and the word's errors
  logic [4:0]  upper_sum;
  logic [8:0]  low_difference;

  assign word_done      = align_count ? rx_valid : checked;
  assign word_errors    = align_count ? {4'd0, rx_word != ALIGN_WORD} : mismatches;
  assign upper_sum      = {1'b0, total_low[7:4]} + {3'b0, nibble_sum[5:4]};

  always_ff @(posedge rck2 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      rx_state     <= RX_IDLE;
      req_meta     <= 1'b0;
      req_sync     <= 1'b0;
      align_count  <= 1'b0;
      acknowledge  <= 1'b0;
      settle_left  <= '0;
      settle_next  <= '0;
      settle_zero  <= 1'b1;
      words_low    <= '0;
      low_zero     <= 1'b1;
      words_high   <= '0;
      words_borrow <= 1'b0;
      words_zero   <= 1'b1;
      word_seen    <= 1'b0;
      word_added   <= 1'b0;
      seen_errors  <= '0;
      nibble_sum   <= '0;
      low_difference <= '0;
      total_low    <= '0;
      total_high   <= '0;
      high_next    <= 8'd1;
      high_full    <= 1'b0;
      total_carry  <= 1'b0;
      total_full   <= 1'b0;
      result       <= '0;
    end else begin
      req_meta     <= request;
      req_sync     <= req_meta;
      align_count  <= measure_align;
      word_seen    <= word_done;
      word_added   <= word_seen && rx_state == RX_COUNT;
      seen_errors  <= word_errors;
      nibble_sum   <= {2'b0, total_low[3:0]} + {1'b0, seen_errors};
      low_difference <= {1'b0, words_low} - 9'd1;
      settle_zero  <= settle_left == 8'd0;
      settle_next  <= settle_left - 8'd1;
      high_next    <= total_high + 8'd1;
      high_full    <= total_high == 8'hFF;
      words_zero   <= low_zero && words_high == 8'd0 && !words_borrow;
      total_carry  <= 1'b0;
      words_borrow <= 1'b0;

      // Upper bytes, one cycle after the word
      if (total_carry) begin
        if (high_full) begin
          total_full <= 1'b1;
          total_low  <= 8'hFF;
        end else begin
          total_high <= high_next;
        end
      end
      if (words_borrow)
        words_high <= words_high - 8'd1;

      case (rx_state)
        RX_IDLE: begin
          if (req_sync != acknowledge) begin
            settle_left <= measure_settle;
            words_low   <= measure_words[7:0];
            low_zero    <= measure_words[7:0] == 8'd0;
            words_high  <= measure_words[15:8];
            total_low   <= '0;
            total_high  <= '0;
            total_full  <= 1'b0;
            rx_state    <= RX_LOAD;
          end
        end

        RX_LOAD: rx_state <= RX_SETTLE;

        RX_SETTLE: begin
          if (settle_zero)
            rx_state <= RX_COUNT;
          else if (word_seen)
            settle_left <= settle_next;
        end

        default: begin
          if (words_zero) begin
            result      <= total_full ? 16'hFFFF : {total_high, total_low};
            acknowledge <= ~acknowledge;
            rx_state    <= RX_IDLE;
          end else if (word_added) begin
            if (!total_full) begin
              total_low   <= {upper_sum[3:0], nibble_sum[3:0]};
              total_carry <= upper_sum[4];
            end
            words_low    <= low_difference[7:0];
            low_zero     <= low_difference[7:0] == 8'd0;
            words_borrow <= low_difference[8];
          end
        end
      endcase
    end
  end

endmodule
