// Real-number model of the transmitter, channel, receiver and calibration replicas.
module rocpet_model (
  input  logic       ck2q,
  input  logic       rck2,
  input  logic [7:0] hw_next,
  output logic [7:0] rd,
  input  logic [5:0] zpu,
  input  logic [5:0] zpd,
  input  logic [3:0] pe1,
  input  logic [2:0] pe2,
  input  logic [2:0] pe3,
  input  logic [2:0] phsel,
  input  logic [2:0] fine,
  input  logic       zq_en,
  input  logic       zq_sel,
  input  logic       zq_swap,
  input  logic       zq_strobe,
  output logic       zq_cmp
);
  import rocpet_lane::*;

  lane_model   lane = new;
  logic [15:0] decided;

  function automatic void take_codes();
    lane.pe1 = int'(pe1);
    lane.pe2 = int'(pe2);
    lane.pe3 = int'(pe3);
    lane.phsel = int'(phsel);
    lane.fine = int'(fine);
  endfunction

  // HALF-WORDS
  // hw_launch takes hw_next on ck2q; des_2to4 hands the decisions over on rck2, rotated by the divider state.
  always @(posedge ck2q)
    if (lane.data_loaded) begin
      take_codes();
      decided <= {lane.next_half_word(hw_next), decided[15:8]};
    end

  always @(posedge rck2) rd <= decided[lane.rotation +: 8];

  // COMPARATOR
  always @(posedge zq_strobe)
    if (lane.loaded && zq_en) zq_cmp <= lane.comparator(int'(zpu), int'(zpd), zq_sel, zq_swap);

  initial begin
    decided = '0;
    rd = '0;
    zq_cmp = 0;
  end

  // HARNESS INTERFACE
  export "DPI-C" function sv_load;
  export "DPI-C" function sv_failure;
  export "DPI-C" function sv_corner;
  export "DPI-C" function sv_set_rref_open;
  export "DPI-C" function sv_set_comp_offset_mv;
  export "DPI-C" function sv_set_clock_shift_ps;
  export "DPI-C" function sv_set_ddj_tap1_ps;
  export "DPI-C" function sv_set_seed;
  export "DPI-C" function sv_delay_ps;
  export "DPI-C" function sv_tap_ps;
  export "DPI-C" function sv_eye_centre_ps;
  export "DPI-C" function sv_fine_step_ps;
  export "DPI-C" function sv_ideal_zpu;
  export "DPI-C" function sv_ideal_zpd;
  export "DPI-C" function sv_write_eye;
  export "DPI-C" function sv_rck2_phase_ps;
  export "DPI-C" function sv_rotation;
  export "DPI-C" function sv_close_point;

  function automatic int sv_load(string path, int calibration_only);
    return lane.load(path, calibration_only != 0) ? 0 : 1;
  endfunction

  function automatic string sv_failure();
    return lane.file.failure;
  endfunction

  function automatic string sv_corner();
    return lane.file.corner;
  endfunction

  function automatic void sv_set_rref_open(int open);
    lane.rref_open = open != 0;
  endfunction

  function automatic void sv_set_comp_offset_mv(real offset_mv);
    lane.added_comp_offset = offset_mv;
  endfunction

  function automatic void sv_set_clock_shift_ps(real shift_ps);
    lane.clock_shift = shift_ps;
    lane.derive();
  endfunction

  function automatic void sv_set_ddj_tap1_ps(int on, real early_ps);
    lane.ideal_channel = on != 0;
    lane.ddj_tap1 = early_ps;
  endfunction

  function automatic void sv_set_seed(int seed);
    lane.seed = seed;
    lane.draw_dividers();
  endfunction

  function automatic real sv_delay_ps(int phsel_code, int fine_code);
    if (phsel_code < 0 || phsel_code > 7 || fine_code < 0 || fine_code > 7) return -1.0;
    return lane.select_delay[phsel_code] + lane.fine_delay[fine_code];
  endfunction

  function automatic real sv_tap_ps(int tap, int code);
    if (tap == 1 && code >= 0 && code < 16) return lane.tap1[code];
    if (tap == 2 && code >= 0 && code < 8) return lane.tap2[code];
    if (tap == 3 && code >= 0 && code < 8) return lane.tap3[code];
    return -1.0;
  endfunction

  function automatic real sv_eye_centre_ps();
    take_codes();
    return lane.eye_centre();
  endfunction

  function automatic real sv_fine_step_ps();
    return (lane.fine_delay[7] - lane.fine_delay[0]) / 7.0;
  endfunction

  function automatic int sv_ideal_zpu();
    return lane.ideal_zpu();
  endfunction

  function automatic int sv_ideal_zpd(int code_pu);
    return lane.ideal_zpd(code_pu);
  endfunction

  function automatic int sv_write_eye(string path);
    if (!lane.data_loaded) return 1;
    take_codes();
    return lane.write_eye(path) ? 0 : 1;
  endfunction

  function automatic real sv_rck2_phase_ps();
    return lane.rck2_phase();
  endfunction

  function automatic int sv_rotation();
    return lane.rotation;
  endfunction

  function automatic void sv_close_point();
    lane.close_point();
  endfunction

endmodule
