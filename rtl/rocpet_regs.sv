// APB-style register block of the lane logic.
module rocpet_regs (
  input  logic        clk,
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

  // CTRL
  output logic        cal_start,      // pulses in the access phase of the write
  output logic        train_start,
  output logic        inject,
  output logic        chk_clr,
  output logic        tx_prbs,
  output logic        zq_ovr,
  output logic        pe_ovr,
  output logic        phase_ovr,

  // settings
  output logic [5:0]  zq_zpu,
  output logic [5:0]  zq_zpd,
  output logic [3:0]  zq_budget,
  output logic [7:0]  zq_settle,
  output logic [3:0]  pe_pe1,
  output logic [2:0]  pe_pe2,
  output logic [2:0]  pe_pe3,
  output logic [2:0]  phase_phsel,
  output logic [2:0]  phase_fine,
  output logic [15:0] dwell_words,
  output logic [7:0]  dwell_settle,
  output logic [15:0] timeout_cal,
  output logic [15:0] timeout_train,

  // status
  input  logic        cal_done,
  input  logic        cal_timeout,
  input  logic        train_done,
  input  logic        train_timeout,
  input  logic        link_up,
  input  logic        cal_busy,
  input  logic        train_busy,
  input  logic        prbs_lock,
  input  logic [15:0] prbs_errors,
  input  logic [31:0] linktime,
  input  logic [5:0]  active_zpu,
  input  logic [5:0]  active_zpd,
  input  logic [7:0]  cal_tries,
  input  logic [3:0]  active_pe1,
  input  logic [2:0]  active_pe2,
  input  logic [2:0]  active_pe3,
  input  logic [2:0]  active_phsel,
  input  logic [2:0]  active_fine,
  input  logic [3:0]  active_slip
);

  // ADDRESSES
  localparam logic [7:0] ADDR_CTRL      = 8'h00;
  localparam logic [7:0] ADDR_STATUS    = 8'h04;
  localparam logic [7:0] ADDR_ZQ        = 8'h08;
  localparam logic [7:0] ADDR_PE        = 8'h0C;
  localparam logic [7:0] ADDR_PHASE     = 8'h10;
  localparam logic [7:0] ADDR_DWELL     = 8'h14;
  localparam logic [7:0] ADDR_TIMEOUT   = 8'h18;
  localparam logic [7:0] ADDR_PRBS      = 8'h1C;
  localparam logic [7:0] ADDR_LINKTIME  = 8'h20;
  localparam logic [7:0] ADDR_ZQSTAT    = 8'h24;
  localparam logic [7:0] ADDR_TRAINSTAT = 8'h28;
  localparam logic [7:0] ADDR_ID        = 8'h2C;

  localparam logic [31:0] ID_VALUE = 32'h524F_4350;   // "ROCP"

  // DECODE
  logic [31:0] read_value;
  logic        known;
  logic        writable;

  always_comb begin
    read_value = '0;
    known      = 1'b1;
    writable   = 1'b0;
    case (paddr)
      ADDR_CTRL: begin
        writable      = 1'b1;
        read_value[2] = tx_prbs;
        read_value[4] = zq_ovr;
        read_value[5] = pe_ovr;
        read_value[6] = phase_ovr;
      end
      ADDR_STATUS:
        read_value[7:0] = {prbs_lock, train_busy, cal_busy, link_up,
                           train_timeout, train_done, cal_timeout, cal_done};
      ADDR_ZQ: begin
        writable          = 1'b1;
        read_value[5:0]   = zq_zpu;
        read_value[13:8]  = zq_zpd;
        read_value[19:16] = zq_budget;
        read_value[31:24] = zq_settle;
      end
      ADDR_PE: begin
        writable          = 1'b1;
        read_value[3:0]   = pe_pe1;
        read_value[10:8]  = pe_pe2;
        read_value[18:16] = pe_pe3;
      end
      ADDR_PHASE: begin
        writable         = 1'b1;
        read_value[2:0]  = phase_phsel;
        read_value[10:8] = phase_fine;
      end
      ADDR_DWELL: begin
        writable          = 1'b1;
        read_value[15:0]  = dwell_words;
        read_value[23:16] = dwell_settle;
      end
      ADDR_TIMEOUT: begin
        writable   = 1'b1;
        read_value = {timeout_train, timeout_cal};
      end
      ADDR_PRBS:     read_value[15:0] = prbs_errors;
      ADDR_LINKTIME: read_value = linktime;
      ADDR_ZQSTAT: begin
        read_value[5:0]   = active_zpu;
        read_value[13:8]  = active_zpd;
        read_value[23:16] = cal_tries;
      end
      ADDR_TRAINSTAT: begin
        read_value[3:0]   = active_pe1;
        read_value[6:4]   = active_pe2;
        read_value[10:8]  = active_pe3;
        read_value[14:12] = active_phsel;
        read_value[18:16] = active_fine;
        read_value[27:24] = active_slip;
      end
      ADDR_ID:       read_value = ID_VALUE;
      default:       known = 1'b0;
    endcase
  end

  logic setup_phase;
  logic write_ok;
  logic error;

  assign setup_phase = psel & ~penable;
  assign error       = ~known | (pwrite & ~writable);
  assign write_ok    = psel & penable & pwrite & ~error;
  assign pready      = 1'b1;

  // W1 BITS
  // The pulses act on the edge that ends the write, so a status read right after
  // a start already sees the old flags cleared.
  logic ctrl_write;

  assign ctrl_write  = write_ok && paddr == ADDR_CTRL;
  assign cal_start   = ctrl_write & pwdata[0];
  assign train_start = ctrl_write & pwdata[1];
  assign inject      = ctrl_write & pwdata[8];
  assign chk_clr     = ctrl_write & pwdata[9];

  // READ DATA AND ERROR
  // Both are taken at the end of the setup phase and held until the next one,
  // so a master may sample them at the end of the access phase or after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup_phase) begin
      prdata  <= (pwrite || !known) ? 32'h0 : read_value;
      pslverr <= error;
    end
  end

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_prbs       <= 1'b1;
      zq_ovr        <= 1'b0;
      pe_ovr        <= 1'b0;
      phase_ovr     <= 1'b0;
      zq_zpu        <= 6'd32;
      zq_zpd        <= 6'd32;
      zq_budget     <= 4'd6;
      zq_settle     <= 8'd16;
      pe_pe1        <= '0;
      pe_pe2        <= '0;
      pe_pe3        <= '0;
      phase_phsel   <= '0;
      phase_fine    <= '0;
      dwell_words   <= 16'd256;
      dwell_settle  <= 8'd16;
      timeout_cal   <= 16'd200;
      timeout_train <= 16'd600;
    end else begin
      if (write_ok) begin
        case (paddr)
          ADDR_CTRL: begin
            tx_prbs   <= pwdata[2];
            zq_ovr    <= pwdata[4];
            pe_ovr    <= pwdata[5];
            phase_ovr <= pwdata[6];
          end
          ADDR_ZQ: begin
            zq_zpu    <= pwdata[5:0];
            zq_zpd    <= pwdata[13:8];
            zq_budget <= pwdata[19:16];
            zq_settle <= pwdata[31:24];
          end
          ADDR_PE: begin
            pe_pe1 <= pwdata[3:0];
            pe_pe2 <= pwdata[10:8];
            pe_pe3 <= pwdata[18:16];
          end
          ADDR_PHASE: begin
            phase_phsel <= pwdata[2:0];
            phase_fine  <= pwdata[10:8];
          end
          ADDR_DWELL: begin
            dwell_words  <= pwdata[15:0];
            dwell_settle <= pwdata[23:16];
          end
          ADDR_TIMEOUT: begin
            timeout_cal   <= pwdata[15:0];
            timeout_train <= pwdata[31:16];
          end
          default: ;
        endcase
      end
    end
  end

endmodule
