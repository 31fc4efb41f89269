// Unit bench of rocpet_logic with behavioural replicas, comparator and link.
`timescale 1ps/1ps
module rtl_logic;

  // CLOCKS
  logic ck1  = 1'b0;
  logic ck2q = 1'b0;
  logic rck2 = 1'b0;

  always #500 ck1 = ~ck1;
  initial begin
    #125;
    forever #250 ck2q = ~ck2q;
  end
  initial begin
    #190;
    forever #250 rck2 = ~rck2;
  end

  // DEVICE
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [15:0] tx_word = 16'h0000;
  logic [7:0]  hw_next;
  logic [7:0]  rd = '0;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic [5:0]  zpu;
  logic [5:0]  zpd;
  logic [3:0]  pe1;
  logic [2:0]  pe2;
  logic [2:0]  pe3;
  logic [2:0]  phsel;
  logic [2:0]  fine;
  logic        zq_en;
  logic        zq_sel;
  logic        zq_swap;
  logic        zq_strobe;
  logic        zq_cmp = 1'b0;
  logic        link_up;

  rocpet_logic dut (.*);

  // REGISTER ADDRESSES
  localparam logic [7:0] CTRL      = 8'h00;
  localparam logic [7:0] STATUS    = 8'h04;
  localparam logic [7:0] ZQ        = 8'h08;
  localparam logic [7:0] PE        = 8'h0C;
  localparam logic [7:0] PHASE     = 8'h10;
  localparam logic [7:0] DWELL     = 8'h14;
  localparam logic [7:0] TIMEOUT   = 8'h18;
  localparam logic [7:0] PRBS      = 8'h1C;
  localparam logic [7:0] LINKTIME  = 8'h20;
  localparam logic [7:0] ZQSTAT    = 8'h24;
  localparam logic [7:0] TRAINSTAT = 8'h28;
  localparam logic [7:0] ID        = 8'h2C;

  // CHECKS
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  // Misses of the training method itself are listed, not failed
  int misses = 0;

  // APB
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data, output logic error);
    @(negedge ck1);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(negedge ck1);
    penable = 1'b1;
    @(negedge ck1);
    read_data = prdata;
    error     = pslverr;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] data, output logic error);
    logic [31:0] unused;
    apb(1'b1, address, data, unused, error);
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] data, output logic error);
    apb(1'b0, address, 32'h0, data, error);
  endtask

  // REPLICAS AND COMPARATOR
  // Nodes are in codes above vmid; the comparator offset is added to its positive input.
  real pu_target      = 37.3;
  real pd_target      = 29.6;
  real offset_codes   = 0.0;
  bit  reference_open = 1'b0;

  function automatic real node_codes();
    if (!zq_sel)
      return reference_open ? 100.0 : $itor(zpu) - pu_target;
    return ($itor(zpu) - pu_target) - ($itor(zpd) - pd_target);
  endfunction

  always @(posedge zq_strobe) begin
    if (zq_swap)
      zq_cmp <= (-node_codes() + offset_codes) > 0.0;
    else
      zq_cmp <= (node_codes() + offset_codes) > 0.0;
  end

  // Settle check: the strobe must follow every code or input change by ZQ.SETTLE cycles
  int  cycles_since_change = 0;
  int  settle_violations = 0;
  int  strobes_without_enable = 0;
  logic [13:0] replica_inputs;

  always @(posedge ck1) begin
    if ({zpu, zpd, zq_sel, zq_swap} != replica_inputs)
      cycles_since_change = 0;
    else
      cycles_since_change++;
    replica_inputs = {zpu, zpd, zq_sel, zq_swap};
    if (zq_strobe && cycles_since_change < 16)
      settle_violations++;
    if (zq_strobe && !zq_en)
      strobes_without_enable++;
  end

  // LINK
  // The sampling delay is phsel × 15.625 ps + fine × FINE_STEP plus eye_shift, and the
  // crossings sit at 0 modulo one UI. An edge whose bit before it differs from the bit
  // k earlier is a tap-k edge. It crosses tap_early[k] ps early, less TAP_STEP[k] ps
  // for each code of that tap, and every decision has a little random jitter. A later
  // sample reads an earlier bit.
  localparam real UI = 62.5;
  localparam real FINE_STEP = 3.4;
  localparam real JITTER = 0.1;   // peak, uniform
  localparam int  BUFFER = 4096;
  localparam int  BASE_LAG = 43;
  localparam real TAP1_STEP = 0.5;
  localparam real TAP2_STEP = 0.72;
  localparam real TAP3_STEP = 0.77;

  real eye_shift = 0.0;
  real tap_early [1:3];
  bit  link_dead = 1'b0;
  logic tx_bits [0:BUFFER-1];
  int  tx_count = 0;
  int  rx_count = 0;
  int  seed = 7;

  function automatic real sampling_delay();
    return 15.625 * phsel + FINE_STEP * fine + eye_shift;
  endfunction

  function automatic real tap_step(input int tap);
    case (tap)
      1:       return TAP1_STEP;
      2:       return TAP2_STEP;
      default: return TAP3_STEP;
    endcase
  endfunction

  function automatic real tap_shift(input int tap);
    case (tap)
      1:       return tap_step(1) * pe1;
      2:       return tap_step(2) * pe2;
      default: return tap_step(3) * pe3;
    endcase
  endfunction

  // How early the edge into bit index crosses, in ps
  function automatic real edge_early(input int index);
    real early;
    early = 0.0;
    for (int k = 1; k <= 3; k++)
      if (tx_bits[(index - 1 + BUFFER) % BUFFER] != tx_bits[(index - 1 - k + BUFFER) % BUFFER])
        early = early + tap_early[k] - tap_shift(k);
    return early + JITTER * (($urandom(seed) % 2001) / 1000.0 - 1.0);
  endfunction

  initial begin
    for (int i = 0; i < BUFFER; i++)
      tx_bits[i] = 1'b0;
    tap_early[1] = 4.0;
    tap_early[2] = 0.0;
    tap_early[3] = 0.0;
  end

  always @(posedge ck2q) begin
    for (int k = 0; k < 8; k++)
      tx_bits[(tx_count + k) % BUFFER] = hw_next[k];
    tx_count = tx_count + 8;
  end

  // The edge into bit index bounds its read from above at UI − early, and the edge
  // into the next bit bounds it from below at −early when that edge is late.
  always @(negedge rck2) begin
    int  lag;
    int  index;
    real position;
    position = sampling_delay() - UI * $floor(sampling_delay() / UI);
    lag = BASE_LAG + $rtoi($floor(sampling_delay() / UI));
    for (int k = 0; k < 8; k++) begin
      index = (rx_count + k - lag + 2 * BUFFER) % BUFFER;
      if (link_dead)
        rd[k] = $urandom(seed) % 2;
      else if (position > UI - edge_early(index))
        rd[k] = tx_bits[(index - 1 + BUFFER) % BUFFER];
      else if (position < -edge_early((index + 1) % BUFFER))
        rd[k] = tx_bits[(index + 1) % BUFFER];
      else
        rd[k] = tx_bits[index];
      seed = seed + 1;
    end
    rx_count = rx_count + 8;
  end

  // COMMON TASKS
  logic [31:0] value;
  logic        error;

  task automatic reset_device();
    rst_n = 1'b0;
    repeat (4) @(negedge ck1);
    rst_n = 1'b1;
    repeat (4) @(negedge ck1);
  endtask

  task automatic wait_not_busy(input logic [31:0] busy_mask, input int limit_us, output logic [31:0] status);
    logic e;
    int   waited;
    waited = 0;
    read_register(STATUS, status, e);
    while ((status & busy_mask) != 0 && waited < limit_us) begin
      repeat (1000) @(negedge ck1);
      waited++;
      read_register(STATUS, status, e);
    end
  endtask

  // CASES
  task automatic register_case();
    logic [31:0] v;
    logic        e;
    $display("-- registers");
    reset_device();
    read_register(CTRL, v, e);      check(v == 32'h4 && !e, $sformatf("CTRL resets to 0x4 (%h)", v));
    read_register(STATUS, v, e);    check(v == 32'h0 && !e, $sformatf("STATUS resets to 0 (%h)", v));
    read_register(ZQ, v, e);        check(v == 32'h1006_2020 && !e, $sformatf("ZQ resets to 0x10062020 (%h)", v));
    read_register(PE, v, e);        check(v == 32'h0 && !e, $sformatf("PE resets to 0 (%h)", v));
    read_register(PHASE, v, e);     check(v == 32'h0 && !e, $sformatf("PHASE resets to 0 (%h)", v));
    read_register(DWELL, v, e);     check(v == 32'h0010_0100 && !e, $sformatf("DWELL resets to 0x00100100 (%h)", v));
    read_register(TIMEOUT, v, e);   check(v == 32'h0258_00C8 && !e, $sformatf("TIMEOUT resets to 0x025800C8 (%h)", v));
    read_register(LINKTIME, v, e);  check(v == 32'h0 && !e, $sformatf("LINKTIME resets to 0 (%h)", v));
    read_register(ZQSTAT, v, e);    check(v == 32'h2020 && !e, $sformatf("ZQSTAT resets to 0x2020 (%h)", v));
    read_register(TRAINSTAT, v, e); check(v == 32'h0 && !e, $sformatf("TRAINSTAT resets to 0 (%h)", v));
    read_register(ID, v, e);        check(v == 32'h524F_4350 && !e, $sformatf("ID reads ROCP (%h)", v));

    write_register(PE, 32'hFFFF_FFFF, e);
    read_register(PE, v, e);        check(v == 32'h0007_070F && !e, $sformatf("PE keeps only its fields (%h)", v));
    write_register(PHASE, 32'h0000_0503, e);
    read_register(PHASE, v, e);     check(v == 32'h0000_0503, $sformatf("PHASE reads back (%h)", v));
    write_register(CTRL, 32'h0000_0374, e);
    read_register(CTRL, v, e);      check(v == 32'h0000_0074 && !e, $sformatf("W1 bits read 0, RW bits read back (%h)", v));
    read_register(TRAINSTAT, v, e); check(v == 32'h0005_377F, $sformatf("overrides reach the outputs (%h)", v));
    check(pe1 == 4'd15 && pe2 == 3'd7 && pe3 == 3'd7 && phsel == 3'd3 && fine == 3'd5, "override codes on the ports");

    read_register(8'h30, v, e);     check(e && v == 32'h0, "read of 0x30 answers PSLVERR with 0");
    read_register(8'h0D, v, e);     check(e, "read of a misaligned address answers PSLVERR");
    write_register(8'h0E, 32'h0, e); check(e, "write to a misaligned address answers PSLVERR");
    read_register(PE, v, e);        check(v == 32'h0007_070F, $sformatf("a refused write changes nothing (%h)", v));
    write_register(STATUS, 32'hFF, e); check(e, "write to STATUS answers PSLVERR");
    write_register(ID, 32'h0, e);   check(e, "write to ID answers PSLVERR");
    read_register(ID, v, e);        check(v == 32'h524F_4350 && !e, "ID unchanged after a refused write");
    write_register(LINKTIME, 32'h1234, e); check(e, "write to LINKTIME answers PSLVERR");
    read_register(LINKTIME, v, e);  check(v == 32'h0, "LINKTIME unchanged");
    write_register(ZQSTAT, 32'h0, e); check(e, "write to ZQSTAT answers PSLVERR");
    check(pready == 1'b1, "pready high");
    read_register(CTRL, v, e);      check(!e, "PSLVERR clears on the next good transfer");
  endtask

  task automatic calibration_case(input real offset, input int budget);
    logic [31:0] status;
    logic [31:0] v;
    logic        e;
    real         pd_ideal;
    reset_device();
    offset_codes = offset;
    reference_open = 1'b0;
    settle_violations = 0;
    strobes_without_enable = 0;
    if (budget != 6)
      write_register(ZQ, {8'd16, 4'd0, budget[3:0], 16'h2020}, e);
    write_register(CTRL, 32'h5, e);
    wait_not_busy(32'h20, 100, status);
    read_register(ZQSTAT, v, e);
    pd_ideal = pd_target + ($itor(zpu) - pu_target);
    check(status[0] && !status[1] && !zq_en && settle_violations == 0 && strobes_without_enable == 0
          && $abs($itor(zpu) - pu_target) <= 1.0 && $abs($itor(zpd) - pd_ideal) <= 1.0,
          $sformatf("offset %5.2f codes: done %0d, zpu %0d (%4.1f), zpd %0d (%4.1f), tries %0d",
                    offset, status[0], zpu, pu_target, zpd, pd_ideal, v[23:16]));
  endtask

  task automatic restart_case();
    logic [31:0] status;
    logic        e;
    $display("-- status right after a start");
    reset_device();
    offset_codes = 0.3;
    write_register(CTRL, 32'h5, e);
    read_register(STATUS, status, e);
    check(status[5] && !status[0], $sformatf("CAL_BUSY at the first read (STATUS %h)", status));
    wait_not_busy(32'h20, 100, status);
    write_register(CTRL, 32'h5, e);
    read_register(STATUS, status, e);
    check(status[5] && !status[0], $sformatf("CAL_DONE cleared at the first read of a second run (STATUS %h)", status));
    wait_not_busy(32'h20, 100, status);
  endtask

  task automatic open_reference_case();
    logic [31:0] status;
    logic [31:0] v;
    logic        e;
    longint      start;
    longint      cycles;
    $display("-- open reference");
    reset_device();
    reference_open = 1'b1;
    offset_codes = 0.3;
    start = $time;
    write_register(CTRL, 32'h5, e);
    wait_not_busy(32'h20, 200, status);
    cycles = ($time - start) / 1000;
    read_register(ZQSTAT, v, e);
    check(status[1] && !status[0], $sformatf("CAL_TIMEOUT set, CAL_DONE clear (STATUS %h)", status));
    check(zpu == 6'd32 && zpd == 6'd32 && !zq_en, "codes at reset and replicas off");
    check(cycles >= 200 * 256 && cycles < 200 * 256 + 2000,
          $sformatf("time-out after %0d cycles (TIMEOUT.CAL 200 is 51200)", cycles));
    check(v[23:16] > 8'd1, $sformatf("calibration repeated %0d times", v[23:16]));
    reference_open = 1'b0;
  endtask

  // Emphasis picks
  // The search places each tap's edges between two scan points and takes the middle
  // of the codes that do so, which lands within half a fine step and one code of the
  // tap's own shift.
  task automatic check_taps(input real early1, input bit known_miss);
    bit    near;
    string text;
    near = 1'b1;
    for (int k = 1; k <= 3; k++)
      if ($abs(tap_shift(k) - (k == 1 ? early1 : 0.0)) > FINE_STEP / 2.0 + tap_step(k))
        near = 1'b0;
    text = $sformatf("emphasis %0d %0d %0d shifts %0.2f %0.2f %0.2f ps against %0.2f 0 0 ps",
                     pe1, pe2, pe3, tap_shift(1), tap_shift(2), tap_shift(3), early1);
    if (!known_miss) begin
      check(near, text);
    end else if (!near) begin
      misses++;
      $display("MISS %s", text);
    end else begin
      check(1'b0, {text, ", a listed miss that passed"});
    end
  endtask

  task automatic training_case(input real shift, input real early1, input bit known_miss = 1'b0);
    logic [31:0] status;
    logic [31:0] v;
    logic [31:0] linktime;
    logic        e;
    real         position;
    real         centre_error;
    $display("-- training, eye shift %0.2f ps, tap-1 edges %0.2f ps early", shift, early1);
    reset_device();
    eye_shift = shift;
    tap_early[1] = early1;
    offset_codes = -0.4;
    write_register(CTRL, 32'h6, e);
    wait_not_busy(32'h60, 300, status);
    read_register(LINKTIME, linktime, e);
    position = sampling_delay() - UI * $floor(sampling_delay() / UI);
    centre_error = position - UI / 2.0;
    check(status[0] && status[2] && status[4] && !status[3] && link_up,
          $sformatf("link up (STATUS %h), LINKTIME %0d cycles", status, linktime));
    check(linktime < 200_000, $sformatf("link-up %0.1f us within 200 us", linktime / 1000.0));
    check($abs(centre_error) <= FINE_STEP,
          $sformatf("phsel %0d fine %0d samples %0.2f ps from the eye centre", phsel, fine, centre_error));
    check_taps(early1, known_miss);

    write_register(CTRL, 32'h204, e);
    repeat (300) @(negedge ck1);
    read_register(PRBS, v, e);
    read_register(STATUS, status, e);
    check(v == 32'h0 && status[7], $sformatf("no errors after link-up, locked (%0d)", v));
    repeat (3) begin
      write_register(CTRL, 32'h104, e);
      repeat (40) @(negedge ck1);
    end
    repeat (50) @(negedge ck1);
    read_register(PRBS, v, e);
    check(v == 32'h3, $sformatf("three injected errors count 3 (%0d)", v));

    tx_word = 16'hBEEF;
    write_register(CTRL, 32'h0, e);
    repeat (60) @(negedge ck1);
    check(rx_word == 16'hBEEF, $sformatf("user word arrives aligned (%h)", rx_word));
    tx_word = 16'h0000;
  endtask

  // At this shift every point of the grid is at least 1.7 ps from the crossing, so
  // a band of jitter alone shows no error anywhere.
  task automatic training_narrow_case();
    logic [31:0] status;
    logic        e;
    real         position;
    real         centre_error;
    $display("-- training, band narrower than the grid's gaps");
    reset_device();
    tap_early[1] = 0.0;
    eye_shift = 50.6;
    write_register(CTRL, 32'h6, e);
    wait_not_busy(32'h60, 300, status);
    position = sampling_delay() - UI * $floor(sampling_delay() / UI);
    centre_error = position - UI / 2.0;
    check(dut.training.widened, "first scan repeated at full emphasis");
    check(status[4] && link_up, $sformatf("link up (STATUS %h)", status));
    check($abs(centre_error) <= FINE_STEP,
          $sformatf("phsel %0d fine %0d samples %0.2f ps from the eye centre", phsel, fine, centre_error));
    check_taps(0.0, 1'b0);
    tap_early[1] = 4.0;
  endtask

  task automatic training_timeout_case();
    logic [31:0] status;
    logic        e;
    longint      start;
    longint      cycles;
    $display("-- training time-out");
    reset_device();
    link_dead = 1'b1;
    offset_codes = 0.0;
    write_register(TIMEOUT, {16'd40, 16'd200}, e);
    start = $time;
    write_register(CTRL, 32'h6, e);
    wait_not_busy(32'h60, 100, status);
    cycles = ($time - start) / 1000;
    check(status[3] && !status[2] && !status[4] && status[0],
          $sformatf("TRAIN_TIMEOUT set, TRAIN_DONE and LINK_UP clear (STATUS %h)", status));
    check(cycles >= 40 * 256 && cycles < 40 * 256 + 2000, $sformatf("time-out after %0d cycles", cycles));
    check(pe1 == 0 && pe2 == 0 && pe3 == 0 && phsel == 0 && fine == 0, "training codes back at 0");
    link_dead = 1'b0;
  endtask

  task automatic training_open_reference_case();
    logic [31:0] status;
    logic        e;
    $display("-- training with an open reference");
    reset_device();
    reference_open = 1'b1;
    write_register(CTRL, 32'h6, e);
    wait_not_busy(32'h60, 200, status);
    check(status[1] && !status[0] && !status[2] && !status[3] && !status[4],
          $sformatf("training stops after the calibration time-out (STATUS %h)", status));
    reference_open = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    int positions;
    if (!$value$plusargs("positions=%d", positions))
      positions = 5;

    register_case();

    $display("-- calibration, comparator offsets of -4 to +4 sigma (sigma 0.75 code)");
    for (int k = -4; k <= 4; k++)
      calibration_case(0.75 * k, 6);
    calibration_case(0.3, 6);
    restart_case();
    open_reference_case();

    // Eye positions spread over one UI and over the fine grid
    for (int i = 0; i < positions; i++)
      training_case(0.7 + i * (UI / positions + 1.37), 4.0);
    training_case(20.0, 1.5);
    // Here the undelayed edges cross right at the band's late end, whose count can
    // swing by more than the search's tie margin of half from code to code. With one
    // point 8 ns shorter the run at the least sum broke after two codes and this was
    // a listed miss; with the decision pipeline the counts land within the margin.
    training_case(33.3, 6.0);
    training_narrow_case();
    training_timeout_case();
    training_open_reference_case();

    $display("rtl_logic listed misses = %0d", misses);
    $display("rtl_logic failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "rtl_logic failed");
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "rtl_logic ran out of time");
  end

endmodule
