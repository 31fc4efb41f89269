// Equations of the real-number model, one short function each.
package rocpet_lane;

  import rocpet_params::*;

  import "DPI-C" function void harness_scan_point(input int phsel_code, input int fine_code, input int pe1_code,
                                                   input int pe2_code, input int pe3_code, input longint errors,
                                                   input longint bits, input real delay_ps);

  localparam int RING = 1024;        // bits kept on each line, a power of two
  localparam int TABLE = 8192;       // longest step response
  localparam int LIVE = 0;           // bit sets: the running link and the eye pattern
  localparam int EYE = 1;
  localparam int VICTIM = 0;
  localparam int RISE = 0;           // step responses
  localparam int FALL = 1;
  localparam int XTALK_RISE = 2;
  localparam int XTALK_FALL = 3;
  localparam int PRBS_PERIOD = 127;
  localparam int OFFSET_A = 42;      // aggressor PRBS7 offsets, as in the lane
  localparam int OFFSET_B = 85;

  class lane_model;

    parameter_file file = new;

    // PARAMETERS
    real vdd;
    real ui;
    real ck_to_q [2][2];             // [bit parity][rising]
    real tap1 [16];
    real tap2 [8];
    real tap3 [8];
    real dt;
    int  steps;
    real v_low;
    real response [4][TABLE];
    real select_delay [8];
    real fine_delay [8];
    real clock_delay;
    real aperture;
    real slicer_offset;
    real vnode [3];
    real ipu [64][3];
    real ipd [64][3];
    real rref;
    real vmid_ratio;
    real comp_offset;
    bit  loaded;                     // calibration tables read
    bit  data_loaded;                // data-path tables read too

    // OPTIONS
    bit  rref_open;
    real added_comp_offset;          // mV
    real clock_shift;                // ps
    bit  ideal_channel;
    real ddj_tap1;                   // ps early
    int  seed = 1;

    // CODES
    int  pe1;
    int  pe2;
    int  pe3;
    int  phsel;
    int  fine;

    // DERIVED
    real span;                       // length of the step responses, ps
    real t_half;                     // rise step at half its final value
    real t_ref;                      // nominal bit boundary after n·UI at the RX pad
    int  latency;                    // half-words from launch to decision
    int  rotation;                   // rd rotation from the divider start states
    bit  prbs [PRBS_PERIOD];

    // LINES
    bit     line_bit  [2][3][RING];
    real    line_edge [2][3][RING];
    longint newest [2];

    // LINK STATE
    longint half_words;
    int     point_codes [5];
    longint point_errors [3];        // against the bit before, at and after the nominal one
    longint point_bits;

    // LOADING
    // For calibration alone only lane, zq_replica and zq_comp are read; the data path then stays off.
    function bit load(string path, bit calibration_only);
      loaded = 0;
      data_loaded = 0;
      if (!file.load(path)) return 0;
      read_parameters(calibration_only);
      file.refuse_unread(!calibration_only);
      check_parameters(calibration_only);
      if (!calibration_only) begin
        derive();
        make_prbs();
        draw_dividers();
      end
      newest[LIVE] = -1;
      newest[EYE] = -1;
      half_words = 0;
      point_codes[0] = -1;
      point_errors = '{0, 0, 0};
      point_bits = 0;
      loaded = file.failure == "";
      data_loaded = loaded && !calibration_only;
      return loaded;
    endfunction

    function void read_parameters(bit calibration_only);
      file.require_table("lane");
      if (!calibration_only) begin
        file.require_table("tx_pe");
        file.require_table("pad_step");
        file.require_table("clock_path");
        file.require_table("slicer");
      end
      file.require_table("zq_replica");
      file.require_table("zq_comp");
      if (!calibration_only) file.require_table("channel");

      vdd = file.value("lane", "vdd_v");
      ui = file.value("lane", "ui_ps");
      if (!calibration_only) read_data_path();
      read_calibration();
      if (!calibration_only) void'(file.value("channel", "loss_db_8ghz"));
    endfunction

    function void read_data_path();
      ck_to_q[0][1] = file.value("tx_pe", "ck_to_q_even_rise_ps");
      ck_to_q[0][0] = file.value("tx_pe", "ck_to_q_even_fall_ps");
      ck_to_q[1][1] = file.value("tx_pe", "ck_to_q_odd_rise_ps");
      ck_to_q[1][0] = file.value("tx_pe", "ck_to_q_odd_fall_ps");
      for (int code = 0; code < 16; code++) tap1[code] = file.element("tx_pe", "tap1_ps", 16, code);
      for (int code = 0; code < 8; code++) tap2[code] = file.element("tx_pe", "tap2_ps", 8, code);
      for (int code = 0; code < 8; code++) tap3[code] = file.element("tx_pe", "tap3_ps", 8, code);

      dt = file.value("pad_step", "dt_ps");
      v_low = file.value("pad_step", "v_low_mv");
      steps = file.count_of("pad_step", "rise_mv");
      if (steps > TABLE) file.fail($sformatf("pad_step.rise_mv holds %0d points, the model keeps %0d", steps, TABLE));
      if (steps < 2) file.fail("pad_step.rise_mv needs two points or more");
      for (int i = 0; i < steps && file.failure == ""; i++) begin
        response[RISE][i] = file.element("pad_step", "rise_mv", steps, i);
        response[FALL][i] = file.element("pad_step", "fall_mv", steps, i);
        response[XTALK_RISE][i] = file.element("pad_step", "xtalk_rise_mv", steps, i);
        response[XTALK_FALL][i] = file.element("pad_step", "xtalk_fall_mv", steps, i);
      end

      for (int code = 0; code < 8; code++) select_delay[code] = file.element("clock_path", "select_ps", 8, code);
      for (int code = 0; code < 8; code++) fine_delay[code] = file.element("clock_path", "fine_ps", 8, code);
      clock_delay = file.value("clock_path", "clock_delay_ps");

      aperture = file.value("slicer", "aperture_ps");
      slicer_offset = file.value("slicer", "offset_mv");
    endfunction

    function void read_calibration();
      for (int i = 0; i < 3; i++) vnode[i] = file.element("zq_replica", "vnode_v", 3, i);
      for (int code = 0; code < 64; code++)
        for (int i = 0; i < 3; i++) begin
          ipu[code][i] = file.element("zq_replica", $sformatf("ipu_ma_%0d", code), 3, i);
          ipd[code][i] = file.element("zq_replica", $sformatf("ipd_ma_%0d", code), 3, i);
        end
      rref = file.value("zq_replica", "rref_ohm");
      vmid_ratio = file.value("zq_replica", "vmid_ratio");
      comp_offset = file.value("zq_comp", "offset_mv");
      void'(file.value("zq_comp", "sigma_mv"));
    endfunction

    // Values that would make the model meaningless stop it like a garbled number.
    function void check_parameters(bit calibration_only);
      if (file.failure != "") return;
      if (ui < 62.499 || ui > 62.501) file.fail($sformatf("lane.ui_ps is %g, the lane runs at 62.5 ps", ui));
      if (vdd <= 0.0) file.fail("lane.vdd_v must be positive");
      if (!calibration_only) begin
        if (dt <= 0.0) file.fail("pad_step.dt_ps must be positive");
        if (response[RISE][steps - 1] <= 0.0 || response[FALL][steps - 1] <= 0.0)
          file.fail("pad_step.rise_mv and fall_mv must settle to a positive swing");
      end
      if (!(vnode[0] < vnode[1] && vnode[1] < vnode[2])) file.fail("zq_replica.vnode_v must rise");
      if (rref <= 0.0) file.fail("zq_replica.rref_ohm must be positive");
      if (vmid_ratio <= 0.0 || vmid_ratio >= 1.0) file.fail("zq_replica.vmid_ratio must lie between 0 and 1");
    endfunction

    function void derive();
      real reach;

      if (file.failure != "" || steps < 2) return;
      span = (steps - 1) * dt;
      t_half = half_swing_time();
      t_ref = (ck_to_q[0][0] + ck_to_q[0][1] + ck_to_q[1][0] + ck_to_q[1][1]) / 4.0 + t_half;

      // Decisions wait until every edge that can reach the latest sampling instant has been launched.
      reach = largest(select_delay) + largest(fine_delay) + clock_delay + aperture
            + (clock_shift > 0.0 ? clock_shift : -clock_shift) + ui;
      latency = int'($ceil((reach / ui + 2.0) / 8.0)) + 1;
      if (span / ui + 8.0 * (latency + 2) + 3.0 * PRBS_PERIOD >= RING)
        file.fail($sformatf("pad_step covers %g ps, longer than the model keeps", span));
    endfunction

    function real largest(real delays [8]);
      real m = delays[0];
      foreach (delays[i]) if (delays[i] > m) m = delays[i];
      return m;
    endfunction

    function real half_swing_time();
      real half = response[RISE][steps - 1] / 2.0;
      for (int i = 1; i < steps; i++)
        if (response[RISE][i] >= half)
          return (i - 1 + (half - response[RISE][i - 1]) / (response[RISE][i] - response[RISE][i - 1])) * dt;
      return span;
    endfunction

    function void make_prbs();
      logic [6:0] state = 7'h7f;
      for (int i = 0; i < PRBS_PERIOD; i++) begin
        prbs[i] = state[6] ^ state[5];
        state = {state[5:0], prbs[i]};
      end
    endfunction

    // Each of the two receive dividers starts in state 0 or 1, which moves the half-word boundary by two or four bits.
    function void draw_dividers();
      logic [31:0] state = seed * 32'd1103515245 + 32'd12345;
      state = state ^ (state >> 16);
      state = state * 32'd2246822519;
      state = state ^ (state >> 13);
      rotation = 2 * int'(state[20]) + 4 * int'(state[27]);
    endfunction

    // STEP RESPONSES
    function real step_at(int which, real tau);
      real x;
      int  i;
      if (ideal_channel) begin
        if (which == XTALK_RISE || which == XTALK_FALL) return 0.0;
        return tau >= t_half ? response[which][steps - 1] : 0.0;
      end
      if (tau <= 0.0) return response[which][0];
      x = tau / dt;
      i = int'($floor(x));
      if (i >= steps - 1) return response[which][steps - 1];
      return response[which][i] + (x - i) * (response[which][i + 1] - response[which][i]);
    endfunction

    function real settled(int line, bit level);
      if (line == VICTIM) return v_low + (level ? step_at(RISE, span) : 0.0);
      return level ? step_at(XTALK_RISE, span) : 0.0;
    endfunction

    // TRANSMIT EDGES
    function int slot(longint n);
      return int'(n) & (RING - 1);
    endfunction

    function bit bit_of(int set, int line, longint n);
      return n < 0 ? 1'b0 : line_bit[set][line][slot(n)];
    endfunction

    // Σ_k [b(n−1) ≠ b(n−1−k)] · tap_k(code_k)
    function real emphasis_shift(int set, longint n);
      bit  previous = bit_of(set, VICTIM, n - 1);
      real shift = 0.0;
      if (previous != bit_of(set, VICTIM, n - 2)) shift += tap1[pe1];
      if (previous != bit_of(set, VICTIM, n - 3)) shift += tap2[pe2];
      if (previous != bit_of(set, VICTIM, n - 4)) shift += tap3[pe3];
      return shift;
    endfunction

    // With the known data-dependent shift, the tap-1 example edges arrive early by ddj_tap1.
    function real known_shift(int set, longint n);
      if (!ideal_channel) return 0.0;
      return bit_of(set, VICTIM, n - 1) != bit_of(set, VICTIM, n - 2) ? -ddj_tap1 : 0.0;
    endfunction

    // t_edge(n) = n·UI + ck_to_q(n mod 2, direction) + emphasis
    function real edge_time(int set, int line, longint n);
      bit  level = bit_of(set, line, n);
      bit  odd = n[0];
      real t = real'(n) * ui + ck_to_q[odd][level];
      if (line == VICTIM) t += emphasis_shift(set, n) + known_shift(set, n);
      return t;
    endfunction

    function void launch(int set, longint n, bit victim);
      int index = slot(n);
      int pattern = int'(n % longint'(PRBS_PERIOD));
      line_bit[set][VICTIM][index] = victim;
      line_bit[set][1][index] = prbs[(pattern + OFFSET_A) % PRBS_PERIOD];
      line_bit[set][2][index] = prbs[(pattern + OFFSET_B) % PRBS_PERIOD];
      for (int line = 0; line < 3; line++) line_edge[set][line][index] = edge_time(set, line, n);
      newest[set] = n;
    endfunction

    // PAD WAVEFORM
    // v(t) = v_low + Σ_rising s_rise(t − t_edge) − Σ_falling s_fall(t − t_edge) + Σ_aggressor edges ± x(t − t_edge).
    // An edge older than the table leaves its line at the settled level of its new bit, so a small difference
    // between the rise and fall tables cannot accumulate over a long run.
    function real line_mv(int set, int line, real t);
      longint earliest = longint'($floor((t - span) / ui)) - 2;
      longint last = longint'($floor(t / ui)) + 2;
      int     rising = line == VICTIM ? RISE : XTALK_RISE;
      int     falling = line == VICTIM ? FALL : XTALK_FALL;
      real    level;
      real    tau;
      bit     now;

      if (last > newest[set]) last = newest[set];
      if (earliest <= newest[set] - longint'(RING) + 4) earliest = newest[set] - longint'(RING) + 5;
      level = settled(line, bit_of(set, line, earliest - 1));
      for (longint n = earliest; n <= last; n++) begin
        now = bit_of(set, line, n);
        if (now == bit_of(set, line, n - 1)) continue;
        tau = t - line_edge[set][line][slot(n)];
        if (tau < 0.0) break;
        if (tau >= span) level = settled(line, now);
        else level += now ? step_at(rising, tau) : -step_at(falling, tau);
      end
      return level;
    endfunction

    function real pad_mv(int set, real t);
      real v = 0.0;
      for (int line = 0; line < 3; line++) v += line_mv(set, line, t);
      return v;
    endfunction

    // SLICERS
    // t_sample(n) = n·UI + select(phsel) + fine(fine) + clock_delay + aperture
    function real sampling_delay();
      return select_delay[phsel] + fine_delay[fine] + clock_delay + aperture + clock_shift;
    endfunction

    function bit slicer_decision(int set, real t);
      return pad_mv(set, t) > slicer_offset;
    endfunction

    // The bit whose nominal window at the pad holds the sampling instant.
    function longint sampled_bit(real t);
      return longint'($floor((t - t_ref) / ui));
    endfunction

    // SCAN POINTS
    // A point's errors are counted against the sent bits at the alignment that fits best, as a locked PRBS
    // checker counts them; the nominal window alone would count a clean but shifted stream as errors.
    function void close_point();
      longint errors = point_errors[0];
      foreach (point_errors[k]) if (point_errors[k] < errors) errors = point_errors[k];
      if (point_bits > 0)
        harness_scan_point(point_codes[0], point_codes[1], point_codes[2], point_codes[3], point_codes[4],
                           errors, point_bits, select_delay[point_codes[0]] + fine_delay[point_codes[1]]);
      point_errors = '{0, 0, 0};
      point_bits = 0;
    endfunction

    function void follow_codes();
      if (point_codes[0] == phsel && point_codes[1] == fine && point_codes[2] == pe1 && point_codes[3] == pe2 &&
          point_codes[4] == pe3) return;
      close_point();
      point_codes = '{phsel, fine, pe1, pe2, pe3};
    endfunction

    // HALF-WORDS
    // Launch the half-word that hw_launch takes now and decide the one launched latency half-words ago.
    function logic [7:0] next_half_word(logic [7:0] launched);
      logic [7:0] bits = '0;
      longint     m;
      longint     sent;
      real        t;
      real        delay = sampling_delay();

      for (int i = 0; i < 8; i++) launch(LIVE, 8 * half_words + longint'(i), launched[i]);
      if (half_words >= longint'(latency)) begin
        follow_codes();
        for (int i = 0; i < 8; i++) begin
          m = 8 * (half_words - longint'(latency)) + longint'(i);
          t = real'(m) * ui + delay;
          bits[i] = slicer_decision(LIVE, t);
          sent = sampled_bit(t);
          if (sent >= 1 && sent + 1 <= newest[LIVE] && sent > newest[LIVE] - longint'(RING) + 4) begin
            point_bits++;
            for (int k = 0; k < 3; k++)
              if (bits[i] != bit_of(LIVE, VICTIM, sent + longint'(k) - 1)) point_errors[k]++;
          end
        end
      end
      half_words++;
      return bits;
    endfunction

    // REPLICAS AND COMPARATOR
    function real quadratic(real y0, real y1, real y2, real v);
      real x0 = vnode[0];
      real x1 = vnode[1];
      real x2 = vnode[2];
      return y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
           + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
           + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // Leg current through the three table points, quadratic inside them and straight outside.
    function real leg_current(bit pull_down, int code, real v);
      real y0 = pull_down ? ipd[code][0] : ipu[code][0];
      real y1 = pull_down ? ipd[code][1] : ipu[code][1];
      real y2 = pull_down ? ipd[code][2] : ipu[code][2];
      real edge_v = v < vnode[0] ? vnode[0] : vnode[2];
      real slope;
      if (v >= vnode[0] && v <= vnode[2]) return quadratic(y0, y1, y2, v);
      slope = (quadratic(y0, y1, y2, edge_v + 1e-4) - quadratic(y0, y1, y2, edge_v - 1e-4)) / 2e-4;
      return quadratic(y0, y1, y2, edge_v) + slope * (v - edge_v);
    endfunction

    function real rzq_current(real v);
      return rref_open ? 0.0 : 1000.0 * v / rref;
    endfunction

    // Node where the pull-up's current into it equals the current out of it, found by bisection.
    function real solve_node(int code_pu, bit against_pull_down, int code_pd);
      real low = 0.0;
      real high = vdd;
      real v;
      for (int i = 0; i < 50; i++) begin
        v = (low + high) / 2.0;
        if (leg_current(0, code_pu, v) > (against_pull_down ? leg_current(1, code_pd, v) : rzq_current(v))) low = v;
        else high = v;
      end
      return (low + high) / 2.0;
    endfunction

    function real pull_up_node(int code_pu);
      return solve_node(code_pu, 0, 0);
    endfunction

    function real pull_down_node(int code_pu, int code_pd);
      return solve_node(code_pu, 1, code_pd);
    endfunction

    function real vmid();
      return vmid_ratio * vdd;
    endfunction

    function bit comparator(int code_pu, int code_pd, bit pull_down, bit swap);
      real node = pull_down ? pull_down_node(code_pu, code_pd) : pull_up_node(code_pu);
      real positive = swap ? vmid() : node;
      real negative = swap ? node : vmid();
      return 1000.0 * (positive - negative) + comp_offset + added_comp_offset > 0.0;
    endfunction

    function int ideal_zpu();
      int  best = 0;
      real error = 1e9;
      real node;
      for (int code = 0; code < 64; code++) begin
        node = pull_up_node(code);
        if ((node - vmid()) ** 2 < error) begin
          error = (node - vmid()) ** 2;
          best = code;
        end
      end
      return best;
    endfunction

    function int ideal_zpd(int code_pu);
      int  best = 0;
      real error = 1e9;
      real node;
      for (int code = 0; code < 64; code++) begin
        node = pull_down_node(code_pu, code);
        if ((node - vmid()) ** 2 < error) begin
          error = (node - vmid()) ** 2;
          best = code;
        end
      end
      return best;
    endfunction

    // EYE
    // One PRBS7 period at the current codes after enough periods for every edge of the table to settle.
    function longint fill_eye_pattern();
      int periods = int'($ceil(span / (PRBS_PERIOD * ui))) + 2;
      int first = (periods - 1) * PRBS_PERIOD;
      newest[EYE] = -1;
      for (int n = 0; n < periods * PRBS_PERIOD; n++) launch(EYE, longint'(n), prbs[n % PRBS_PERIOD]);
      return longint'(first);
    endfunction

    // First crossing of the threshold towards the new bit within half a UI of the bit's boundary.
    function bit crossing(longint n, real threshold, output real offset);
      real boundary = real'(n) * ui + t_ref;
      bit  rising = bit_of(EYE, VICTIM, n);
      int  points = int'(ui / 0.25);
      real x;
      real earlier = 0.0;
      real later;
      offset = 0.0;
      for (int i = 0; i <= points; i++) begin
        x = -ui / 2.0 + 0.25 * i;
        later = pad_mv(EYE, boundary + x) - threshold;
        if (i > 0 && (rising ? (earlier <= 0.0 && later > 0.0) : (earlier > 0.0 && later <= 0.0))) begin
          offset = x - 0.25 * later / (later - earlier);
          return 1;
        end
        earlier = later;
      end
      return 0;
    endfunction

    function real sample_offset();
      real offset = sampling_delay() - t_ref;
      return offset - ui * $floor(offset / ui);
    endfunction

    // Centre of the eye on the select plus fine axis, modulo one UI; negative when the eye is closed.
    function real eye_centre();
      longint start = fill_eye_pattern();
      real    offset;
      real    earliest = 1e9;
      real    latest = -1e9;
      real    centre;
      for (longint n = start; n < start + longint'(PRBS_PERIOD); n++) begin
        if (bit_of(EYE, VICTIM, n) == bit_of(EYE, VICTIM, n - 1)) continue;
        if (!crossing(n, slicer_offset, offset)) return -1.0;
        if (offset < earliest) earliest = offset;
        if (offset > latest) latest = offset;
      end
      if (latest - earliest >= ui) return -1.0;
      centre = t_ref + (latest + earliest + ui) / 2.0 - clock_delay - aperture - clock_shift;
      return centre - ui * $floor(centre / ui);
    endfunction

    function bit write_eye(string path);
      int     fd;
      longint start;
      real    offset;
      real    sample = sample_offset();
      real    level;
      bit     value;
      string  where;

      fd = $fopen(path, "w");
      if (fd == 0) return 0;
      start = fill_eye_pattern();
      $fdisplay(fd, "# Model eye at the RX pad, written by build/rocpet_model from the parameters of corner %s (model).",
                file.corner);
      $fdisplay(fd, "# One PRBS7 period with aggressors at offsets %0d and %0d. Crossings are of vref; none when the",
                OFFSET_A, OFFSET_B);
      $fdisplay(fd, "# bit repeats the one before or the pad does not cross within half a UI of the boundary.");
      $fdisplay(fd, "ui_ps %.4f", ui);
      $fdisplay(fd, "sample_offset_ps %.4f", sample);
      $fdisplay(fd, "slicer_offset_mv %.4f", slicer_offset);
      $fdisplay(fd, "codes %0d %0d %0d %0d %0d", pe1, pe2, pe3, phsel, fine);
      $fdisplay(fd, "ideal_channel %0d", ideal_channel);
      $fdisplay(fd, "bit value crossing_ps sample_mv");
      for (longint n = start; n < start + longint'(PRBS_PERIOD); n++) begin
        value = bit_of(EYE, VICTIM, n);
        level = pad_mv(EYE, real'(n) * ui + t_ref + sample);
        if (value != bit_of(EYE, VICTIM, n - 1) && crossing(n, 0.0, offset)) where = $sformatf("%.4f", offset);
        else where = "none";
        $fdisplay(fd, "%0d %0d %s %.4f", n - start, value, where, level);
      end
      $fclose(fd);
      return 1;
    endfunction

    // rck2 rises this long after ck2q, from the clock path at phsel 0 and fine 0.
    function real rck2_phase();
      real phase = select_delay[0] + fine_delay[0] + clock_delay + aperture;
      return phase - 500.0 * $floor(phase / 500.0);
    endfunction

  endclass

endpackage
