// Lane logic: registers, PRBS7, impedance calibration, training and the 16:8 and 8:16 stages.
module rocpet_logic (
  input  logic        ck1,
  input  logic        ck2q,
  input  logic        rck2,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // DATA
  input  logic [15:0] tx_word,
  output logic [7:0]  hw_next,
  input  logic [7:0]  rd,
  output logic [15:0] rx_word,
  output logic        rx_valid,

  // CODES
  output logic [5:0]  zpu,
  output logic [5:0]  zpd,
  output logic [3:0]  pe1,
  output logic [2:0]  pe2,
  output logic [2:0]  pe3,
  output logic [2:0]  phsel,
  output logic [2:0]  fine,

  // CALIBRATION
  output logic        zq_en,
  output logic        zq_sel,
  output logic        zq_swap,
  output logic        zq_strobe,
  input  logic        zq_cmp,

  output logic        link_up
);

  localparam logic [15:0] ALIGN_WORD = 16'h12EB;   // every rotation differs from it in 8 bits

  // RESET RELEASE
  logic [1:0] ck1_reset;
  logic [1:0] ck2q_reset;
  logic [1:0] rck2_reset;
  logic       ck1_rst_n;
  logic       ck2q_rst_n;
  logic       rck2_rst_n;

  always_ff @(posedge ck1 or negedge rst_n)
    if (!rst_n) ck1_reset <= '0;
    else        ck1_reset <= {ck1_reset[0], 1'b1};

  always_ff @(posedge ck2q or negedge rst_n)
    if (!rst_n) ck2q_reset <= '0;
    else        ck2q_reset <= {ck2q_reset[0], 1'b1};

  always_ff @(posedge rck2 or negedge rst_n)
    if (!rst_n) rck2_reset <= '0;
    else        rck2_reset <= {rck2_reset[0], 1'b1};

  assign ck1_rst_n  = ck1_reset[1];
  assign ck2q_rst_n = ck2q_reset[1];
  assign rck2_rst_n = rck2_reset[1];

  // REGISTERS
  logic        cal_start;
  logic        train_start;
  logic        inject;
  logic        chk_clr;
  logic        tx_prbs;
  logic        zq_ovr;
  logic        pe_ovr;
  logic        phase_ovr;
  logic [5:0]  reg_zpu;
  logic [5:0]  reg_zpd;
  logic [3:0]  zq_budget;
  logic [7:0]  zq_settle;
  logic [3:0]  reg_pe1;
  logic [2:0]  reg_pe2;
  logic [2:0]  reg_pe3;
  logic [2:0]  reg_phsel;
  logic [2:0]  reg_fine;
  logic [15:0] dwell_words;
  logic [7:0]  dwell_settle;
  logic [15:0] timeout_cal;
  logic [15:0] timeout_train;

  logic        cal_done;
  logic        cal_timeout;
  logic        cal_busy;
  logic        train_done;
  logic        train_timeout;
  logic        train_busy;
  logic        prbs_lock;
  logic [15:0] prbs_errors;
  logic [31:0] linktime;
  logic [7:0]  cal_tries;
  logic [3:0]  slip;

  rocpet_regs regs (
    .clk           (ck1),
    .rst_n         (ck1_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .cal_start     (cal_start),
    .train_start   (train_start),
    .inject        (inject),
    .chk_clr       (chk_clr),
    .tx_prbs       (tx_prbs),
    .zq_ovr        (zq_ovr),
    .pe_ovr        (pe_ovr),
    .phase_ovr     (phase_ovr),
    .zq_zpu        (reg_zpu),
    .zq_zpd        (reg_zpd),
    .zq_budget     (zq_budget),
    .zq_settle     (zq_settle),
    .pe_pe1        (reg_pe1),
    .pe_pe2        (reg_pe2),
    .pe_pe3        (reg_pe3),
    .phase_phsel   (reg_phsel),
    .phase_fine    (reg_fine),
    .dwell_words   (dwell_words),
    .dwell_settle  (dwell_settle),
    .timeout_cal   (timeout_cal),
    .timeout_train (timeout_train),
    .cal_done      (cal_done),
    .cal_timeout   (cal_timeout),
    .train_done    (train_done),
    .train_timeout (train_timeout),
    .link_up       (link_up),
    .cal_busy      (cal_busy),
    .train_busy    (train_busy),
    .prbs_lock     (prbs_lock),
    .prbs_errors   (prbs_errors),
    .linktime      (linktime),
    .active_zpu    (zpu),
    .active_zpd    (zpd),
    .cal_tries     (cal_tries),
    .active_pe1    (pe1),
    .active_pe2    (pe2),
    .active_pe3    (pe3),
    .active_phsel  (phsel),
    .active_fine   (fine),
    .active_slip   (slip)
  );

  // CALIBRATION
  logic       cal_request;
  logic [5:0] search_zpu;
  logic [5:0] search_zpd;
  logic [5:0] cal_zpu;
  logic [5:0] cal_zpd;

  zq_cal calibration (
    .clk        (ck1),
    .rst_n      (ck1_rst_n),
    .start      (cal_start | cal_request),
    .settle     (zq_settle),
    .budget     (zq_budget),
    .timeout    (timeout_cal),
    .zq_cmp     (zq_cmp),
    .zq_en      (zq_en),
    .zq_sel     (zq_sel),
    .zq_swap    (zq_swap),
    .zq_strobe  (zq_strobe),
    .search_zpu (search_zpu),
    .search_zpd (search_zpd),
    .zpu        (cal_zpu),
    .zpd        (cal_zpd),
    .busy       (cal_busy),
    .done       (cal_done),
    .timed_out  (cal_timeout),
    .tries      (cal_tries)
  );

  // TRAINING
  logic [3:0]  train_pe1;
  logic [2:0]  train_pe2;
  logic [2:0]  train_pe3;
  logic [2:0]  train_phsel;
  logic [2:0]  train_fine;
  logic        send_align;
  logic [4:0]  mismatches;
  logic        checked;

  train_seq #(.ALIGN_WORD(ALIGN_WORD)) training (
    .clk         (ck1),
    .rst_n       (ck1_rst_n),
    .start       (train_start),
    .dwell_words (dwell_words),
    .dwell_settle(dwell_settle),
    .timeout     (timeout_train),
    .cal_done    (cal_done),
    .cal_busy    (cal_busy),
    .cal_request (cal_request),
    .pe1         (train_pe1),
    .pe2         (train_pe2),
    .pe3         (train_pe3),
    .phsel       (train_phsel),
    .fine        (train_fine),
    .slip        (slip),
    .send_align  (send_align),
    .busy        (train_busy),
    .done        (train_done),
    .timed_out   (train_timeout),
    .link_up     (link_up),
    .rck2        (rck2),
    .rx_rst_n    (rck2_rst_n),
    .rx_valid    (rx_valid),
    .rx_word     (rx_word),
    .mismatches  (mismatches),
    .checked     (checked)
  );

  // CODES
  // A running sequence drives its own codes; otherwise an override register wins over the result.
  always_ff @(posedge ck1 or negedge ck1_rst_n) begin
    if (!ck1_rst_n) begin
      zpu   <= 6'd32;
      zpd   <= 6'd32;
      pe1   <= '0;
      pe2   <= '0;
      pe3   <= '0;
      phsel <= '0;
      fine  <= '0;
    end else begin
      if (cal_busy) begin
        zpu <= search_zpu;
        zpd <= search_zpd;
      end else if (zq_ovr) begin
        zpu <= reg_zpu;
        zpd <= reg_zpd;
      end else begin
        zpu <= cal_zpu;
        zpd <= cal_zpd;
      end

      if (pe_ovr && !train_busy) begin
        pe1 <= reg_pe1;
        pe2 <= reg_pe2;
        pe3 <= reg_pe3;
      end else begin
        pe1 <= train_pe1;
        pe2 <= train_pe2;
        pe3 <= train_pe3;
      end

      if (phase_ovr && !train_busy) begin
        phsel <= reg_phsel;
        fine  <= reg_fine;
      end else begin
        phsel <= train_phsel;
        fine  <= train_fine;
      end
    end
  end

  // TRANSMIT
  logic [15:0] prbs_word;
  logic [15:0] tx_source;

  always_comb begin
    if (send_align)
      tx_source = ALIGN_WORD;
    else if (link_up && !tx_prbs)
      tx_source = tx_word;
    else
      tx_source = prbs_word;
  end

  ser16to8 serializer (
    .ck1        (ck1),
    .ck1_rst_n  (ck1_rst_n),
    .word       (tx_source ^ {15'd0, inject}),
    .ck2q       (ck2q),
    .ck2q_rst_n (ck2q_rst_n),
    .hw_next    (hw_next)
  );

  // RECEIVE
  des8to16 deserializer (
    .rck2  (rck2),
    .rst_n (rck2_rst_n),
    .rd    (rd),
    .slip  (slip),
    .word  (rx_word),
    .valid (rx_valid)
  );

  // PRBS7
  logic        clear_toggle;
  logic [2:0]  clear_sync;
  logic        rx_locked;
  logic [15:0] rx_errors;

  always_ff @(posedge ck1 or negedge ck1_rst_n)
    if (!ck1_rst_n)   clear_toggle <= 1'b0;
    else if (chk_clr) clear_toggle <= ~clear_toggle;

  always_ff @(posedge rck2 or negedge rck2_rst_n)
    if (!rck2_rst_n) clear_sync <= '0;
    else             clear_sync <= {clear_sync[1:0], clear_toggle};

  prbs7 pattern (
    .tx_clk     (ck1),
    .tx_rst_n   (ck1_rst_n),
    .tx_word    (prbs_word),
    .rx_clk     (rck2),
    .rx_rst_n   (rck2_rst_n),
    .rx_valid   (rx_valid),
    .rx_word    (rx_word),
    .clear      (clear_sync[2] ^ clear_sync[1]),
    .mismatches (mismatches),
    .checked    (checked),
    .locked     (rx_locked),
    .errors     (rx_errors)
  );

  // ERROR COUNT TO CK1
  // A free-running toggle handshake copies the count and the lock flag every few cycles.
  logic        snap_request;
  logic [1:0]  snap_request_sync;
  logic        snap_ack;
  logic [1:0]  snap_ack_sync;
  logic [15:0] snap_errors;
  logic        snap_locked;

  always_ff @(posedge rck2 or negedge rck2_rst_n) begin
    if (!rck2_rst_n) begin
      snap_request_sync <= '0;
      snap_ack          <= 1'b0;
      snap_errors       <= '0;
      snap_locked       <= 1'b0;
    end else begin
      snap_request_sync <= {snap_request_sync[0], snap_request};
      if (snap_request_sync[1] != snap_ack) begin
        snap_errors <= rx_errors;
        snap_locked <= rx_locked;
        snap_ack    <= ~snap_ack;
      end
    end
  end

  always_ff @(posedge ck1 or negedge ck1_rst_n) begin
    if (!ck1_rst_n) begin
      snap_ack_sync <= '0;
      snap_request  <= 1'b0;
      prbs_errors   <= '0;
      prbs_lock     <= 1'b0;
    end else begin
      snap_ack_sync <= {snap_ack_sync[0], snap_ack};
      if (snap_ack_sync[1] == snap_request) begin
        prbs_errors  <= snap_errors;
        prbs_lock    <= snap_locked;
        snap_request <= ~snap_request;
      end
    end
  end

  // LINK-UP TIME
  // The cycle count is two 16-bit halves with a registered carry, so no 32-bit
  // carry chain sits in one ck1 period. It stops at its largest value.
  logic [15:0] cycles_low;
  logic [15:0] cycles_high;
  logic        low_wraps;
  logic        cycles_full;
  logic        linktime_held;

  always_ff @(posedge ck1 or negedge ck1_rst_n) begin
    if (!ck1_rst_n) begin
      cycles_low    <= '0;
      cycles_high   <= '0;
      low_wraps     <= 1'b0;
      cycles_full   <= 1'b0;
      linktime      <= '0;
      linktime_held <= 1'b0;
    end else begin
      if (!cycles_full) begin
        cycles_low  <= cycles_low + 16'd1;
        low_wraps   <= cycles_low == 16'hFFFE;
        cycles_full <= cycles_high == 16'hFFFF && cycles_low == 16'hFFFE;
        if (low_wraps)
          cycles_high <= cycles_high + 16'd1;
      end
      if (link_up && !linktime_held) begin
        linktime      <= {cycles_high, cycles_low};
        linktime_held <= 1'b1;
      end
    end
  end

endmodule
